"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
import tomllib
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
    return corner_header(corner("tt", Path(__file__).resolve().parent.parent), lines)


# corners of the locked limits, for runs by hand

def corner(name, root):
    """One [[corner]] of signoff/pulmira.limits.toml, with its parameters."""
    path = Path(root, "signoff/pulmira.limits.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the corners of {path}: {error}") from None
    found = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        known = ", ".join(entry.get("name", "?") for entry in table.get("corner", []))
        raise MeasureError(f"{path} has no corner {name!r} (it has {known})")
    entry = found[0]
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    missing += [key for key in ("vrefp", "vrefn", "vcm") if key not in entry.get("params", {})]
    if missing:
        raise MeasureError(f"corner {name} of {path} gives no {', '.join(missing)}")
    return entry


def corner_header(entry, lines=None):
    """Models, options, temperature and parameters of one corner, as the sign-off header sets them."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    process = entry["process"]
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    params = entry["params"]
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerCAP.lib cap_{cap}",
                      f".lib {models}/cornerRES.lib res_{res}", f".option {OPTIONS}", f".temp {entry['temp']:g}",
                      f".param vdd={entry['vdd']:g}",
                      f".param vrefp={params['vrefp']:g} vrefn={params['vrefn']:g} vcm={params['vcm']:g}",
                      *(lines or [])])


def drawn(root):
    """Cells that signoff/pulmira.toml gives a layout, whose extraction sign-off simulates."""
    path = Path(root, "signoff/pulmira.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return [entry["name"] for entry in table.get("cell", []) if "layout" in entry]


def signed_off_view(root, cells, corner_name, folder):
    """The cells and header that a sign-off run at this corner hands a command bench, written into
    folder for a run by hand, as the environment that the benches read.

    A drawn cell is its extraction under build/extracted, which `make convert` writes with
    `signoff extract`. An extraction older than its layout is refused, since it would be
    simulated in place of what is drawn.
    """
    root, folder = Path(root).resolve(), Path(folder).resolve()
    drawn_cells = drawn(root)
    includes = []
    for cell in cells:
        if cell in drawn_cells:
            path = root / "build/extracted" / f"{cell}.spice"
            layout = root / "build/layout" / f"{cell}.gds"
            if not path.is_file():
                raise MeasureError(f"{path} is missing: make convert extracts it "
                                   f"(signoff extract signoff/integ1.toml {cell})")
            if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
                raise MeasureError(f"{path} is older than {layout}, so extract it again (make convert)")
        else:
            path = root / "build/netlist" / f"{cell}.spice"
            if not path.is_file():
                raise MeasureError(f"{path} is missing, so build the netlists (make netlists)")
        includes.append(f'.include "{path}"')

    entry = corner(corner_name, root)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join(includes) + "\n")
    (folder / "header.spice").write_text(f"* {corner_name} by hand\n" + corner_header(entry) + "\n")
    params = entry["params"]
    return {"SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": f"{entry['vdd']:g}", "SIGNOFF_TEMP": f"{entry['temp']:g}",
            "SIGNOFF_VREFP": f"{params['vrefp']:g}", "SIGNOFF_VREFN": f"{params['vrefn']:g}",
            "SIGNOFF_VCM": f"{params['vcm']:g}"}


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
