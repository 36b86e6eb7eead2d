#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its figures from a sign-off run, the model bench run at tt and doc/records."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pulmira import benches, measure  # noqa: E402
from tone import model_file, shown  # noqa: E402

GENERATOR = "doc/datasheet.py"
CORNERS = ["tt", "slow", "fast"]
BAND = 10e3
RECORDS = ROOT / "doc/records"
FIGURES = ROOT / "doc/datasheet"

# Reference design, from its Table 6 and Section 5
REFERENCE = {"power_w": 5.1091e-6, "sndr_db": 64.004, "band_hz": 10e3}
REFERENCE_TITLE = ("Design of an ultra-low-power second-order discrete-time sigma-delta modulator with a "
                   "self-biased fully differential inverter-based amplifier for hearing-aid applications")

PINS = {
    "inp": ("analog input", "Positive input, 0.6 V common mode, full scale 0.6 V peak differential"),
    "inn": ("analog input", "Negative input"),
    "clk": ("digital input", "2.56 MHz clock, p1 follows its high phase"),
    "vrefp": ("reference", "Positive DAC reference, 0.9 V"),
    "vrefn": ("reference", "Negative DAC reference, 0.3 V"),
    "vcm": ("reference", "Common-mode level, 0.6 V"),
    "d": ("digital output", "Bitstream, high for +1, held from each p1 strobe to the next"),
    "db": ("digital output", "Complement of d"),
    "vdd": ("supply", "1.2 V"),
    "vss": ("supply", "Ground"),
}


class DatasheetError(Exception):
    """A source of the datasheet that is missing, garbled or disagrees with another."""


# figures of merit

def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def walden_j(power_w, sndr_db, band_hz):
    """Walden figure of merit P/(2^ENOB 2 BW), in joules per conversion step."""
    return power_w / (2 ** enob(sndr_db) * 2 * band_hz)


def schreier_db(power_w, sndr_db, band_hz):
    """Schreier figure of merit SNDR + 10 log10(BW/P), in dB."""
    return sndr_db + 10 * math.log10(band_hz / power_w)


# sign-off run

def read_values(path):
    """spec/values.csv of a sign-off run: a list of (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so there is no sign-off run to report")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: the first line is not 'row,where,value,unit,netlist'")
    values = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, 5 expected")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value of row {row} is not finite")
        if where.split()[0] not in CORNERS:
            raise DatasheetError(f"{path}:{number}: {where!r} names no corner of {', '.join(CORNERS)}")
        values.append((row, where, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_table(path):
    """spec/table.md of a sign-off run: the status of each row, by its description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst |") or not lines[0].rstrip().endswith("| Status |"):
        raise DatasheetError(f"{path}: the first line is not the sign-off table's header")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: garbled line {line!r}")
        status[cells[0]] = cells[7]
    return status


def spec_rows(configuration=ROOT / "signoff/pulmira.toml"):
    """Every [[spec]] row of the sign-off configuration and the files that it includes."""
    rows = []

    def load(path):
        data = tomllib.loads(Path(path).read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(ROOT / include)
        rows.extend(data.get("spec", []))

    load(configuration)
    return rows


def row_corners(row):
    if "samples" in row:
        return ["tt"]
    return row.get("corners", CORNERS)


def worst(row, values):
    """The value nearest its limit, or past it furthest."""
    def margin(value):
        spans = []
        if "min" in row:
            spans.append(value - row["min"])
        if "max" in row:
            spans.append(row["max"] - value)
        return min(spans)
    return min(values, key=margin)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def tag(run, row, measured=True):
    """model for the model's figures, else extracted or schematic by the cells that the bench simulated."""
    bench = row["figure"].split(".")[0]
    if row["figure"] == "convert.diff_fs":
        return "model and extracted"
    if bench == "model":
        return "model"
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells and not measured:
        return "not run"
    if not cells:
        raise DatasheetError(f"{run}/spec/{bench} holds no run with a cells.spice, so row {row['name']} has no tag")
    return "extracted" if any("extracted by Magic" in path.read_text() for path in cells) else "schematic"


def results(run, rows=None):
    """One entry a row: its limit, the worst value at each corner, its tag and its status."""
    run = Path(run)
    rows = spec_rows() if rows is None else rows
    values = read_values(run / "spec/values.csv")
    status = read_table(run / "spec/table.md")
    entries = []
    for row in rows:
        if row["about"] not in status:
            raise DatasheetError(f"row {row['name']} ({row['about']!r}) is not in {run / 'spec/table.md'}")
        said = status[row["about"]]
        found = [(where, value) for name, where, value, _, _ in values if name == row["name"]]
        corners = {}
        if said.startswith("not measured"):
            if found:
                raise DatasheetError(f"row {row['name']} has values in values.csv but table.md says {said!r}")
        else:
            for corner in row_corners(row):
                at_corner = [value for where, value in found if where.split()[0] == corner]
                if not at_corner:
                    raise DatasheetError(f"row {row['name']} has no value at {corner} in {run / 'spec/values.csv'}")
                corners[corner] = worst(row, at_corner)
            ours = all(met(row, value) for value in corners.values())
            if ours != said.startswith("met"):
                raise DatasheetError(f"row {row['name']}: table.md says {said!r}, but its values "
                                     f"{corners} are {'within' if ours else 'outside'} the limit")
        entries.append({"row": row, "corners": corners, "tag": tag(run, row, bool(corners)),
                        "status": ("not measured" if not corners else "met" if said.startswith("met") else "unmet")
                        + (", stretch" if row.get("stretch") else "")})
    return entries


def figure_at(entries, name, corner):
    for entry in entries:
        if entry["row"]["name"] == name:
            if corner not in entry["corners"]:
                raise DatasheetError(f"row {name} has no figure at {corner} in the sign-off run")
            return entry["corners"][corner]
    raise DatasheetError(f"no row {name} in the specification")


# records

def read_csv_rows(path, columns):
    """The rows of a generated CSV whose comment lines start with #, with their columns checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise DatasheetError(f"{path} holds a header but no data")
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_tone(path=RECORDS / "tone.csv", corner="tt"):
    rows = read_csv_rows(path, ["source", "corner", "clocks", "sndr_db", "status", "run"])
    found = {row["source"]: row for row in rows if row["corner"] == corner}
    for source in ("transistors", "model"):
        if source not in found:
            raise DatasheetError(f"{path} has no {source} row at {corner}, so run make tone CORNER={corner}")
        if found[source]["status"] != "done":
            raise DatasheetError(f"{path}: the {source} row at {corner} is {found[source]['status']!r}, not done")
    return {source: {"sndr_db": number(row["sndr_db"], path), "clocks": int(number(row["clocks"], path)),
                     "run": row["run"]} for source, row in found.items()}


def read_tones(path=RECORDS / "tone.csv"):
    """The transistor half of the tone record at every corner."""
    rows = read_csv_rows(path, ["source", "netlist", "corner", "clocks", "amplitude_dbfs", "sndr_db", "status"])
    found = {row["corner"]: row for row in rows if row["source"] == "transistors"}
    tones = {}
    for corner in CORNERS:
        if corner not in found:
            raise DatasheetError(f"{path} has no transistors row at {corner}, so run make tone CORNER={corner}")
        row = found[corner]
        if row["status"] != "done":
            raise DatasheetError(f"{path}: the transistors row at {corner} is {row['status']!r}, not done")
        tones[corner] = {"sndr_db": number(row["sndr_db"], path), "clocks": int(number(row["clocks"], path)),
                         "amplitude_dbfs": number(row["amplitude_dbfs"], path), "netlist": row["netlist"]}
    for key in ("clocks", "amplitude_dbfs", "netlist"):
        if len({tone[key] for tone in tones.values()}) > 1:
            raise DatasheetError(f"{path}: the transistor tones differ in {key} between corners")
    return tones


def read_pending(path=ROOT / "signoff/pending"):
    """The keys of signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def transistor_tones(entries, tones, pending, key="tones"):
    """Marks each met model SNDR row whose limit the transistor tones miss, and gives the sentence
    under the results that states the tones."""
    row = next((entry["row"] for entry in entries if entry["row"]["name"] == "sndr"), None)
    if row is None:
        raise DatasheetError("no row sndr in the specification")
    missed = [corner for corner in CORNERS if tones[corner]["sndr_db"] < row["min"]]
    for entry in entries:
        if entry["row"]["figure"] != "model.sndr_db" or not entry["status"].startswith("met"):
            continue
        if any(tone["sndr_db"] < entry["row"]["min"] for tone in tones.values()):
            if key not in pending:
                raise DatasheetError(f"the transistor tones miss row {entry['row']['name']}, "
                                     f"but signoff/pending has no {key} row")
            entry["status"] = (f"met on the model; transistors unmet (pending: {key})"
                               + (", stretch" if entry["row"].get("stretch") else ""))
    first = tones[CORNERS[0]]
    limit = f"{row['min']:g} dB"
    readings = words([f"{tones[corner]['sndr_db']:.1f}" for corner in CORNERS])
    sentence = (f"On transistors the {first['amplitude_dbfs']:.0f} dBFS tone reads {readings} dB at "
                f"{words(CORNERS)} over {first['clocks']} clocks (make tone, {first['netlist']}), ")
    if not missed:
        return sentence + f"at or above {limit} at every corner.\n"
    where = "every corner" if len(missed) == len(CORNERS) else words(missed)
    return sentence + f"under {limit} at {where}, so the SNDR row holds on the model alone.\n"


def read_amplitude(path=RECORDS / "sndr_amplitude.csv"):
    rows = read_csv_rows(path, ["corner", "amplitude_dbfs", "sndr_db"])
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append((number(row["amplitude_dbfs"], path), number(row["sndr_db"], path)))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise DatasheetError(f"{path} has no points at {', '.join(missing)}")
    return {corner: sorted(points) for corner, points in curves.items()}


def read_dcsweep(path=RECORDS / "dcsweep.csv"):
    rows = read_csv_rows(path, ["din_fs", "decoded_fs", "error_fs"])
    return [(number(row["din_fs"], path), number(row["error_fs"], path)) for row in rows]


def read_power(path=RECORDS / "power.csv"):
    rows = read_csv_rows(path, ["block", "power_uw"])
    power = {row["block"]: number(row["power_uw"], path) for row in rows}
    if "total" not in power or len(power) < 2:
        raise DatasheetError(f"{path} needs its blocks and a total")
    return power


def read_inputcm(path=RECORDS / "inputcm.csv", rows=None):
    """The runs of the input common-mode record, each as met or not by (corner, level in V), with
    every met run checked against the convert and cm rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so run make inputcm")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    records = list(csv.DictReader(lines))
    columns = ["corner", "input_cm_v", "err_fs", "cm_mv", "status", "run"]
    missing = [column for column in columns if not records or column not in records[0]]
    if missing:
        raise DatasheetError(f"{path} has no runs or no column {', '.join(missing)}")
    limits = {row["name"]: row["max"] for row in (spec_rows() if rows is None else rows)
              if row.get("name") in ("convert", "cm")}
    if set(limits) != {"convert", "cm"}:
        raise DatasheetError("the specification has no convert or cm row with a max")

    runs = {}
    for record in records:
        if None in record or None in record.values():
            raise DatasheetError(f"{path}: garbled line {record}")
        if record["corner"] not in CORNERS:
            raise DatasheetError(f"{path}: {record['corner']!r} names no corner of {', '.join(CORNERS)}")
        key = (record["corner"], number(record["input_cm_v"], path))
        if key in runs:
            raise DatasheetError(f"{path} holds {key[0]} at {key[1]:g} V twice")
        said = record["status"]
        if said == "met":
            values = (number(record["err_fs"], path), number(record["cm_mv"], path))
            if values[0] > limits["convert"] or values[1] > limits["cm"]:
                raise DatasheetError(f"{path}: {key[0]} at {key[1]:g} V says met, but err_fs {values[0]:g} and "
                                     f"cm_mv {values[1]:g} are outside the convert and cm rows")
        elif not said.startswith(("unmet", "failed")):
            raise DatasheetError(f"{path}: status {said!r} is not met, unmet or failed")
        runs[key] = said == "met"
    return runs


def inputcm_range(runs, vcm=0.6):
    """The lowest and highest input common mode in V from which every level up to vcm is met at
    every corner of the record. vcm itself is sign-off's own point."""
    corners = [corner for corner in CORNERS if any(name == corner for name, _ in runs)]
    levels = sorted({level for _, level in runs})
    for corner in corners:
        for level in levels:
            if (corner, level) not in runs:
                raise DatasheetError(f"the input common-mode record has no {corner} run at {level:g} V")

    def reach(side):
        edge = vcm
        for level in side:
            if not all(runs[(corner, level)] for corner in corners):
                break
            edge = level
        return edge

    low = reach(sorted((level for level in levels if level < vcm), reverse=True))
    high = reach(sorted(level for level in levels if level > vcm))
    return low, high, corners


def read_fit(path):
    """Per clock and stage: output, summing node and step at the end of p2."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the model bench left no gain fit")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",") if lines else []
    # the end of p2 is where the amplifier's gain is read
    names = next(((vo, vx) for vo, vx in (("vo", "vx"), ("vo_p2", "vx_p2")) if vo in header and vx in header), None)
    if names is None or "stage" not in header or "step" not in header:
        raise DatasheetError(f"{path} needs the columns stage, vo, vx and step, not {','.join(header)}")
    columns = {name: [] for name in ("stage", "vo", "vx", "step")}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        for name, source in (("stage", "stage"), ("vo", names[0]), ("vx", names[1]), ("step", "step")):
            columns[name].append(number(fields[header.index(source)], path))
    stages = {}
    for stage in (1, 2):
        chosen = np.array(columns["stage"]) == stage
        if chosen.sum() < 32:
            raise DatasheetError(f"{path} holds {chosen.sum()} clocks of stage {stage}, at least 32 needed")
        stages[stage] = {name: np.array(columns[name])[chosen] for name in ("vo", "vx", "step")}
    return stages


def gain_curve(samples, width=0.2, least=8):
    """Gain in dB against the differential output, fitted in windows of 'width' volts of vo."""
    vo = samples["vo"]
    centres = np.arange(vo.min() + width / 2, vo.max() - width / 2 + 1e-9, width / 2)
    curve = []
    for centre in centres:
        inside = np.abs(vo - centre) <= width / 2
        if inside.sum() < least:
            continue
        try:
            curve.append((centre, benches.amp_gain_db(vo[inside], samples["vx"][inside], samples["step"][inside],
                                                      spread_db=3.0)))
        except measure.MeasureError:
            continue
    if len(curve) < 3:
        raise DatasheetError(f"only {len(curve)} windows of the gain fit give a gain, at least 3 needed")
    return curve


def record_power(path=RECORDS / "power.csv", din=0.3):
    """Runs benches/power.py on the cells of the environment's run and writes the breakdown."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise DatasheetError("SIGNOFF_NETLIST must name the cells of a sign-off convert run at tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches/power.py"), str(din)], capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"benches/power.py failed: {done.stderr.strip() or done.stdout.strip()}")
    figures = dict(re.findall(r"(?m)^(\w+)_uw = (\S+)$", done.stdout))
    if "total" not in figures:
        raise DatasheetError(f"benches/power.py printed no total: {done.stdout.strip()}")
    run = Path(netlist).parent
    lines = [f"# generated by {GENERATOR} record-power from benches/power.py, do not edit",
             f"# transistors at typical, extracted first integrator, din = {din}, "
             f"cells of {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}",
             "block,power_uw", *(f"{name},{value}" for name, value in figures.items())]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(done.stdout, end="")


# figures

def save_png(figure, path):
    from tone import save_png as save
    save(figure, path, source=GENERATOR)


def plot_amplitude(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        level, sndr = zip(*curves[corner])
        axes.plot(level, sndr, "o-", ms=3, lw=1, label=corner)
    axes.axhline(70, color="k", ls="--", lw=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title("Model, 2.1875 kHz tone, Hann window", fontsize=9)
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save_png(figure, path)
    plt.close(figure)


def plot_gain(stages, params, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from pulmira import model

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for (stage, samples), colour in zip(stages.items(), ("tab:red", "tab:blue")):
        centre, gain = zip(*gain_curve(samples))
        axes.plot(centre, gain, "o", ms=4, color=colour, label=f"amplifier {stage}, transient, 0.2 V windows")
        swing = np.linspace(-0.44, 0.44, 89)
        axes.plot(swing, [model.gain_db(params, stage, vo) for vo in swing], "-", lw=1, color=colour,
                  label=f"amplifier {stage}, model's settled curve")
    axes.axhline(30, color="k", ls="--", lw=0.8)
    axes.set_xlabel("Differential output at the end of p2 (V)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Model bench at typical, extracted first integrator", fontsize=9)
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save_png(figure, path)
    plt.close(figure)


# document

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def section(title, mark="="):
    return f"{title}\n{mark * len(title)}\n"


def pins():
    text = (ROOT / "spice/pulmira.spice").read_text()
    found = re.search(r"(?im)^\.subckt\s+pulmira\s+([^\n]+)", text)
    if not found:
        raise DatasheetError("spice/pulmira.spice has no subcircuit pulmira")
    ports = found[1].split()
    unknown = [port for port in ports if port not in PINS]
    if unknown:
        raise DatasheetError(f"ports {', '.join(unknown)} of pulmira have no description in {GENERATOR}")
    return [(f"``{port}``", *PINS[port]) for port in ports]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def unit_text(unit):
    # a lone % would read as a title adornment
    return "percent" if unit == "%" else unit


def value_text(value):
    return f"{value:.4g}"


def write(run, model_run, out=ROOT / "doc/datasheet.rst", label=None):
    run, model_run = Path(run), Path(model_run)
    entries = results(run)
    tone = read_tone()
    tones_sentence = transistor_tones(entries, read_tones(), read_pending())
    curves = read_amplitude()
    sweep = read_dcsweep()
    power = read_power()
    low, high, cm_corners = inputcm_range(read_inputcm())
    try:
        from pulmira import model
        stages = read_fit(model_file(model_run, "fit.csv"))
        params = model.read_params(model_file(model_run, "params.txt"))
    except ImportError as error:
        raise DatasheetError(f"the real-number model is missing ({error})") from None
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    for name in ("tone_spectrum.png", "dc_error.png"):
        if not (FIGURES / name).is_file():
            raise DatasheetError(f"{FIGURES / name} is missing, so run make tone and make dcsweep")
    if not (ROOT / "doc/integ1_layout.png").is_file():
        raise DatasheetError("doc/integ1_layout.png is missing, so run make png")

    # figures of merit at typical
    sndr_tt = figure_at(entries, "sndr", "tt")
    power_tt = figure_at(entries, "power", "tt") * 1e-6
    merits = [("Pulmira, model SNDR at typical, transistor power", power_tt, sndr_tt),
              (f"Pulmira, transistor tone of {tone['transistors']['clocks']} clocks", power_tt,
               tone["transistors"]["sndr_db"]),
              ("Reference design", REFERENCE["power_w"], REFERENCE["sndr_db"])]

    plot_amplitude(curves, FIGURES / "sndr_amplitude.png")
    plot_gain(stages, params, FIGURES / "gain_swing.png")
    verdict = re.search(r'"verdict":\s*"(\w+)"', (run / "report.json").read_text()) if (run / "report.json").is_file() else None
    run_name = f"the sign-off run in ``{shown(run)}``" + (f", {label}," if label else "") + (
        f" (verdict {verdict[1]})" if verdict else "")
    model_name = f"``{shown(model_run)}``"
    bins = int(BAND * tone["transistors"]["clocks"] / 2.56e6)
    worst_dc = max(abs(error) for _, error in sweep)

    parts = [f".. Generated by {GENERATOR} (make datasheet) from {shown(run)}, {shown(model_run)} and doc/records; "
             "do not edit.\n",
             section("Pulmira datasheet"),
             "Pulmira is a second-order, single-bit, discrete-time sigma-delta modulator for the always-on audio and "
             "sensor input of a low-power microcontroller, built on IHP SG13G2 with sg13_lv devices from a 1.2 V supply. "
             "The loop is CIFB, clocked at 2.56 MHz with an oversampling ratio of 128, so the signal band is 10 kHz. "
             "Both integrators use a self-biased fully differential inverter amplifier with switched-capacitor "
             "common-mode feedback. The IP delivers a bitstream on d and db, and decimation runs in the "
             "microcontroller. For the figures below the bitstream is decoded by a 128-tap sinc2 filter after 64 "
             "settling clocks, or read as a Hann-windowed spectrum.\n",
             section("Pins", "-"),
             list_table(["Pin", "Kind", "Function"], pins(), [10, 20, 70]),
             section("Operating conditions", "-"),
             list_table(["Quantity", "Value"], [
                 ("Supply vdd", "1.14 V to 1.26 V, 1.2 V typical"),
                 ("Temperature", "-20 C to 85 C"),
                 ("Clock", "2.56 MHz, 50 % duty, 1 ns edges"),
                 ("References", "vrefp 0.9 V, vrefn 0.3 V, vcm 0.6 V"),
                 ("Full scale", "0.6 V peak differential (vrefp - vrefn), 0.3 V a side around vcm"),
                 ("Input range", "DC inputs within +-0.5 of full scale, SNDR specified at -6 dBFS"),
                 ("Input common mode", f"{low:g} V to {high:g} V" if low < high else "vcm, 0.6 V"),
                 ("Source impedance", "1 kohm a side, as in every testbench"),
             ], [30, 70]),
             "The ideal loop keeps the first integrator inside the 0.44 V differential swing that its amplifier "
             "was sized for up to DC inputs of about 0.55 of full scale, so the input range stops at 0.5.\n",
             f"The input common-mode range is where convert and cm stay met at {' and '.join(cm_corners)} with the "
             "inputs centred off vcm, from convert by hand at din = +0.3 on transistors with the extracted first "
             "integrator (make inputcm, doc/records/inputcm.csv). "
             + " ".join((["Some of those runs are not met, so only vcm itself is given."] if low >= high else [])
                        + [f"The {corner} corner was not run." for corner in CORNERS if corner not in cm_corners])
             + "\n",
             section("Results", "-"),
             f"Every row of the specification is given at each corner from {run_name}. Where a row is measured at "
             "several inputs, the value nearest its limit is shown. The tag says what was simulated: extracted "
             "means the extraction of the drawn first integrator with the other blocks as schematics, schematic "
             "means the schematics alone and model the real-number model. Rows that the run did not measure read "
             "as not measured and count as unmet.\n",
             list_table(["Row", "Limit", "Unit", "tt", "slow", "fast", "Tag", "Status"], [
                 (entry["row"]["about"].replace("|", "\\|"), limit_text(entry["row"]), unit_text(entry["row"].get("unit", "")),
                  *(value_text(entry["corners"][corner]) if corner in entry["corners"]
                    else ("not measured" if corner in row_corners(entry["row"]) else "n/a") for corner in CORNERS),
                  entry["tag"], entry["status"]) for entry in entries], [34, 10, 6, 8, 8, 8, 12, 14]),
             tones_sentence,
             section("Curves", "-"),
             f"The spectrum of a -6 dBFS, 2.1875 kHz tone over {tone['transistors']['clocks']} clocks at typical is "
             f"shown for the transistors (extracted first integrator, {tone['transistors']['sndr_db']:.1f} dB) and "
             f"for the model ({tone['model']['sndr_db']:.1f} dB) from doc/records/tone.csv. Note that a record this "
             f"short holds only {bins} in-band bins, so its SNDR is coarse. The specification's SNDR row uses "
             "65536 clocks on the model.\n",
             ".. image:: datasheet/tone_spectrum.png\n",
             f"SNDR against input amplitude comes from the model at each corner (doc/records/sndr_amplitude.csv), "
             "with the 70 dB row marked.\n",
             ".. image:: datasheet/sndr_amplitude.png\n",
             f"Amplifier gain against output swing at typical comes from the model bench ({model_name}). The points "
             "are incremental gains fitted in windows of 0.2 V of output to the per-clock samples of its "
             "transient, and the lines are the settled curves (vo over vx) that the model uses, fitted to DC "
             "sweeps of the integrating phase.\n",
             ".. image:: datasheet/gain_swing.png\n",
             f"The decoded DC error on transistors at typical, with the extracted first integrator, stays within "
             f"{worst_dc:.4f} of full scale from -0.5 to 0.5 (doc/records/dcsweep.csv). It grows with the input, "
             "as a finite amplifier gain predicts.\n",
             ".. image:: datasheet/dc_error.png\n",
             section("Layout", "-"),
             "The first integrator is drawn from the kit's device generators, with Cs1, CI1 and the common-mode "
             "capacitors in one common-centroid array of 1 pF units.\n",
             ".. image:: integ1_layout.png\n",
             section("Power", "-"),
             "Power by block at typical, on transistors with the extracted first integrator, for din = 0.3 "
             "(doc/records/power.csv). The clock generator's share includes charging every switch gate. The vrefn "
             "source sinks the DAC's charge, so its share is shown negative, and it counts by its magnitude in "
             "the total because the buffer that holds vrefn dissipates that power.\n",
             list_table(["Block", "Power (uW)"], [(name, f"{value:.3g}") for name, value in power.items()], [50, 50]),
             section("Figures of merit", "-"),
             "The Walden figure of merit is P/(2^ENOB 2 BW) with ENOB = (SNDR - 1.76)/6.02, and the Schreier "
             "figure of merit is SNDR + 10 log10(BW/P), both over the 10 kHz band. The reference design's power, "
             f"SNDR and band are from \"{REFERENCE_TITLE}\", Section 5 and Table 6. It is a 180 nm design at 1 V.\n",
             list_table(["Design", "Power (uW)", "SNDR (dB)", "Walden (fJ/step)", "Schreier (dB)"], [
                 (name, f"{watts * 1e6:.2f}", f"{sndr:.1f}", f"{walden_j(watts, sndr, BAND) * 1e15:.0f}",
                  f"{schreier_db(watts, sndr, BAND):.1f}") for name, watts, sndr in merits], [40, 15, 15, 15, 15]),
             ]
    out.write_text("\n".join(parts))
    print(f"wrote {out.relative_to(ROOT)}, doc/datasheet/sndr_amplitude.png and doc/datasheet/gain_swing.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=["write", "record-power"], default="write")
    parser.add_argument("--signoff-run", type=Path, default=ROOT / "build/signoff/pulmira")
    parser.add_argument("--model-run", type=Path, default=ROOT / "build/records/model_tt")
    parser.add_argument("--label", help="what the sign-off run is, such as the commit of a clean-clone CI run")
    arguments = parser.parse_args()
    if arguments.action == "record-power":
        record_power()
    else:
        write(arguments.signoff_run, arguments.model_run, label=arguments.label)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")
