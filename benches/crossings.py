#!/usr/bin/env python3
"""Crossings run: each block's shortest bench at the corners that cross the specification's ranges.

Runs 'signoff sim benches/crossings.toml BENCH --corner NAME' two at a time and writes
doc/crossings.rst from what each run printed and judged.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
DOC = ROOT / "doc/crossings.rst"
OUT = ROOT / "build/crossings"

CROSSINGS = [
    ("slow", "slow and cold: ss, 1.14 V, -20 C, passives wcs"),
    ("fast_low", "fast and hot at low supply: ff, 1.14 V, 85 C, passives bcs"),
    ("sf", "sf, 1.2 V, 27 C, typical passives"),
    ("fs", "fs, 1.2 V, 27 C, typical passives"),
    ("slow_rc_fast", "ss transistors with bcs passives, 1.14 V, -20 C"),
    ("fast_rc_slow", "ff transistors with wcs passives, 1.26 V, 85 C"),
]
BENCHES = ["clkgen", "quant", "switch", "loop", "cmfb", "step"]
CONVERT_DIN = "0.3"

# printed figures worth a column beside the rows' own
EXTRA = {"cmfb": ["step_mv"],
         "step": ["residual_small_pct", "p1_residual_uv", "p1_output_uv"]}

TIMEOUT = 3600


class CrossingError(ValueError):
    """A run whose output cannot be read."""


def load_rows(path=ROOT / CONFIG):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    rows = {}
    pending = [Path(path)]
    for count in range(10):
        if not pending:
            return rows
        text = pending.pop().read_text()
        config = tomllib.loads(text)
        for row in config.get("spec", []):
            rows[row["name"]] = row
        if "include" in config:
            includes = config["include"] if isinstance(config["include"], list) else [config["include"]]
            pending.extend(ROOT / name for name in includes)
    raise CrossingError(f"{path}: includes nest more than 10 deep")


def parse_figures(text, bench, corner):
    """The 'name=value' figures of the line 'BENCH CORNER: ...' that signoff sim prints."""
    # a row's conditions follow the corner, as in 'convert slow din=0.3: ...'
    head = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: \w+=[-+\w.]+)*: ")
    found = [head.match(line) for line in text.splitlines()]
    lines = [match.string[match.end():] for match in found if match]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} result lines for {bench} at {corner}, one expected")
    figures = {}
    # A long line ends in 'NAME=VALUE and N more', whose rows still come from values.csv. A name
    # printed by several runs of one deck (the cmfb trials) shows its range as LOW..HIGH.
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
    for item in lines[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({number})(?:\.\.({number}))?(?: and \d+ more)?", item.strip())
        if not match:
            raise CrossingError(f"{bench} at {corner}: cannot read {item!r}")
        figures[match[1]] = float(match[2]) if match[3] is None else (float(match[2]), float(match[3]))
    return figures


def _figure(value):
    return f"{value[0]:.4g}..{value[1]:.4g}" if isinstance(value, tuple) else f"{value:.4g}"


def parse_rows(values_csv, table_md, rows):
    """(row, value, unit, status) for each row that the run judged, status from signoff's table."""
    status_by_about = {}
    for line in table_md.splitlines()[2:]:
        # an about text escapes its own bars as \|
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise CrossingError(f"table line with {len(cells)} cells: {line!r}")
        status_by_about[cells[0]] = cells[7]
    judged = []
    reader = csv.DictReader(values_csv.splitlines())
    if reader.fieldnames is None or not {"row", "value", "unit"} <= set(reader.fieldnames):
        raise CrossingError("values.csv has no row, value and unit columns")
    for entry in reader:
        row = rows.get(entry["row"])
        if row is None:
            raise CrossingError(f"values.csv names row {entry['row']!r}, which no configuration holds")
        about = row.get("about", row["name"])
        if about not in status_by_about:
            raise CrossingError(f"row {row['name']} is missing from the table")
        judged.append((row["name"], float(entry["value"]), entry["unit"], status_by_about[about]))
    return judged


def run(bench, corner, extra=()):
    """One signoff sim run, its output and the CPU seconds of it and its children."""
    out = OUT / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out), *extra]
    start = time.monotonic()
    # its own process group, so that a time-out ends ngspice too
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    timer = threading.Timer(TIMEOUT, os.killpg, (process.pid, 9))
    timer.start()
    output = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    timer.cancel()
    cpu = usage.ru_utime + usage.ru_stime
    result = {"bench": bench, "corner": corner, "output": output, "cpu": cpu,
              "wall": time.monotonic() - start, "figures": {}, "rows": [], "error": None}
    try:
        if time.monotonic() - start >= TIMEOUT:
            raise CrossingError(f"timed out after {TIMEOUT} s")
        result["figures"] = parse_figures(output, bench, corner)
        spec = out / "spec"
        result["rows"] = parse_rows((spec / "values.csv").read_text(), (spec / "table.md").read_text(), load_rows())
    except (CrossingError, OSError) as error:
        result["error"] = str(error)
    if out.is_dir():
        (out / "output.txt").write_text(output)
        (out / "cpu.txt").write_text(f"{cpu:.1f}\n")
    return result


def collect(bench, corner):
    """The result of an earlier run from what it left in build/crossings, or None."""
    out = OUT / corner / bench
    if not (out / "output.txt").is_file():
        return None
    output = (out / "output.txt").read_text()
    cpu = float((out / "cpu.txt").read_text()) if (out / "cpu.txt").is_file() else float("nan")
    result = {"bench": bench, "corner": corner, "output": output, "cpu": cpu, "figures": {}, "rows": [], "error": None}
    try:
        result["figures"] = parse_figures(output, bench, corner)
        spec = out / "spec"
        result["rows"] = parse_rows((spec / "values.csv").read_text(), (spec / "table.md").read_text(), load_rows())
    except (CrossingError, OSError) as error:
        result["error"] = str(error)
    return result


def summary(result):
    """Figures and row verdicts of one run, as two strings for the table."""
    if result["error"]:
        first = next((line for line in result["output"].splitlines() if line.startswith(f"{result['bench']} ")), "")
        return first or "no figures", f"failed to run: {result['error']}"
    shown = [f"{row} {value:.4g} {unit}".strip() for row, value, unit, _ in result["rows"]]
    shown += [f"{name} {_figure(result['figures'][name])}" for name in EXTRA.get(result["bench"], [])
              if name in result["figures"]]
    verdicts = [f"{row}: {status}" for row, _, _, status in result["rows"]] or ["no row"]
    return ", ".join(shown) or "none", ", ".join(verdicts)


def write_doc(results, command):
    by_key = {(result["corner"], result["bench"]): result for result in results}
    benches = [bench for bench in BENCHES + ["convert"] if any(key[1] == bench for key in by_key)]
    cpu = sum(result["cpu"] for result in results if result["cpu"] == result["cpu"])
    lines = [
        "Crossings",
        "=========",
        "",
        ".. This file is generated by benches/crossings.py (make crossings). Edit the generator, not this file.",
        "",
        "The sign-off corners put slow transistors with slow passives at the cold end and fast with fast",
        "at the hot end. Before the corners count as closed, we run each block's shortest bench once at",
        "the corners that cross those ranges, from benches/crossings.toml, which adds these corners to",
        "the sign-off configuration and keeps its benches and rows. Every figure below comes from the",
        "first integrator's core extracted from its layout (capacitance only) and the schematic",
        f"netlists of the other blocks with estimated wire loads, from one run of ``{command}``, and is judged by",
        "``signoff sim`` against the row of the same figure. A row that holds at fewer corners in",
        "sign-off (power at tt, switch and step at slow) is still judged here, for information.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Corner",
    ]
    for name, text in CROSSINGS:
        lines += [f"   * - {text}", f"     - {name}"]
    lines += [
        "",
        ".. list-table:: Figures and rows",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures",
        "     - Rows",
        "     - CPU s",
    ]
    for corner, _ in CROSSINGS:
        for bench in benches:
            result = by_key.get((corner, bench))
            if result is None:
                continue
            figures, verdicts = summary(result)
            lines += [f"   * - {corner}", f"     - {bench}", f"     - {figures}", f"     - {verdicts}",
                      f"     - {result['cpu']:.0f}" if result["cpu"] == result["cpu"] else "     - not recorded"]
    missed = sorted({f"{result['bench']} at {result['corner']}" for result in results
                     if result["error"] or any("met" not in status.split() for *_, status in result["rows"])})
    lines += ["", f"The run took {cpu:.0f} s of CPU in all."]
    if missed:
        lines += ["", "Runs that missed a row or failed to run:", ""] + [f"- {item}" for item in missed]
    DOC.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-convert", action="store_true", help="leave out the convert run at each crossing")
    parser.add_argument("-j", type=int, default=2, choices=[1, 2], help="runs at once")
    parser.add_argument("--benches", default=",".join(BENCHES), help="these benches only, with commas between them")
    parser.add_argument("--report-only", action="store_true", help="write the report from the runs in build/crossings")
    args = parser.parse_args(argv)
    chosen = args.benches.split(",")
    if not set(chosen) <= set(BENCHES):
        parser.error(f"benches are {', '.join(BENCHES)}")

    jobs = [(bench, corner, ()) for corner, _ in CROSSINGS for bench in BENCHES if bench in chosen]
    if not args.no_convert:
        jobs += [("convert", corner, ("--at", f"din={CONVERT_DIN}")) for corner, _ in CROSSINGS]
    if args.report_only:
        results = [result for result in (collect(bench, corner) for bench, corner, _ in jobs) if result]
    else:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            results = list(pool.map(lambda job: run(*job), jobs))
    for result in results:
        figures, verdicts = summary(result)
        print(f"{result['corner']:>13} {result['bench']:<8} {result['cpu']:6.0f} s  {figures}  [{verdicts}]")
    shown = [word for word in argv if word != "--report-only"]
    command = "python3 benches/crossings.py " + " ".join(shown) if shown else "make crossings"
    write_doc(results, command)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 1 if any(result["error"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
