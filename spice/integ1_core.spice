* First integrator as drawn: amplifier units, CMFB, switches, the Cs1:CI1:Cc array and Cx

* The summing nodes leave the cell twice (xp xn at the array, gp gn at the amplifier
* inputs) and cm is a port, so the loop and noise benches can open the loop on the
* extracted netlist. The leaves inside hold devices only.
.subckt integ1_core inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
+ xp xn gp gn cm

* amplifier, three units, and CMFB
* Two units left 4 % of the step at the end of p2 at slow, so the first integrator takes three
* units at nine tenths of the width.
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
* Each summing node has two 0.3 pF Cx whose top plates sit on outp and outn in p1 and on the
* summing node in p2, with the bottom plates on vcm. Each pair hands the summing node 2 Cx times
* the output common-mode error, which adds 2 Cx/CI1 = 0.06 of decay a clock, and the outputs'
* differential charge cancels in the pair. No plate meets a summing node in p1, where the summing
* nodes are still recovering from Cs2's and Cc's kicks. 0.4 pF slowed p2 past the step rows.
xcxpp cxpp vcm cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcxpn cxpn vcm cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcxnp cxnp vcm cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcxnn cxnn vcm cap_cmim w=14.1e-6 l=14.1e-6 m=1
xsxpp cxpp outp p1d p1db vdd vss tgate_small
xsxpn cxpn outn p1d p1db vdd vss tgate_small
xsxnp cxnp outp p1d p1db vdd vss tgate_small
xsxnn cxnn outn p1d p1db vdd vss tgate_small
xtxpp cxpp gp p2 p2b vdd vss tgate_small
xtxpn cxpn gp p2 p2b vdd vss tgate_small
xtxnp cxnp gn p2 p2b vdd vss tgate_small
xtxnn cxnn gn p2 p2b vdd vss tgate_small
.ends integ1_core
