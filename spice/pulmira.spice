* Pulmira: second-order CIFB sigma-delta modulator

.include integ1.spice
.include integ2.spice
.include quant.spice

.subckt pulmira inp inn clk vrefp vrefn vcm d db vdd vss

* phases
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* loop
xint1 inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss integ1
xint2 o1p o1n o2p o2n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss integ2
xquant o2p o2n p1 d db vdd vss quant

* one replica bias for both amplifiers
xbias vcm bias vdd vss cmbias

* reference decoupling, 2 pF each, takes the DAC's charge steps off the reference pins
xdcp vrefp vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcn vrefn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcm vcm vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends pulmira
