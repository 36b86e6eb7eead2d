"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError


class SimulationError(MeasureError):
    """ngspice could not run a deck or stopped on it."""

# the options of signoff/pulmira.toml, for runs by hand
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12"

# Lines that make a run worthless, as ngspice prints them
_FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open input file|no such vector|undefined parameter")


def run(deck, folder, name="run", minutes=20):
    """Write the deck into folder, run ngspice in batch mode there and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if "SPICE_USERINIT_DIR" not in os.environ:
        _spiceinit(folder)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {path}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = _FATAL.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}; see {log}")
    return text


def header(lines=None):
    """The sign-off header when the tool provides one, else typical models for a run by hand."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f'.include "{given}"'
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
                      f".lib {models}/cornerRES.lib res_typ", f".option {OPTIONS}", ".temp 27", ".param vdd=1.2",
                      ".param vrefp=0.9 vrefn=0.3 vcm=0.6", *(lines or [])])


def netlist(root, cells):
    """The sign-off cell netlist when the tool provides one, else the built schematics."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"'
    # a hand-written cell (the drawn core) has its own file under spice/, without the leaves it holds
    paths = [Path(root, "spice", cell + ".spice") if Path(root, "spice", cell + ".spice").exists()
             else Path(root, "build/netlist", cell + ".spice") for cell in cells]
    return "\n".join(f'.include "{path}"' for path in paths)


def _spiceinit(folder):
    """A start-up file with the kit's compact models, for runs outside the sign-off tool."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", *(f"osdi {path}" for path in sorted(kit.glob("*.osdi")))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
