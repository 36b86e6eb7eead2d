#!/usr/bin/env python3
"""amp bench: each amplifier's DC gain in the frozen p2 copy, loaded by its next stage."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import parameters  # noqa: E402
from pulmira import benches, measure  # noqa: E402

# differential output over which each amplifier must hold its gain, the integrators' working swing
SWINGS = {1: 0.44, 2: 0.35}


def figures(curves):
    """gain{stage}_db at the quiescent point and gain{stage}_swing_db, the lowest over the stage's
    swing, each a MeasureError where it cannot be read from the sweep."""
    found = {}
    for stage, (vx, vo) in curves.items():
        for name, swing in ((f"gain{stage}_db", None), (f"gain{stage}_swing_db", SWINGS[stage])):
            try:
                found[name] = benches.static_gain_db(vx, vo, swing)
            except measure.MeasureError as error:
                found[name] = error
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/amp_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    data = parameters.transient(folder)
    curves, _ = parameters.static_runs(data, folder, checked=(1, 2))
    parameters.write_sweeps(curves, folder / "curves.csv")
    results = figures(curves)
    for name, value in results.items():
        if not isinstance(value, measure.MeasureError):
            print(f"{name} = {value:.6g}")

    # A figure that cannot be read is left unprinted, so its row has no value and fails, while the
    # other figures still stand.
    failed = {name: value for name, value in results.items() if isinstance(value, measure.MeasureError)}
    for name, error in failed.items():
        print(f"amp: no {name}: {error}", file=sys.stderr)
    if len(failed) == len(results):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"amp: {error}")
