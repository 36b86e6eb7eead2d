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
from pulmira import measure, model, spice  # noqa: E402

CLOCKS = 65536
TONE = 2187.5


def fit_figures(params, quality):
    """Each fit's rms residual as the error it leaves on the first integrator's output each clock,
    beside the error there that makes -70 dBc, and the largest ratio of the two, fit_excess. A
    fit above the bound cannot judge the tone."""
    bound = model.residual_bound(params, parameters.AMPLITUDE)
    residuals = model.referred_residuals(params, quality, TONE)
    figures = {"fit_bound_uv": bound * 1e6}
    figures.update({f"fit_{name}_{stage}_uv": value * 1e6 for (name, stage), value in residuals.items()})
    figures["fit_excess"] = max(residuals.values()) / bound
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))

    # A model that cannot be fitted prints an sndr of 0 dB, which fails the row, with the reason in
    # model_failed.txt, as convert prints diff_fs = 1. The sign-off tool counts a bench that stops
    # under a planted fault as an error, and CI2 at a tenth stops the fit at tt. A failed
    # simulation still stops the bench.
    try:
        params, quality = parameters.run(folder)
    except spice.SimulationError:
        raise
    except measure.MeasureError as error:
        (folder / "model_failed.txt").write_text(f"{error}\n")
        print("sndr_db = 0")
        return
    bits = model.simulate(folder / "params.txt", model.tone(CLOCKS, parameters.AMPLITUDE, TONE), seed=1, folder=folder)
    figures = {"c1": params["cs1"] / params["ci1"], "c2": params["cs2"] / params["ci2"],
               "k_p1": params["switched1_p1"] / params["ci1"], "k_p2": params["switched1_p2"] / params["ci1"],
               "gain1_db": model.gain_db(params, 1), "gain2_db": model.gain_db(params, 2),
               "vn_uv": math.hypot(params["vn_ktc"], params["vn_amp"]) * 1e6,
               **fit_figures(params, quality),
               "sndr_db": measure.sndr(bits, tone=TONE)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
