* First integrator as drawn: amplifier units, CMFB, switches and the Cs1:CI1:Cc array

* The summing nodes leave the cell twice (xp xn at the array, gp gn at the amplifier
* inputs) and cm is a port, so the loop and noise benches can open the loop on the
* extracted netlist. The leaves inside hold devices only.
.subckt integ1_core inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
+ xp xn gp gn cm

* amplifier, three units, and CMFB
* gp drives the inverter whose output is outp, so the stage is non-inverting from xp to outp.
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
xdpp dacp vrefp d db vdd vss tgate
xdpn dacp vrefn db d vdd vss tgate
xdnp dacn vrefn d db vdd vss tgate
xdnn dacn vrefp db d vdd vss tgate

* common-mode path through the top plates
* Cc from each output to r in p1, both plates at vcm in p2. r then sits at vcm plus
* Cc/(Cs1 + Cc) of the output common-mode error, and Cs1 carries that common-mode charge
* into CI1 in p2. No capacitor of this path touches a summing node, so the differential
* integration keeps only Cs1's own finite-gain leak.
xccp1 r ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccp2 r ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccn1 r an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccn2 r an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcap ap outp p1d p1db vdd vss tgate
xcan an outn p1d p1db vdd vss tgate
xrap ap vcm p2d p2db vdd vss tgate
xran an vcm p2d p2db vdd vss tgate
xrr r vcm p2 p2b vdd vss tgate
.ends integ1_core
