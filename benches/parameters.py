"""The model's parameter runs at one corner, shared by the model, amp and convert benches."""

import fcntl
import hashlib
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

import convert
import noise
from pulmira import measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 390.625e-9
SETTLE, FIT = 40, 80
AMPLITUDE = 0.5

# The outputs' common mode starts 0.4 V off and is still 5 to 25 mV off at clock 24, which the
# fit took for settling error, so the fitted clocks start at clock 40, within 1 to 3 mV. The
# 120 clocks cost about 17,200 time points, 1.47 times an 81-clock record, which is as much as
# the sign-off run's CPU budget gives this run.

# Half a cycle of the fitting sine over the fitted clocks, from its crest at the first fitted
# clock to its trough after the last, so that the input crosses the -6 dBFS tone's whole range at
# 16 kHz. A whole cycle in the same clocks would run at twice that, further from the 2.19 kHz
# tone, and a slower sine does not reach both crests within the budget.
FIT_FREQUENCY = model.FS / (2 * FIT)
FIT_PHASE = (90 - 360 * FIT_FREQUENCY * (SETTLE + 1) * PERIOD) % 360
HOLDS = [("x1p", "v(xdut.xint1.xp)"), ("x1n", "v(xdut.xint1.xn)"), ("x2p", "v(xdut.xint2.xp)"),
         ("x2n", "v(xdut.xint2.xn)"), ("cm1", "v(xdut.xint1.cm)"), ("cm2", "v(xdut.xint2.cm)"),
         ("o1p", "v(xdut.o1p)"), ("o1n", "v(xdut.o1n)"), ("o2p", "v(xdut.o2p)"), ("o2n", "v(xdut.o2n)")]
VECTORS = convert.VECTORS + ["v(xdut.xint1.cm)", "v(xdut.xint2.cm)"]

SINE = ("vip ips 0 sin({{vcm}} {{0.3*{amplitude}}} {frequency} 0 0 {phase:.4f})\n"
        "vin ins 0 sin({{vcm}} {{-0.3*{amplitude}}} {frequency} 0 0 {phase:.4f})")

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
.param track=1 holdo1={o1cm} holdo2={o2cm}
"""

# Differential input about zero, far enough out to saturate either amplifier at every corner.
SWEEP = (-12e-3, 12e-3, 0.25e-3)
SWEEP_POINTS = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
OP_LIMIT = 10e-3


def transient(folder):
    """The modulator on a -6 dBFS sine for SETTLE + FIT clocks, then held in a long p2.

    Within one sign-off run the convert runs of a corner (both din and every bench that fits the
    model) would make this same run again and again. Its deck, with every file that it includes
    written out, is the key: the first bench to need a key runs it into the run's shared folder
    while the others wait on its lock, and each copies the results into its own folder. Decks
    whose text or included files differ in anything but the header's din, which this deck does
    not use, never share. Outside the sign-off tool every call makes its own run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pulses = SETTLE + FIT + 1
    inputs = SINE.format(amplitude=AMPLITUDE, frequency=FIT_FREQUENCY, phase=FIT_PHASE)

    def text(full):
        return convert.deck(0, SETTLE + FIT, full, inputs=inputs, pulses=pulses, stop=(pulses + 3) * PERIOD,
                            name="params", vectors=VECTORS)

    def made(where):
        where = Path(where)
        convert.retried(lambda full: spice.run(text(full), where, "params"), where,
                        lambda note: (where / "params_rerun.txt").write_text(note + "\n"))

    store = shared_store(text(False), folder)
    if store is None:
        made(folder)
    else:
        with open(f"{store}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not (store / "done").exists():
                shutil.rmtree(store, ignore_errors=True)
                store.mkdir(parents=True)
                made(store)
                (store / "done").write_text("")
        for name in ("params.sp", "params.log", "params.dat", "params_rerun.txt"):
            if (store / name).exists():
                shutil.copyfile(store / name, folder / name)
        (folder / "params_shared.txt").write_text(f"the parameter transient was run in {store}\n")
    return measure.read_wrdata(folder / "params.dat", VECTORS)


INCLUDED = re.compile(r'(?m)^\.include\s+"?([^"\s]+)"?[ \t]*$')


def deck_key(text, base, depth=0):
    """The deck's text with each included file written out in place, its comment lines and the
    sign-off header's din line left out, as the key of a shared run. An include that is not absolute is read from base,
    the including file's folder, as ngspice reads it. A missing include is an error."""
    if depth > 8:
        raise measure.MeasureError("the deck's includes nest more than eight deep")

    def one(match):
        path = Path(match[1])
        path = path if path.is_absolute() else Path(base) / path
        if not path.is_file():
            raise measure.MeasureError(f"the deck includes {match[1]}, which is missing from {base}")
        return deck_key(path.read_text(), path.parent, depth + 1)
    text = INCLUDED.sub(one, text)
    return "\n".join(line for line in text.split("\n") if not line.startswith((".param din=", "*")))


def shared_store(text, base):
    """The shared folder for this deck within the sign-off run, or None outside the tool. The
    tool runs each bench in OUT/spec/BENCH/RUN, so OUT/shared is common to the whole run; a run
    folder not laid out so is not shared."""
    given = os.environ.get("SIGNOFF_DIR")
    if not given or len(Path(given).resolve().parents) < 3 or Path(given).resolve().parents[1].name != "spec":
        return None
    key = hashlib.sha256(deck_key(text, base).encode()).hexdigest()[:20]
    shared = Path(given).resolve().parents[2] / "shared"
    shared.mkdir(parents=True, exist_ok=True)
    return shared / f"params_{key}"


def static_deck(levels, with_noise=True):
    """The frozen copy at the held levels: its outputs there, the first amplifier's noise, then
    a DC sweep of each amplifier's differential input about zero at the held input common mode."""
    control = [".control", "op", "print v(so1p) v(so1n) v(so2p) v(so2n)", "set wr_singlescale", "set wr_vecnames"]

    # noise first, since ngspice numbers its plots across analyses
    if with_noise:
        control += ["option itl1=1000 itl2=1000", "noise v(g1p,g1n) vsin dec 40 10 1g", "setplot noise1",
                    "wrdata noise.dat onoise_spectrum"]
    for stage in (1, 2):
        middle = (levels[f"x{stage}p"] + levels[f"x{stage}n"]) / 2
        control += [f"alter vh{stage}p dc = {middle:.7f}", f"alter vh{stage}n dc = {middle:.7f}",
                    f"dc vsw{stage} {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
                    f"let vx = v(s{stage}p) - v(s{stage}n)", f"let vo = v(so{stage}p) - v(so{stage}n)",
                    f"wrdata sweep{stage}.dat vx vo",
                    f"alter vh{stage}p dc = {levels[f'x{stage}p']:.7f}", f"alter vh{stage}n dc = {levels[f'x{stage}n']:.7f}"]
    control += [".endc", ".end", ""]
    return "\n".join(["* amplifier curves and noise at this corner", spice.netlist(ROOT, convert.CELLS),
                      STATIC_FIXTURE.format(root=ROOT, **{name: f"{value:.6f}" for name, value in levels.items()},
                                            o1cm=f"{(levels['o1p'] + levels['o1n']) / 2:.6f}",
                                            o2cm=f"{(levels['o2p'] + levels['o2n']) / 2:.6f}"),
                      spice.header(), *control])


def sweeps(folder):
    """(vx, vo) of each stage's DC sweep, from the files that the static deck writes."""
    found = {}
    for stage in (1, 2):
        raw = measure.read_wrdata(Path(folder) / f"sweep{stage}.dat", ["vx", "vo"], scale="v-sweep")
        if raw["vx"].size != SWEEP_POINTS:
            raise measure.MeasureError(f"the sweep of stage {stage} holds {raw['vx'].size} of {SWEEP_POINTS} points")
        found[stage] = raw["vx"], raw["vo"]
    return found


def static_runs(data, folder, cs1=None, temperature=None, checked=(1,)):
    """Each amplifier's DC sweep and, given Cs1, the first one's in-band noise (V rms,
    input-referred, as the noise bench takes it), with the frozen copy's outputs checked against
    the transient's for the stages in `checked`."""
    if data["v(xdut.p2)"][-1] < data["v(vdd)"][-1] / 2:
        raise measure.MeasureError("the transient does not end in p2")
    levels = {name: float(data[vector][-1]) for name, vector in HOLDS}
    log = spice.run(static_deck(levels, with_noise=cs1 is not None), folder, "static")
    for stage in checked:
        for side in ("p", "n"):
            found = re.search(rf"(?m)^v\(so{stage}{side}\)\s*=\s*(\S+)", log)
            if not found:
                raise measure.MeasureError(f"the static run printed no v(so{stage}{side})")
            error = abs(float(found.group(1)) - float(data[f"v(xdut.o{stage}{side})"][-1]))
            if error > OP_LIMIT:
                raise measure.MeasureError(f"the frozen copy's o{stage}{side} is {error * 1e3:.1f} mV from the transient's")
    if cs1 is None:
        return sweeps(folder), None
    raw = measure.read_wrdata(Path(folder) / "noise.dat", ["onoise_spectrum"], scale="frequency")
    _, _, inband, folded = noise.estimate(cs1, temperature, raw["frequency"], raw["onoise_spectrum"])
    return sweeps(folder), math.hypot(inband, folded)


def write_sweeps(curves, path):
    lines = ["stage,vx,vo"] + [f"{stage},{x:.6g},{o:.6g}" for stage, (vx, vo) in curves.items() for x, o in zip(vx, vo)]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder):
    """Every model parameter at this corner, written to params.txt in folder, with the sweeps in
    curves.csv and the fitted clocks in fit.csv. Returns the parameters and each fit's rms
    residual (V, as fitted)."""
    folder = Path(folder)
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
    model.write_fit(samples, folder / "fit.csv", caps, corner["vfs"])
    swings = {stage: float(np.max(np.abs(vo))) for stage, (_, vo) in curves_dc.items()}
    params, found = model.fit(samples, caps, corner["vfs"], vdd / 2, vn_ktc, vn_amp, curves, swings)
    quality.update(found)
    model.write_params(params, folder / "params.txt",
                       comment=f"model parameters at {os.environ.get('SIGNOFF_CORNER', 'tt')}, settling fitted from a {FIT}-clock "
                               f"sine transient, settled curves from DC sweeps of the frozen p2 copy\n"
                               + " ".join(f"{name}={value:.3g}" for name, value in quality.items()) + "\n"
                               + "summing nodes' fixed capacitance over CI in the netlist: "
                               + " ".join(f"{caps[f'fixed{stage}'] / caps[f'ci{stage}']:.4f}" for stage in (1, 2)))
    return params, quality
