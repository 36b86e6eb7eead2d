#!/usr/bin/env python3
"""convert bench: decoded DC error, output common mode and power of the whole modulator."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulmira import benches, measure, spice  # noqa: E402

PERIOD = 390.625e-9
SETTLE, TAPS = 64, 128
CELLS = ["amp", "cmfb", "cmbias", "tgate", "tgate_wide", "clkgen", "preamp", "latch", "srlatch"]
VECTORS = ["v(d)", "v(db)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
           "v(vdd)", "i(vdd)", "v(vrps)", "i(vrp)", "v(vrns)", "i(vrn)", "v(vcms)", "i(vcm)"]


def _body(path):
    """A plain deck without its title line, with its includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    return "\n".join(re.sub(r'^(\.include\s+)"?([^"\s/][^"\s]*)"?', lambda match: f'{match[1]}"{path.parent / match[2]}"', line)
                     for line in lines)


def deck(din, clocks):
    stop = (clocks + 1.25) * PERIOD
    # the corner's header goes last, so that its parameters override the deck's defaults
    return "\n".join([
        f"* convert, din = {din}",
        spice.netlist(ROOT, CELLS),
        _body(ROOT / "benches/convert.sp"),
        f".param din={din}",
        spice.header(),
        ".control",
        "save " + " ".join(VECTORS),
        f"tran 5n {stop:.6g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        # steps after the timestep guard's breakpoints can be shorter than 0.1 ps
        "set numdgt=15",
        "wrdata convert.dat " + " ".join(VECTORS),
        ".endc",
        ".end", ""])


def reduce(data, din, vdd, clocks=SETTLE + TAPS):
    """err_fs, cm_mv and power_uw of one run, from its waveforms."""
    time = data["time"]
    strobes = benches.strobes(time, data["v(xdut.p1)"], vdd)
    if strobes.size < clocks + 1:
        raise measure.MeasureError(f"only {strobes.size} strobes in the record, {clocks + 1} needed")
    strobes = strobes[:clocks + 1]

    # decisions, read in the middle of the next p2
    at = strobes[:clocks] + 0.75 * PERIOD
    bits = measure.bits_from_levels(measure.sample(time, data["v(d)"], at), measure.sample(time, data["v(db)"], at), vdd)
    decoded = measure.sinc2_decode(bits, settle=SETTLE, taps=TAPS)

    # common mode 1 ns before each phase ends, over the decoded window, once the
    # 64 settling clocks that the startup row allows are over
    ends = np.concatenate([benches.edges(time, data["v(xdut.p1)"], vdd, rising=False),
                           benches.edges(time, data["v(xdut.p2)"], vdd, rising=False)])
    ends = np.sort(ends[(ends > strobes[SETTLE]) & (ends < strobes[clocks])]) - 1e-9
    outputs = [(data[f"v(xdut.o{stage}p)"], data[f"v(xdut.o{stage}n)"]) for stage in (1, 2)]
    cm = measure.worst_common_mode([measure.sample(time, p, ends) for p, _ in outputs],
                                   [measure.sample(time, n, ends) for _, n in outputs])

    # power over the decoded window
    terms = [(data[f"v({node})"], data[f"i({source})"]) for node, source in
             (("vdd", "vdd"), ("vrps", "vrp"), ("vrns", "vrn"), ("vcms", "vcm"))]
    power = measure.average_power(time, terms, strobes[SETTLE], strobes[clocks])
    return {"decoded_fs": decoded, "err_fs": abs(decoded - din), "cm_mv": cm, "power_uw": power * 1e6}


def main():
    din = float(os.environ.get("SIGNOFF_DIN", sys.argv[1] if len(sys.argv) > 1 else "0.3"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/convert"))
    spice.run(deck(din, SETTLE + TAPS), folder, "convert")
    data = measure.read_wrdata(folder / "convert.dat", VECTORS)
    for name, value in reduce(data, din, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"convert: {error}")
