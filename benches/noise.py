#!/usr/bin/env python3
"""noise bench: in-band input-referred noise of the first integrator, an estimate.

kT/C of Cs1 (4kT/(Cs1 OSR), Cs1 simulated from the netlist's own capacitors at this corner), raised
by Cx/Cs1 for the summing-node common-mode path, whose pair of capacitors on each summing node
samples the outputs and meets the summing node once each clock as Cs1 does, is added to the .noise voltage between the first amplifier's inputs in p2, which is what Cs1 carries
into CI1 every clock. That voltage is integrated over 10 Hz to 10 kHz, and its part above the
band is folded in by sampling (1/OSR of it lands in the band). ngspice has no periodic noise
analysis, so the figure is an estimate.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulmira import measure, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = 128
BAND = (10.0, 10e3)
CELLS = ["amp", "cmfb", "cmbias", "tgate", "tgate_wide", "tgate_small", "clkgen", "preamp", "latch", "srlatch", "integ1_core"]


def sampling_caps(path=ROOT / "spice/integ1_core.spice", top="tp", bottom="sp", what="Cs1"):
    """The cap_cmim lines between nets top and bottom (bottom may be a regular expression) in
    integ1_core: Cs1 on the p side by default, the p summing node's Cx with top=r"cxp\\w", bottom="vcm"."""
    text = Path(path).read_text()
    body = re.search(r"(?ms)^\.subckt integ1_core\b.*?^\.ends", text)
    if not body:
        raise measure.MeasureError(f"no integ1_core in {path}")
    caps = re.findall(rf"(?m)^x\w+\s+{top}\s+{bottom}\s+cap_cmim\s+(.*)$", body.group(0))
    if not caps:
        raise measure.MeasureError(f"no {what} capacitors from {top} in {path}")
    return caps


def capacitance_deck(caps, name="cs1"):
    lines = [f"* {name} at this corner", spice.header()]
    lines += [f"xc{index} top 0 cap_cmim {parameters}" for index, parameters in enumerate(caps)]
    lines += ["vt top 0 dc 0 ac 1", ".control", "ac lin 1 1meg 1meg",
              f"let {name} = abs(imag(i(vt)))/(2*pi*1e6)", f"print {name}", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(caps, name, folder):
    """The capacitance of caps at this corner, in farads."""
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", spice.run(capacitance_deck(caps, name), folder, name))
    if not found:
        raise measure.MeasureError(f"the capacitance run printed no {name}")
    return float(found.group(1))


def noise_deck():
    body = (ROOT / "benches/loop.sp").read_text().split(".control")[0].split("\n")[1:]
    body = "\n".join(re.sub(r'^(\.include\s+)(\S+)', lambda match: f'{match[1]}"{ROOT / "benches" / match[2]}"', line)
                     for line in body)
    levels = ["x1p xdut.xint1.xp", "x1n xdut.xint1.xn", "x2p xdut.xint2.xp", "x2n xdut.xint2.xn",
              "cm1 xdut.xint1.cm", "cm2 xdut.xint2.cm", "o1p xdut.o1p", "o1n xdut.o1n"]
    # as in the loop deck: the clock stops after 40 pulses, so the last p2 is long and settled
    control = ["option reltol=1e-4",
               "save v(xdut.p2) v(vdd) " + " ".join(f"v({node})" for node in (level.split()[1] for level in levels)),
               "tran 5n 16.65u uic", "let tat = 16.6e-6"]
    control += [f"meas tran {name} find v({node}) at=$&tat" for name, node in (level.split() for level in levels)]
    control += ["alterparam hold1p = $&x1p", "alterparam hold1n = $&x1n", "alterparam hold2p = $&x2p",
                "alterparam hold2n = $&x2n", "alterparam holdc1 = $&cm1", "alterparam holdc2 = $&cm2", "reset",
                "option reltol=1e-3 rshunt=1e11", "op",
                "let e1p = abs(v(so1p) - tran1.o1p)", "let e1n = abs(v(so1n) - tran1.o1n)",
                "let op_err1 = 500*(e1p + e1n + abs(e1p - e1n))", "print op_err1",
                "option itl1=1000 itl2=1000", "noise v(g1p,g1n) vsin dec 40 10 1g", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                "wrdata noise.dat onoise_spectrum"]
    # the corner's header goes last, so that its parameters override the deck's defaults
    return "\n".join(["* noise", spice.netlist(ROOT, CELLS), body, spice.header(), ".control", *control, ".endc", ".end", ""])


def integrate(frequency, density, low, high):
    """Integral of density^2 over [low, high], trapezoidal on the given grid."""
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise measure.MeasureError(f"fewer than 4 points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def estimate(cs1, temperature, frequency, density, cx=0.0):
    """(total, kT/C, in-band amplifier, folded) in V rms, input-referred, differential. cx is the
    summing-node path's capacitance on one summing node, whose reset charge lands there as Cs1's
    does, so it adds cx/cs1 to Cs1's kT/C power."""
    if cs1 <= 0:
        raise measure.MeasureError(f"Cs1 of {cs1:g} F")
    if cx < 0:
        raise measure.MeasureError(f"Cx of {cx:g} F")
    ktc = 4 * BOLTZMANN * (temperature + 273.15) / (cs1 * OSR) * (1 + cx / cs1)
    inband = integrate(frequency, density, *BAND)
    folded = integrate(frequency, density, BAND[1], frequency[-1]) / OSR
    return tuple(np.sqrt(value) for value in (ktc + inband + folded, ktc, inband, folded))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/noise"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    cs1 = capacitance(sampling_caps(), "cs1", folder)
    cx = capacitance(sampling_caps(top=r"cxp\w", bottom="vcm", what="Cx"), "cx", folder)
    log = spice.run(noise_deck(), folder, "noise")
    found = re.search(r"(?m)^op_err1\s*=\s*(\S+)", log)
    if not found:
        raise measure.MeasureError("the noise run printed no operating-point check")
    op_error = float(found.group(1))
    raw = measure.read_wrdata(folder / "noise.dat", ["onoise_spectrum"], scale="frequency")
    total, ktc, inband, folded = estimate(cs1, temperature, raw["frequency"], raw["onoise_spectrum"], cx)
    print(f"cs1_pf = {cs1 * 1e12:.6g}")
    print(f"cx_pf = {cx * 1e12:.6g}")
    print(f"op_err_mv = {op_error:.6g}")
    print(f"ktc_uv = {ktc * 1e6:.6g}")
    print(f"amp_inband_uv = {inband * 1e6:.6g}")
    print(f"amp_folded_uv = {folded * 1e6:.6g}")
    # an operating point away from the transient's makes the figure meaningless, so it fails
    print(f"vn_uv = {total * 1e6 if op_error <= 10 else 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"noise: {error}")
