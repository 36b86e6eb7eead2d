"""Figures of the cmfb and startup decks, from the waveforms each deck writes.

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
          "o1p": "v(xdut.o1p)", "o1n": "v(xdut.o1n)", "o2p": "v(xdut.o2p)", "o2n": "v(xdut.o2n)"}
CLOCKS = {"cmfb": 104, "startup": 128}
STEP_CLOCK = 64
KICK_CLOCKS = 6
STEP_MV = 100
STEP_SPREAD_MV = 10
SETTLED_CLOCKS = 8
SETTLED_SHARE = 0.02


def load(path, names):
    raw = read_wrdata(path, [PROBES[name] for name in names])
    return {"time": raw["time"]} | {name: raw[PROBES[name]] for name in names}


def cmfb(data, vdd):
    """err_mv of the first integrator's output common mode 20 clocks after the step, its decay a
    clock over those 20 clocks, and step_mv. The settled level is the asymptote of the
    decay from clock 10 after the kick on.

    The deck sizes its kick from a trial run, so the step itself must land within STEP_SPREAD_MV
    of STEP_MV, and the common mode must have moved by at most SETTLED_SHARE of the step over the
    SETTLED_CLOCKS before the kick, so that start-up is over. The error is the one measured, not
    scaled.
    """
    strobes, _, p2_ends = benches.clocks(data, vdd, CLOCKS["cmfb"])
    check_decisions(data, strobes, vdd)
    cm = sample(data["time"], (data["o1p"] + data["o1n"]) / 2, p2_ends)
    last = STEP_CLOCK + KICK_CLOCKS - 1
    step_mv = abs(cm[last] - cm[STEP_CLOCK - 1]) * 1e3
    if abs(step_mv - STEP_MV) > STEP_SPREAD_MV:
        raise MeasureError(f"the kick moved the common mode by {step_mv:.1f} mV, "
                           f"not {STEP_MV} +- {STEP_SPREAD_MV} mV")
    drift_mv = abs(cm[STEP_CLOCK - 1] - cm[STEP_CLOCK - 1 - SETTLED_CLOCKS]) * 1e3
    if drift_mv > SETTLED_SHARE * step_mv:
        raise MeasureError(f"the common mode still moved by {drift_mv:.1f} mV over the {SETTLED_CLOCKS} clocks "
                           f"before the kick, so start-up had not settled")
    after = 20
    settled = benches.asymptote(cm, last + 10)
    err_mv = abs(cm[last + after] - settled) * 1e3
    start_mv = abs(cm[last] - settled) * 1e3
    decay = (err_mv / start_mv) ** (1 / after) if start_mv > 0 else 0.0
    return {"err_mv": err_mv, "decay": decay, "step_mv": step_mv}


def startup(data, vdd):
    """clocks until the loop holds every start-up condition to the end of the run."""
    strobes, p1_ends, p2_ends = benches.clocks(data, vdd, CLOCKS["startup"])
    time = data["time"]

    def worst(wave, target):
        return np.maximum(np.abs(sample(time, wave, p1_ends) - target), np.abs(sample(time, wave, p2_ends) - target))

    at = strobes + 0.75 * benches.PERIOD
    decided = np.abs(sample(time, data["d"], at) - sample(time, data["db"], at)) > 0.8 * vdd
    clocks = benches.startup_clocks(0.6 + worst((data["o1p"] + data["o1n"]) / 2, 0.6),
                                    0.6 + worst((data["o2p"] + data["o2n"]) / 2, 0.6),
                                    worst(data["o1p"] - data["o1n"], 0), worst(data["o2p"] - data["o2n"], 0),
                                    decided)
    if clocks <= strobes.size:
        check_decisions(data, strobes[clocks - 1:], vdd)
    return {"clocks": clocks}


def check_decisions(data, strobes, vdd):
    """Fail when a strobe decides against v2, which a too coarse time step can do to the latch."""
    v2 = sample(data["time"], data["o2p"] - data["o2n"], strobes - 1e-9)
    wrong = benches.wrong_decisions(v2, benches.decisions(data, strobes, vdd))
    if wrong.size:
        raise MeasureError(f"{wrong.size} of {strobes.size} strobes decide against v2, the first at "
                           f"{strobes[wrong[0]] * 1e6:.3f} us with v2 = {v2[wrong[0]] * 1e3:+.0f} mV")


BENCHES = {"cmfb": (cmfb, ["p1", "p2", "d", "db", "o1p", "o1n", "o2p", "o2n"]),
           "startup": (startup, ["p1", "p2", "d", "db", "o1p", "o1n", "o2p", "o2n"])}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m pulmira.post {{{','.join(BENCHES)}}}")
    name = argv[0]
    reduce, names = BENCHES[name]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    figures = reduce(load(folder / f"{name}.dat", names), vdd)
    failed = {figure: value for figure, value in figures.items() if isinstance(value, MeasureError)}
    for figure, value in figures.items():
        if figure not in failed:
            print(f"{figure} = {value:.6g}")

    # A figure that failed is left unprinted, so its row has no value and fails. The run itself
    # fails only when no figure is left, since a failed run would also discard the good ones.
    for figure, error in failed.items():
        print(f"post: no {figure}: {error}", file=sys.stderr)
    if len(failed) == len(figures):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"post: {error}")
