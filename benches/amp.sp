Pulmira amp: each amplifier's gain in its running integrator, over five DC inputs
.include modulator.inc
.options reltol=1e-4

* din steps through -0.3, -0.15, 0, 0.15 and 0.3 of full scale, 12 clocks each, changing in p2
* The first level lasts 24 clocks, because the output common modes take about 12 clocks to come
* down from the start, and the gain moves with them.
vip ips 0 pwl(0 {vcm - 0.09} {24.2*tper} {vcm - 0.09} {24.2*tper + 1n} {vcm - 0.045} {36.2*tper} {vcm - 0.045}
+ {36.2*tper + 1n} {vcm} {48.2*tper} {vcm} {48.2*tper + 1n} {vcm + 0.045} {60.2*tper} {vcm + 0.045}
+ {60.2*tper + 1n} {vcm + 0.09})
vin ins 0 pwl(0 {vcm + 0.09} {24.2*tper} {vcm + 0.09} {24.2*tper + 1n} {vcm + 0.045} {36.2*tper} {vcm + 0.045}
+ {36.2*tper + 1n} {vcm} {48.2*tper} {vcm} {48.2*tper + 1n} {vcm - 0.045} {60.2*tper} {vcm - 0.045}
+ {60.2*tper + 1n} {vcm - 0.09})

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn)
tran 5n 28.4u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata amp.dat v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn)
.endc
