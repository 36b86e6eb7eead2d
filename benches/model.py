#!/usr/bin/env python3
"""model bench: the real-number model on the -6 dBFS tone, with its parameters from this corner."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402
import noise  # noqa: E402
from pulmira import measure, model, spice  # noqa: E402

PERIOD = 390.625e-9
SETTLE, FIT = 16, 64
CLOCKS = 65536
TONE = 2187.5
AMPLITUDE = 0.5

# One whole cycle of the fitting sine over the fitted clocks, so that both integrators sweep the
# swing that the -6 dBFS tone gives them.
FIT_FREQUENCY = model.FS / FIT
HOLDS = [("x1p", "v(xdut.xint1.xp)"), ("x1n", "v(xdut.xint1.xn)"), ("x2p", "v(xdut.xint2.xp)"),
         ("x2n", "v(xdut.xint2.xn)"), ("cm1", "v(xdut.xint1.cm)"), ("cm2", "v(xdut.xint2.cm)")]
VECTORS = convert.VECTORS + ["v(xdut.xint1.cm)", "v(xdut.xint2.cm)"]

SINE = ("vip ips 0 sin({{vcm}} {{0.3*{amplitude}}} {frequency} 0)\n"
        "vin ins 0 sin({{vcm}} {{-0.3*{amplitude}}} {frequency} 0)")

# Both integrators' frozen p2 copy alone, held at the levels of the transient's last, long p2.
STATIC_FIXTURE = """
.include "{root}/spice/pulmira.spice"
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
vdd vdd 0 {{vdd}}
vrp vrps 0 {{vrefp}}
rrp vrps vrefp 10
vrn vrns 0 {{vrefn}}
rrn vrns vrefn 10
vcm vcms 0 {{vcm}}
rcm vcms vcm 10
.include "{root}/benches/static_p2.inc"
.param hold1p={x1p} hold1n={x1n} hold2p={x2p} hold2n={x2n} holdc1={cm1} holdc2={cm2}
"""


def transient(folder):
    """The modulator on a -6 dBFS sine for SETTLE + FIT clocks, then held in a long p2."""
    pulses = SETTLE + FIT + 1
    text = lambda full: convert.deck(0, SETTLE + FIT, full, inputs=SINE.format(amplitude=AMPLITUDE, frequency=FIT_FREQUENCY),
                                     pulses=pulses, stop=(pulses + 3) * PERIOD, name="params", vectors=VECTORS)
    convert.retried(lambda full: spice.run(text(full), folder, "params"), folder,
                    lambda note: (Path(folder) / "params_rerun.txt").write_text(note + "\n"))
    return measure.read_wrdata(Path(folder) / "params.dat", VECTORS)


# Differential inputs about zero, dense where the output stays inside 0.5 V and far enough out to
# saturate either amplifier at every corner.
SWEEP = np.concatenate(([-12e-3, -9.5e-3, -7.5e-3], np.arange(-6e-3, 6.01e-3, 0.75e-3), [7.5e-3, 9.5e-3, 12e-3]))


def static_deck(levels):
    """The first amplifier's noise at the held levels, then DC sweeps of each frozen amplifier's
    differential input about zero, at the held input common mode."""
    # noise first, since ngspice numbers its plots across analyses
    control = [".control", "op", "print v(so1p) v(so1n)", "option itl1=1000 itl2=1000",
               "noise v(g1p,g1n) vsin dec 40 10 1g", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata noise.dat onoise_spectrum"]
    for stage in (1, 2):
        plus, minus = levels[f"x{stage}p"], levels[f"x{stage}n"]
        middle = (plus + minus) / 2
        for offset in SWEEP:
            control += [f"alter vh{stage}p dc = {middle + offset / 2:.7f}", f"alter vh{stage}n dc = {middle - offset / 2:.7f}", "op",
                        f"let vx = v(s{stage}p) - v(s{stage}n)", f"let vo = v(so{stage}p) - v(so{stage}n)",
                        f"echo sweep{stage} $&vx $&vo"]
        control += [f"alter vh{stage}p dc = {plus:.7f}", f"alter vh{stage}n dc = {minus:.7f}"]
    control += [".endc", ".end", ""]
    return "\n".join(["* amplifier curves and noise at this corner", spice.netlist(ROOT, convert.CELLS),
                      STATIC_FIXTURE.format(root=ROOT, **{name: f"{value:.6f}" for name, value in levels.items()}),
                      spice.header(), *control])


def sweeps(log):
    """(vx, vo) of each stage's DC sweep, as the static deck echoes them."""
    found = {}
    for stage in (1, 2):
        points = re.findall(rf"(?m)^sweep{stage} (\S+) (\S+)\s*$", log)
        if len(points) != SWEEP.size:
            raise measure.MeasureError(f"the static run echoed {len(points)} of {SWEEP.size} points of stage {stage}")
        found[stage] = np.array(points, dtype=float).T
    return found


def static_runs(data, folder, cs1, temperature):
    """Each amplifier's DC sweep and the first one's in-band noise (V rms, input-referred, as the
    noise bench takes it), with the frozen copy's operating point checked against the transient."""
    if data["v(xdut.p2)"][-1] < data["v(vdd)"][-1] / 2:
        raise measure.MeasureError("the transient does not end in p2")
    levels = {name: float(data[vector][-1]) for name, vector in HOLDS}
    log = spice.run(static_deck(levels), folder, "static")
    for side in ("p", "n"):
        found = re.search(rf"(?m)^v\(so1{side}\)\s*=\s*(\S+)", log)
        if not found:
            raise measure.MeasureError(f"the static run printed no v(so1{side})")
        error = abs(float(found.group(1)) - float(data[f"v(xdut.o1{side})"][-1]))
        if error > 10e-3:
            raise measure.MeasureError(f"the frozen copy's o1{side} is {error * 1e3:.1f} mV from the transient's")
    raw = measure.read_wrdata(Path(folder) / "noise.dat", ["onoise_spectrum"], scale="frequency")
    _, _, inband, folded = noise.estimate(cs1, temperature, raw["frequency"], raw["onoise_spectrum"])
    return sweeps(log), math.hypot(inband, folded)


def write_sweeps(curves, path):
    lines = ["stage,vx,vo"] + [f"{stage},{x:.6g},{o:.6g}" for stage, (vx, vo) in curves.items() for x, o in zip(vx, vo)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = model.environment_corner()
    vdd = corner["vdd"]

    caps = model.capacitors(folder)
    data = transient(folder)
    samples = model.clock_samples(data, vdd, SETTLE, FIT)
    curves_dc, vn_amp = static_runs(data, folder, caps["cs1"], corner["temp"])
    vn_ktc = model.ktc_noise(caps["cs1"], corner["temp"])

    curves, quality = {}, {}
    for stage, (vx, vo) in curves_dc.items():
        curves[stage], quality[f"curve_rms{stage}"] = model.fit_curve(vo, vx, float(np.mean(samples[f"cm{stage}"])), vdd / 2, stage)
    write_sweeps(curves_dc, folder / "curves.csv")
    swings = {stage: float(np.max(np.abs(vo))) for stage, (_, vo) in curves_dc.items()}
    params, found = model.fit(samples, caps, corner["vfs"], vdd / 2, vn_ktc, vn_amp, curves, swings)
    quality.update(found)
    model.write_params(params, folder / "params.txt",
                       comment=f"model bench at {os.environ.get('SIGNOFF_CORNER', 'tt')}, settling fitted from a {FIT}-clock "
                               f"sine transient, settled curves from DC sweeps of the frozen p2 copy\n" + " ".join(f"{name}={value:.3g}" for name, value in quality.items()))
    model.write_fit(samples, folder / "fit.csv", caps, corner["vfs"])

    bits = model.simulate(folder / "params.txt", model.tone(CLOCKS, AMPLITUDE, TONE), seed=1, folder=folder)
    figures = {"c1": caps["cs1"] / caps["ci1"], "c2": caps["cs2"] / caps["ci2"],
               "gain1_db": model.gain_db(params, 1), "gain2_db": model.gain_db(params, 2),
               "vn_uv": math.hypot(vn_ktc, vn_amp) * 1e6,
               "sndr_db": measure.sndr(bits, tone=TONE)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
