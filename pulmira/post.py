"""Figures of the amp, cmfb and startup decks, from the waveforms each deck writes.

Run as 'python3 -m pulmira.post BENCH' in the project root; the deck's folder is $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import benches
from .measure import MeasureError, read_wrdata, sample

# names in the decks' wrdata files
PROBES = {"p1": "v(xdut.p1)", "p2": "v(xdut.p2)", "d": "v(d)", "db": "v(db)",
          "o1p": "v(xdut.o1p)", "o1n": "v(xdut.o1n)", "o2p": "v(xdut.o2p)", "o2n": "v(xdut.o2n)",
          "x1p": "v(xdut.xint1.xp)", "x1n": "v(xdut.xint1.xn)", "x2p": "v(xdut.xint2.xp)", "x2n": "v(xdut.xint2.xn)"}
CLOCKS = {"amp": 60, "cmfb": 88, "startup": 192}
STEP_CLOCK = 24


def load(path, names):
    raw = read_wrdata(path, [PROBES[name] for name in names])
    return {"time": raw["time"]} | {name: raw[PROBES[name]] for name in names}


def amp(data, vdd):
    """gain1_db and gain2_db over the ends of p2, skipping the first 4 clocks of each input level."""
    _, _, p2_ends = benches.clocks(data, vdd, CLOCKS["amp"])
    keep = np.array([index % 12 >= 4 for index in range(p2_ends.size)])
    at = p2_ends[keep]
    figures = {}
    for stage in (1, 2):
        vod = sample(data["time"], data[f"o{stage}p"] - data[f"o{stage}n"], at)
        vx = sample(data["time"], data[f"x{stage}p"] - data[f"x{stage}n"], at)
        figures[f"gain{stage}_db"] = benches.amp_gain_db(vod, vx)
    return figures


def cmfb(data, vdd):
    """err_mv of the first integrator's output common mode, 20 clocks after the kick."""
    _, _, p2_ends = benches.clocks(data, vdd, CLOCKS["cmfb"])
    cm = sample(data["time"], (data["o1p"] + data["o1n"]) / 2, p2_ends)
    return {"err_mv": benches.settling_error_mv(cm, STEP_CLOCK, after=20, settled=10),
            "step_mv": abs(cm[STEP_CLOCK] - cm[STEP_CLOCK - 1]) * 1e3}


def startup(data, vdd):
    """clocks until the loop holds every start-up condition to the end of the run."""
    strobes, p1_ends, p2_ends = benches.clocks(data, vdd, CLOCKS["startup"])
    time = data["time"]

    def worst(wave, target):
        return np.maximum(np.abs(sample(time, wave, p1_ends) - target), np.abs(sample(time, wave, p2_ends) - target))

    at = strobes + 0.75 * benches.PERIOD
    decided = np.abs(sample(time, data["d"], at) - sample(time, data["db"], at)) > 0.8 * vdd
    return {"clocks": benches.startup_clocks(0.6 + worst((data["o1p"] + data["o1n"]) / 2, 0.6),
                                            0.6 + worst((data["o2p"] + data["o2n"]) / 2, 0.6),
                                            worst(data["o1p"] - data["o1n"], 0), worst(data["o2p"] - data["o2n"], 0),
                                            decided)}


BENCHES = {"amp": (amp, ["p1", "p2", "o1p", "o1n", "o2p", "o2n", "x1p", "x1n", "x2p", "x2n"]),
           "cmfb": (cmfb, ["p1", "p2", "o1p", "o1n"]),
           "startup": (startup, ["p1", "p2", "d", "db", "o1p", "o1n", "o2p", "o2n"])}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m pulmira.post {{{','.join(BENCHES)}}}")
    name = argv[0]
    reduce, names = BENCHES[name]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for figure, value in reduce(load(folder / f"{name}.dat", names), vdd).items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"post: {error}")
