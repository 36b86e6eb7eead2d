Pulmira convert: the whole modulator on a DC input from a transient start
.include modulator.inc

.param din=0.3

* din of full scale, 0.6 V peak differential
vip ips 0 {vcm + 0.3*din}
vin ins 0 {vcm - 0.3*din}

* amplifier nodes start at vcm, as after a reset
.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6
