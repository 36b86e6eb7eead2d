* Second integrator: amp, CMFB, Cs2 = 1 pF, CI2 = 2.5 pF, common-mode path and DAC

.subckt integ2 inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
xnet inp inn outp outn xp xn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm vdd vss integ2_network

* amplifier, one unit, and CMFB
xamp1 xn xp outp outn cm vdd vss amp
xcmfb outp outn cm vcm bias p1 p1b p2 p2b vdd vss cmfb

* tail-gate wire, estimate
xwcm cm vss cparasitic C=10f
.ends integ2

* Capacitors, switches and DAC around the amplifier, apart so that the loop and noise
* benches can break the loop at the amplifier inputs
.subckt integ2_network inp inn outp outn xp xn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm vdd vss

* Cs2 and CI2, top plates on the summing side
xcsp tp sp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcsn tn sn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcip xp outp cap_cmim w=40.8e-6 l=40.8e-6 m=1
xcin xn outn cap_cmim w=40.8e-6 l=40.8e-6 m=1

* sampling the first integrator, bottom plates on the delayed phase, top plates meeting at r
xsip sp inp p1d p1db vdd vss tgate
xsin sn inn p1d p1db vdd vss tgate
xtrp tp r p1 p1b vdd vss tgate
xtrn tn r p1 p1b vdd vss tgate

* integrating
xsdp sp dacp p2d p2db vdd vss tgate
xsdn sn dacn p2d p2db vdd vss tgate
xtxp tp xp p2 p2b vdd vss tgate
xtxn tn xn p2 p2b vdd vss tgate

* DAC levels
xdpp dacp vrefp d db vdd vss tgate
xdpn dacp vrefn db d vdd vss tgate
xdnp dacn vrefn d db vdd vss tgate
xdnn dacn vrefp db d vdd vss tgate

* common-mode path through the top plates, as in the first integrator
* Cc = Cs2 moves half of the output common-mode error onto r, so it shrinks by
* Cs2/(2 CI2) = 0.2 every clock.
xccp r ap cap_cmim w=25.8e-6 l=25.8e-6 m=1
xccn r an cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcap ap outp p1d p1db vdd vss tgate
xcan an outn p1d p1db vdd vss tgate
xrap ap vcm p2d p2db vdd vss tgate
xran an vcm p2d p2db vdd vss tgate
xrr r vcm p2 p2b vdd vss tgate

* wire loads, estimate, with the amplifier's own inputs and outputs
xwsp sp vss cparasitic C=20f
xwsn sn vss cparasitic C=20f
xwtp tp vss cparasitic C=20f
xwtn tn vss cparasitic C=20f
xwxp xp vss cparasitic C=40f
xwxn xn vss cparasitic C=40f
xwop outp vss cparasitic C=60f
xwon outn vss cparasitic C=60f
.ends integ2_network
