Pulmira cmfb: first integrator's output common mode after a 100 mV kick
.include modulator.inc

* One clock of +0.5 V input common mode, sampled in p1 of clock 24, leaves Cs1/CI1 x 0.5 V = 100 mV
* of common-mode charge on CI1. The input is otherwise at vcm.
vip ips 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + 0.5} {25.2*tper} {vcm + 0.5} {25.2*tper + 1n} {vcm})
vin ins 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + 0.5} {25.2*tper} {vcm + 0.5} {25.2*tper + 1n} {vcm})

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p1) v(xdut.p2) v(xdut.o1p) v(xdut.o1n)
tran 5n 34.8u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata cmfb.dat v(xdut.p1) v(xdut.p2) v(xdut.o1p) v(xdut.o1n)
.endc
