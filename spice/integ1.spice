* First integrator: amp, CMFB, Cs1 = 2 pF, CI1 = 10 pF, common-mode charge path and DAC

.subckt integ1 inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
xnet inp inn outp outn xp xn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm vdd vss integ1_network

* amplifier, three units, and CMFB
* The p-side summing node xp drives the inverter whose output is outp, so the stage is non-inverting.
* Three units settle the 2 pF steps within p2 and give 6.5 um2 of input gate for offset.
xamp1 xn xp outp outn cm vdd vss amp
xamp2 xn xp outp outn cm vdd vss amp
xamp3 xn xp outp outn cm vdd vss amp
xcmfb outp outn cm vcm bias p1 p1b p2 p2b vdd vss cmfb
.ends integ1

* Capacitors, switches and DAC around the amplifier, apart so that the loop and noise
* benches can break the loop at the amplifier inputs
.subckt integ1_network inp inn outp outn xp xn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm vdd vss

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

* sampling: bottom plates on the delayed phases
xsip sp inp p1d p1db vdd vss tgate2
xsin sn inn p1d p1db vdd vss tgate2
xtvp tp vcm p1 p1b vdd vss tgate2
xtvn tn vcm p1 p1b vdd vss tgate2

* integrating
xsdp sp dacp p2d p2db vdd vss tgate2
xsdn sn dacn p2d p2db vdd vss tgate2
xtxp tp xp p2 p2b vdd vss tgate2
xtxn tn xn p2 p2b vdd vss tgate2

* DAC levels, d = 1 puts vrefp on the p side
xdpp dacp vrefp d db vdd vss tgate
xdpn dacp vrefn db d vdd vss tgate
xdnp dacn vrefn d db vdd vss tgate
xdnn dacn vrefp db d vdd vss tgate

* common-mode charge path
* Each side gets 1 pF to each output in p1 and both plates at vcm in p2. The differential
* charge cancels, and the common-mode error shrinks by CI1/(CI1 + 2 pF) every clock.
xcmpp bp ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcmpn bp an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcmnp bn ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcmnn bn an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcbp bp xp p1 p1b vdd vss tgate
xcbn bn xn p1 p1b vdd vss tgate
xcap ap outp p1d p1db vdd vss tgate
xcan an outn p1d p1db vdd vss tgate
xrbp bp vcm p2 p2b vdd vss tgate
xrbn bn vcm p2 p2b vdd vss tgate
xrap ap vcm p2d p2db vdd vss tgate
xran an vcm p2d p2db vdd vss tgate

* wire loads, estimate
xwsp sp vss cparasitic C=30f
xwsn sn vss cparasitic C=30f
xwtp tp vss cparasitic C=30f
xwtn tn vss cparasitic C=30f
xwxp xp vss cparasitic C=40f
xwxn xn vss cparasitic C=40f
xwop outp vss cparasitic C=60f
xwon outn vss cparasitic C=60f
.ends integ1_network
