#!/usr/bin/env python3
"""Power of the modulator at one corner, by block, from one transient with a supply for each block."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulmira import measure, spice  # noqa: E402

PERIOD = 390.625e-9
CELLS = ["amp", "cmfb", "cmbias", "tgate", "tgate_wide", "tgate_small", "clkgen", "preamp", "latch", "srlatch", "integ1_core"]
BLOCKS = ["integ1", "integ2", "quant", "clkgen", "cmbias"]
SETTLE, WINDOW = 64, 64

# The pulmira wiring of spice/pulmira.spice, with one supply a block so that each block's
# current can be read. The clock generator's supply also charges every switch gate.
FIXTURE = """
.include "{root}/spice/integ1.spice"
.include "{root}/spice/integ2.spice"
.include "{root}/spice/quant.spice"
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6 din={din}
.param tper=390.625n

vinteg1 s_integ1 0 {{vdd}}
vinteg2 s_integ2 0 {{vdd}}
vquant s_quant 0 {{vdd}}
vclkgen s_clkgen 0 {{vdd}}
vcmbias s_cmbias 0 {{vdd}}
vrp vrps 0 {{vrefp}}
rrp vrps vrefp 10
vrn vrns 0 {{vrefn}}
rrn vrns vrefn 10
vcms vcms 0 {{vcm}}
rcm vcms vcm 10
vip ips 0 {{vcm + 0.3*din}}
vin ins 0 {{vcm - 0.3*din}}
rip ips inp 1k
rin ins inn 1k
vclk clks 0 pulse(0 {{vdd}} {{tper/2}} 1n 1n {{tper/2 - 1n}} {{tper}})
rclk clks clk 100

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db s_clkgen 0 clkgen
xint1 inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias s_integ1 0 integ1
xint2 o1p o1n o2p o2n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias s_integ2 0 integ2
xquant o2p o2n p1 d db s_quant 0 quant
xbias vcm bias s_cmbias 0 cmbias
xdcp vrefp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcn vrefn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcm vcm 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xld d 0 cap_cmim w=3e-6 l=3e-6 m=1
xldb db 0 cap_cmim w=3e-6 l=3e-6 m=1

.ic v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(xint1.xp)=0.6 v(xint1.xn)=0.6
+ v(xint2.xp)=0.6 v(xint2.xn)=0.6 v(xint1.cm)=0.6 v(xint2.cm)=0.6 v(bias)=0.6
"""


def guard():
    """The timestep guard of the modulator fixture, which the same edges need here."""
    text = (ROOT / "benches/modulator.inc").read_text()
    if "* timestep guard" not in text:
        raise measure.MeasureError("benches/modulator.inc has no timestep guard")
    return text[text.index("* timestep guard"):]


def deck(din):
    start, stop = (SETTLE + 0.5) * PERIOD, (SETTLE + WINDOW + 0.5) * PERIOD
    terms = [(block, f"s_{block}", f"v{block}") for block in BLOCKS]
    terms += [("vrefp", "vrps", "vrp"), ("vrefn", "vrns", "vrn"), ("vcm", "vcms", "vcms")]
    measures = []
    for name, node, source in terms:
        measures += [f"let w_{name} = -v({node})*i({source})",
                     f"meas tran p_{name} avg w_{name} from={start:.6g} to={stop:.6g}"]
    return "\n".join([f"* power by block, din = {din}", spice.netlist(ROOT, CELLS), FIXTURE.format(root=ROOT, din=din), guard(),
                      spice.header(), ".control", f"tran 5n {stop + 10e-9:.6g} uic", *measures, ".endc", ".end", ""])


def main():
    din = float(sys.argv[1]) if len(sys.argv) > 1 else 0.3
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power"))
    log = spice.run(deck(din), folder, "power")
    figures = {}
    for name in BLOCKS + ["vrefp", "vrefn", "vcm"]:
        found = re.search(rf"(?m)^p_{name}\s*=\s*(\S+)", log)
        if not found:
            raise measure.MeasureError(f"the power run printed no p_{name}")
        figures[name] = float(found.group(1)) * 1e6
    for name, value in figures.items():
        print(f"{name}_uw = {value:.4g}")

    # vrefn sinks the DAC's charge, and the buffer that holds it dissipates that power, so every
    # source counts by its magnitude
    print(f"total_uw = {sum(abs(value) for value in figures.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"power: {error}")
