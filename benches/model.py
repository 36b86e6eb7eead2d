#!/usr/bin/env python3
"""model bench: the real-number model on the -6 dBFS tone, with its parameters from this corner."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import parameters  # noqa: E402
from pulmira import measure, model  # noqa: E402

CLOCKS = 65536
TONE = 2187.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))
    params = parameters.run(folder)
    bits = model.simulate(folder / "params.txt", model.tone(CLOCKS, parameters.AMPLITUDE, TONE), seed=1, folder=folder)
    figures = {"c1": params["cs1"] / params["ci1"], "c2": params["cs2"] / params["ci2"],
               "gain1_db": model.gain_db(params, 1), "gain2_db": model.gain_db(params, 2),
               "vn_uv": math.hypot(params["vn_ktc"], params["vn_amp"]) * 1e6,
               "sndr_db": measure.sndr(bits, tone=TONE)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
