* First integrator's core with the summing-node path of 0.4 pF Cx in p1, as committed before the path moved to p2

* The summing nodes leave the cell twice (xp xn at the array, gp gn at the amplifier
* inputs) and cm is a port, so the loop and noise benches can open the loop on the
* extracted netlist. The leaves inside hold devices only.
.subckt integ1_core inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
+ xp xn gp gn cm

* amplifier, three units, and CMFB
* Two units left 4 % of the step at the end of p2 at slow, and what they left on the summing
* nodes at the end of p1 leaked through Cx for 0.011 of full scale at typical, so the first
* integrator takes three units at nine tenths of the width.
* gp drives the inverter whose output is outp, so the stage inverts from xp to outp as CI1 needs.
xamp1 gn gp outp outn cm vdd vss amp
xamp2 gn gp outp outn cm vdd vss amp
xamp3 gn gp outp outn cm vdd vss amp
xcmfb outp outn cm vcm bias p1 p1b p2 p2b vdd vss cmfb

* Cs1, two 1 pF units a side
xcsp1 tp sp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcsp2 tp sp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcsn1 tn sn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcsn2 tn sn cap_cmim w=25.8e-6 l=25.8e-6 m=1

* CI1, ten 1 pF units a side, top plate on the summing node
xcip1 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip2 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip3 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip4 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip5 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip6 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip7 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip8 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip9 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip10 xp outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin1 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin2 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin3 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin4 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin5 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin6 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin7 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin8 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin9 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin10 xn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1

* sampling, bottom plates on the delayed phase
* The top plates of both sides meet at r instead of going to vcm, so the differential charge
* is sampled as before while the common mode of r carries the correction below.
xsip sp inp p1d p1db vdd vss tgate_wide
xsin sn inn p1d p1db vdd vss tgate_wide
xtrp tp r p1 p1b vdd vss tgate_wide
xtrn tn r p1 p1b vdd vss tgate_wide

* integrating
xsdp sp dacp p2d p2db vdd vss tgate_wide
xsdn sn dacn p2d p2db vdd vss tgate_wide
xtxp tp xp p2 p2b vdd vss tgate_wide
xtxn tn xn p2 p2b vdd vss tgate_wide

* DAC levels, d = 1 puts vrefp on the p side
* Wide gates, since Cs1's integrating charge runs through them and the bottom-plate switch in series.
xdpp dacp vrefp d db vdd vss tgate_wide
xdpn dacp vrefn db d vdd vss tgate_wide
xdnp dacn vrefn d db vdd vss tgate_wide
xdnn dacn vrefp db d vdd vss tgate_wide

* common-mode path through the top plates
* Cc from each output to r in p1, both plates at vcm in p2. r then sits at vcm plus
* Cc/(Cs1 + Cc) of the output common-mode error, and Cs1 carries that common-mode charge
* into CI1 in p2. No capacitor of this path touches a summing node, so the differential
* integration keeps only Cs1's own finite-gain leak. It removes (Cs1/CI1) Cc/(Cs1 + Cc), about
* 0.1 of the error a clock, and never more than Cs1/CI1. A larger Cc loads the outputs in p1, and
* with 4 pF the summing nodes still held a tenth of the output swing at the end of p1.
xccp1 r ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccp2 r ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccn1 r an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccn2 r an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcap ap outp p1d p1db vdd vss tgate
xcan an outn p1d p1db vdd vss tgate
xrap ap vcm p2d p2db vdd vss tgate
xran an vcm p2d p2db vdd vss tgate
xrr r vcm p2 p2b vdd vss tgate

* common-mode path through the summing nodes
* In p1 each summing node meets both outputs through a 0.4 pF Cx, and in p2 every plate is
* reset to vcm, so each clock takes 2 Cx times the summing node's offset from the output common
* mode off CI1. That adds 2 Cx/CI1 = 0.08 of decay a clock, which the top-plate path alone cannot
* reach. The differential outputs cancel in each pair, so what it takes off is 2 Cx times what
* the summing nodes still hold at the end of p1, about 2 % of the output swing at typical. That
* leak costs about 0.004 of full scale in the decoded value. Connected in p2 instead, the path
* doubled the integrating phase's time constant.
xcxpp xtp xbpp cap_cmim w=16.3e-6 l=16.3e-6 m=1
xcxpn xtp xbpn cap_cmim w=16.3e-6 l=16.3e-6 m=1
xcxnp xtn xbnp cap_cmim w=16.3e-6 l=16.3e-6 m=1
xcxnn xtn xbnn cap_cmim w=16.3e-6 l=16.3e-6 m=1
xsxtp xtp gp p1 p1b vdd vss tgate_small
xsxtn xtn gn p1 p1b vdd vss tgate_small
xrxtp xtp vcm p2 p2b vdd vss tgate_small
xrxtn xtn vcm p2 p2b vdd vss tgate_small
xsxbpp xbpp outp p1d p1db vdd vss tgate_small
xsxbpn xbpn outn p1d p1db vdd vss tgate_small
xsxbnp xbnp outp p1d p1db vdd vss tgate_small
xsxbnn xbnn outn p1d p1db vdd vss tgate_small
xrxbpp xbpp vcm p2d p2db vdd vss tgate_small
xrxbpn xbpn vcm p2d p2db vdd vss tgate_small
xrxbnp xbnp vcm p2d p2db vdd vss tgate_small
xrxbnn xbnn vcm p2d p2db vdd vss tgate_small
.ends integ1_core
