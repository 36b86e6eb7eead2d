* Both integrators frozen in p2, each loop broken at its amplifier inputs, for .ac and .noise.
* The summing nodes s1p..s2n and the tail gates c1 and c2 are held through 1 GH inductors at
* levels the deck sets from a transient. The inductors are open above a few hertz and make no noise.

* static phases and decision, p2 high
vsp1 sp1 0 0
vsp1b sp1b 0 {vdd}
vsp2 sp2 0 {vdd}
vsp2b sp2b 0 0
vsd sd 0 {vdd}
vsdb sdb 0 0
vsin sin 0 dc {vcm} ac 0

* first integrator, amplifier input g1p is the inverter that drives o1p
xs1 sin sin so1p so1n sd sdb sp1 sp1b sp1 sp1b sp2 sp2b sp2 sp2b vrefp vrefn vcm sbias vdd 0 s1p s1n g1p g1n c1
+ integ1_core
vinj1p g1p s1p dc 0 ac 0
vinj1n g1n s1n dc 0 ac 0
iinj1p 0 g1p dc 0 ac 0
iinj1n 0 g1n dc 0 ac 0

* second integrator, loading the first as in p2
xs2net so1p so1n so2p so2n s2p s2n sd sdb sp1 sp1b sp1 sp1b sp2 sp2b sp2 sp2b vrefp vrefn vcm vdd 0 integ2_network
vinj2p g2p s2p dc 0 ac 0
vinj2n g2n s2n dc 0 ac 0
iinj2p 0 g2p dc 0 ac 0
iinj2n 0 g2n dc 0 ac 0
xs2amp1 g2n g2p so2p so2n c2 vdd 0 amp
xs2cmfb so2p so2n c2 vcm sbias sp1 sp1b sp2 sp2b vdd 0 cmfb
xs2wcm c2 0 cparasitic C=10f
xsquant so2p so2n sp1 sq sqb vdd 0 quant
xsld sq 0 cap_cmim w=3e-6 l=3e-6 m=1
xsldb sqb 0 cap_cmim w=3e-6 l=3e-6 m=1
xsbias vcm sbias vdd 0 cmbias

* holds
.param hold1p=0.6 hold1n=0.6 hold2p=0.6 hold2n=0.6 holdc1=0.6 holdc2=0.6
.param track=0 holdo1=0.6 holdo2=0.6
vh1p t1p 0 {hold1p}
vh1n t1n 0 {hold1n}
vh2p t2p 0 {hold2p}
vh2n t2n 0 {hold2n}

* differential sweeps: vsw1 and vsw2 move each held pair apart by their own value, about the
* pair's common mode, so that a dc sweep of one source stands for a symmetric sweep of two
vsw1 sw1 0 0
vsw2 sw2 0 0
esw1p h1p t1p sw1 0 0.5
esw1n h1n t1n sw1 0 -0.5
esw2p h2p t2p sw2 0 0.5
esw2n h2n t2n sw2 0 -0.5
* With track = 1 each tail-gate hold follows its stage's output common mode from the held point, as
* the SC CMFB keeps cm less the output common mode at bias - vcm over the many clocks of a tone, so
* that a DC sweep sees the amplifier with its common mode held, not its tail gate.
bhc1 hc1 0 v = {holdc1} + {track}*((v(so1p) + v(so1n))/2 - {holdo1})
bhc2 hc2 0 v = {holdc2} + {track}*((v(so2p) + v(so2n))/2 - {holdo2})
lh1p h1p s1p 1g
lh1n h1n s1n 1g
lh2p h2p s2p 1g
lh2n h2n s2n 1g
lhc1 hc1 c1 1g
lhc2 hc2 c2 1g
