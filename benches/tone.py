#!/usr/bin/env python3
"""Long tone record: the whole modulator on transistors, then the model, on the same -6 dBFS tone."""

import argparse
import io
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
from pulmira import measure  # noqa: E402

FS, BAND = 2.56e6, 10e3
AMPLITUDE, FREQUENCY = 0.5, 2187.5
SETTLE, CLOCKS = 64, 8192
FIXTURE_DELAY = 1
VECTORS = ["v(d)", "v(db)", "v(xdut.p1)", "v(xdut.o2p)", "v(xdut.o2n)"]
CORNERS = ["tt", "slow", "fast"]
FOLDER = ROOT / "build/records"
COLUMNS = ["source", "netlist", "corner", "clocks", "settle", "amplitude_dbfs", "frequency_hz", "sndr_db", "status", "run"]


# Both guards of convert let an 8192-clock tone run stop with "timestep too small", 8 to 9 ns
# after a rising clock edge (after 2930 clocks with the fixture's guard, 828 with the full one).
# This guard adds a breakpoint every 0.25 ns from 2 ns to 16 ns after the rising edge, where
# the latch regenerates.
FINE_GUARD = ("vguard_fine guard_fine 0 pwl(0 0 "
              + " ".join(f"{{tper/2+{2 + index / 4:g}n}} {index % 2}" for index in range(57))
              + " {tper} 0 r=0)\nrguard_fine guard_fine 0 1k")
GUARDS = ["basic", "full", "fine"]


def deck(clocks, guard="basic", amplitude=AMPLITUDE, frequency=FREQUENCY, reltol=None):
    """convert's deck with sine sources on ips and ins, saving only what the decisions need."""
    if guard not in GUARDS:
        raise measure.MeasureError(f"guard {guard!r} is not one of {', '.join(GUARDS)}")
    text = convert.deck(0, clocks, guard == "full")
    if guard == "fine":
        text = text.replace("\n.control\n", f"\n{FINE_GUARD}\n.control\n", 1)
    # after the header, so that it overrides the header's own reltol
    if reltol is not None:
        text = text.replace("\n.control\n", f"\n.option reltol={reltol:g}\n.control\n", 1)
    text = re.sub(r"\A\* convert, din = \S+", f"* tone, {amplitude:g} of full scale at {frequency:g} Hz", text)

    # the fixture's 1 k a side stays between these sources and the IP
    for name, sign in (("vip", ""), ("vin", "-")):
        text, count = re.subn(rf"(?m)^{name} (\S+) 0 .*$",
                              rf"{name} \1 0 sin({{vcm}} {sign}{0.3 * amplitude:.9g} {frequency:.9g})", text)
        if count != 1:
            raise measure.MeasureError(f"convert's deck has {count} sources named {name}, not one")

    for command in ("save", "wrdata convert.dat"):
        text, count = re.subn(rf"(?m)^{command} .*$", f"{command} " + " ".join(VECTORS), text)
        if count != 1:
            raise measure.MeasureError(f"convert's deck has {count} lines '{command}', not one")
    return text


def decisions(data, clocks, vdd=1.2):
    """The bits of a run, read as convert.reduce reads them, with its check against v2."""
    return convert.decisions(data, clocks, vdd)[1]


def write_bits(path, bits, what):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {what}, written by benches/tone.py\n" + "\n".join(f"{bit:+d}" for bit in bits) + "\n")


def read_bits(path, clocks=CLOCKS):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing, so run the transistor half first (make tone-spice)")
    try:
        bits = np.loadtxt(path, comments="#", dtype=float, ndmin=1)
    except ValueError as error:
        raise measure.MeasureError(f"{path} is garbled: {error}") from None
    if bits.size != clocks or not np.all(np.abs(bits) == 1):
        raise measure.MeasureError(f"{path} holds {bits.size} values, not {clocks} bits of +1 or -1")
    return bits.astype(int)


def read_figures(path):
    """key = value lines, as the transistor half writes them."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing, so run the transistor half first (make tone-spice)")
    figures = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, value = line.partition("=")
            figures[key.strip()] = value.strip()
    return figures


def model_file(run, name, corner="tt"):
    """The one file of that name in a model bench run at that corner."""
    if run is None or not Path(run).is_dir():
        raise measure.MeasureError(f"the model bench run {run} is missing (make tone-model runs it)")
    found = sorted(Path(run).rglob(name))
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} files named {name} under {run}, one expected")
    # the sign-off tool names each run's folder after its corner
    if not any(part.split("_")[0] == corner for part in found[0].relative_to(run).parts[:-1]):
        raise measure.MeasureError(f"{found[0]} is not from a model bench run at {corner}")
    return found[0]


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def inside(path):
    """A path relative to the project, which a record must name its runs by."""
    path = Path(path).resolve()
    if not path.is_relative_to(ROOT):
        raise measure.MeasureError(f"{path} lies outside the project, so a record cannot name it")
    return str(path.relative_to(ROOT))


def run_folder(folder, corner):
    return Path(folder) / f"tone_{corner}"


def spectrum_dbfs(bits):
    """Hann-windowed spectrum in dB against a full-scale sine, with its frequencies."""
    count = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    magnitude = np.abs(np.fft.rfft(np.asarray(bits, float) * window))
    frequency = np.arange(magnitude.size) * FS / count
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(magnitude / (count / 4))


def transistors(folder, clocks, every, minutes, guard="fine", reltol=None, corner="tt"):
    """The transistor half at one corner: runs the deck, then writes bits.txt and spice.txt in
    folder. A run that fails leaves its reason in spice.txt for the record."""
    folder = Path(folder)
    inside(folder)

    def report(text):
        print(f"{clock.strftime('%H:%M:%S')} tone {corner}: {text}", flush=True)

    try:
        convert.view(corner, folder / "view", say=lambda text, flush: report(text))
        total = SETTLE + clocks
        # only the fixture's guard is retried, since a failed long run has already cost an hour or more
        if guard == "basic":
            cpu = convert.retried(lambda full: convert.watch(deck(total, "full" if full else "basic", reltol=reltol),
                                                             folder, report, every, minutes), folder, report,
                                  steps=(False, True))
        else:
            cpu = convert.watch(deck(total, guard, reltol=reltol), folder, report, every, minutes)
        report(f"ngspice done in {cpu:.0f} s of CPU, reading the record")
        data = measure.read_wrdata(folder / "convert.dat", VECTORS)
        bits = decisions(data, total, float(os.environ["SIGNOFF_VDD"]))[SETTLE:]
    except measure.MeasureError as error:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "spice.txt").write_text("\n".join(["# transistor half of the tone record, written by benches/tone.py",
                                                     f"corner = {corner}", f"clocks = {clocks}",
                                                     f"failed = {convert_text(error)}"]) + "\n")
        raise
    write_bits(folder / "bits.txt", bits, f"{clocks} decisions after {SETTLE} settling clocks, transistors at {corner}")

    lines = ["# transistor half of the tone record, written by benches/tone.py",
             f"corner = {corner}", f"clocks = {clocks}", f"settle = {SETTLE}", f"cpu_s = {cpu:.0f}", f"guard = {guard}",
             f"reltol = {reltol if reltol is not None else 'header'}",
             f"netlist = {shown(os.environ['SIGNOFF_NETLIST'])}", f"header = {shown(os.environ['SIGNOFF_HEADER'])}"]
    if (clocks * FREQUENCY / FS).is_integer():
        figure = measure.sndr(bits, FS, BAND, tone=FREQUENCY)
        lines.insert(2, f"sndr_db = {figure:.2f}")
        report(f"SNDR {figure:.2f} dB over {clocks} clocks")
    else:
        report(f"the tone falls between the bins of {clocks} clocks, so the decisions alone were checked")
    (folder / "spice.txt").write_text("\n".join(lines) + "\n")


def convert_text(error):
    """A failure's reason on one line, with the project's paths relative and no commas, as a
    record field."""
    return " ".join(str(error).replace(f"{ROOT}/", "").replace(",", ";").split())


def read_record(path):
    """The rows of doc/records/tone.csv, by source and corner."""
    path = Path(path)
    if not path.exists():
        return {}
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != COLUMNS:
        raise measure.MeasureError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    rows = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise measure.MeasureError(f"{path}: garbled line {line!r}")
        row = dict(zip(COLUMNS, fields))
        rows[(row["source"], row["corner"])] = row
    return rows


def write_record(path, rows):
    """Every corner's two rows, those not run too, in corner order."""
    path = Path(path)
    lines = ["# generated by benches/tone.py (make tone CORNER=...), do not edit", ",".join(COLUMNS)]
    for corner in CORNERS:
        for source, netlist in (("transistors", "extracted"), ("model", "model")):
            row = rows.get((source, corner)) or {"source": source, "netlist": netlist, "corner": corner,
                                                 "status": "not run"}
            lines.append(",".join(str(row.get(column, "")) for column in COLUMNS))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def model_half(folder, model_run, csv_path, png_path):
    """The model half: the model on the same tone at the transistor half's corner, then that
    corner's rows of the record and, at typical, its figure. A failed transistor half is
    recorded as failed, and the model still runs."""
    try:
        from pulmira import model
    except ImportError as error:
        raise measure.MeasureError(f"the real-number model is missing ({error}), so the model half cannot run") from None

    folder = Path(folder)
    figures = read_figures(folder / "spice.txt")
    corner = figures.get("corner")
    if corner not in CORNERS:
        raise measure.MeasureError(f"{folder / 'spice.txt'} names no corner of {', '.join(CORNERS)}")
    clocks = int(figures.get("clocks", CLOCKS))
    failed = figures.get("failed")
    if not failed and "sndr_db" not in figures:
        raise measure.MeasureError(f"{folder / 'spice.txt'} has no sndr_db, so the transistor run was a short one")
    common = {"settle": SETTLE, "amplitude_dbfs": f"{20 * np.log10(AMPLITUDE):.2f}", "frequency_hz": f"{FREQUENCY:g}",
              "corner": corner, "clocks": clocks}
    rows = read_record(csv_path)
    if failed:
        spice_bits, spice_sndr = None, None
        rows[("transistors", corner)] = {**common, "source": "transistors", "netlist": "extracted", "sndr_db": "",
                                         "status": f"failed: {failed}", "run": inside(folder)}
    else:
        spice_bits = read_bits(folder / "bits.txt", clocks)
        spice_sndr = measure.sndr(spice_bits, FS, BAND, tone=FREQUENCY)
        rows[("transistors", corner)] = {**common, "source": "transistors", "netlist": "extracted",
                                         "sndr_db": f"{spice_sndr:.2f}", "status": "done", "run": inside(folder)}

    params = model.read_params(model_file(model_run, "params.txt", corner))
    # In the fixture Cs1 first samples the sine as p1 falls, one clock after its zero, so the model
    # takes each sample a clock later too, to read the same record.
    u = model.tone(SETTLE + clocks, amplitude=AMPLITUDE, frequency=FREQUENCY, delay=FIXTURE_DELAY)
    model_bits = np.asarray(model.simulate(params, u, seed=1, folder=folder / "model"))[SETTLE:]
    write_bits(folder / "model_bits.txt", model_bits, f"{clocks} model decisions after {SETTLE} settling clocks, {corner}")
    model_sndr = measure.sndr(model_bits, FS, BAND, tone=FREQUENCY)
    rows[("model", corner)] = {**common, "source": "model", "netlist": "model", "sndr_db": f"{model_sndr:.2f}",
                               "status": "done", "run": inside(model_run)}
    write_record(csv_path, rows)

    if failed:
        raise measure.MeasureError(f"the transistor half at {corner} failed ({failed}); the model reads "
                                   f"{model_sndr:.2f} dB, and both are in {csv_path}")
    # the datasheet shows the typical spectrum, the other corners keep theirs with the run
    png_path = Path(png_path) if corner == "tt" else folder / "spectrum.png"
    plot(spice_bits, model_bits, spice_sndr, model_sndr, png_path, corner)
    print(f"tone {corner}: transistors {spice_sndr:.2f} dB, model {model_sndr:.2f} dB over {clocks} clocks; "
          f"wrote {shown(csv_path)} and {shown(png_path)}")


def plot(spice_bits, model_bits, spice_sndr, model_sndr, path, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins = int(BAND * len(spice_bits) / FS)
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90, sharey=True)
    for axes, bits, title, colour in ((panels[0], spice_bits, f"Transistors, extracted integ1: {spice_sndr:.1f} dB", "tab:red"),
                                      (panels[1], model_bits, f"Model: {model_sndr:.1f} dB", "tab:blue")):
        frequency, level = spectrum_dbfs(bits)
        axes.semilogx(frequency[1:], level[1:], lw=0.5, color=colour)
        axes.axvline(BAND, color="k", ls="--", lw=0.8)
        axes.text(BAND * 1.1, -150, "10 kHz", fontsize=7)
        axes.set_xlim(FS / len(bits), FS / 2)
        axes.set_ylim(-160, 5)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", lw=0.3, alpha=0.5)
    panels[0].set_ylabel("dBFS (Hann window)")
    figure.suptitle(f"-6 dBFS {FREQUENCY:g} Hz tone, {len(spice_bits)} clocks at {corner}, "
                    f"{bins} bins in the band", fontsize=9)
    figure.tight_layout()
    save_png(figure, path)
    plt.close(figure)


def save_png(figure, path, colours=64, source="benches/tone.py"):
    """Saves a figure as a palette PNG, which keeps line plots well under 80 kB, with a comment
    naming its generator."""
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colours)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {source}, do not edit")
    image.save(path, optimize=True, pnginfo=info)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("half", choices=["spice", "model"])
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks after the 64 settling clocks")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="the run goes into tone_CORNER below it")
    parser.add_argument("--every", type=float, default=0.01, help="share of the run between progress lines")
    parser.add_argument("--minutes", type=float, default=300)
    parser.add_argument("--guard", choices=GUARDS, default="fine", help="timestep guard of the transistor run")
    parser.add_argument("--reltol", type=float, help="reltol in place of the sign-off header's")
    parser.add_argument("--model-run", type=Path, help="folder of a model bench run at the same corner")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc/records/tone.csv")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/datasheet/tone_spectrum.png")
    arguments = parser.parse_args()

    folder = run_folder(arguments.folder, arguments.corner)
    if arguments.half == "spice":
        transistors(folder, arguments.clocks, arguments.every, arguments.minutes, arguments.guard,
                    arguments.reltol, arguments.corner)
    else:
        model_half(folder, arguments.model_run, arguments.csv, arguments.png)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tone: {error}")
