Pulmira startup: every amplifier node from one rail, din = +0.3
.include modulator.inc

.param rail=0
vip ips 0 {vcm + 0.09}
vin ins 0 {vcm - 0.09}

* The first integrator's tail nodes are unnamed inside its extracted core, so they start from
* the transient's own solution, a few nanoseconds from the rail that their gates and drains hold.
.ic v(xdut.o1p)={rail*vdd} v(xdut.o1n)={rail*vdd} v(xdut.o2p)={rail*vdd} v(xdut.o2n)={rail*vdd}
+ v(xdut.xint1.xp)={rail*vdd} v(xdut.xint1.xn)={rail*vdd} v(xdut.xint2.xp)={rail*vdd} v(xdut.xint2.xn)={rail*vdd}
+ v(xdut.xint1.cm)={rail*vdd} v(xdut.xint2.cm)={rail*vdd} v(xdut.bias)={rail*vdd}
+ v(xdut.xint2.xamp1.top)={rail*vdd} v(xdut.xbias.top)={rail*vdd}

.control
save v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 5n 50.5u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata startup.dat v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
