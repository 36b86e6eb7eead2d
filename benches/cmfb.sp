Pulmira cmfb: first integrator's output common mode after a 100 mV kick
.include modulator.inc

* One clock of input common mode at vcm + kick, sampled in p1 of clock 24. The input is otherwise at vcm.
* The CMFB sense capacitors carry the step onto the tail gates, so the summing nodes do not hold
* their common mode and only about 0.77 of the Cs1/CI1 charge reaches the outputs. A 0.65 V kick
* therefore gives about 100 mV (step_mv) at the typical corner.
.param kick=0.65
vip ips 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + kick} {25.2*tper} {vcm + kick} {25.2*tper + 1n} {vcm})
vin ins 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + kick} {25.2*tper} {vcm + kick} {25.2*tper + 1n} {vcm})

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 5n 34.8u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata cmfb.dat v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
