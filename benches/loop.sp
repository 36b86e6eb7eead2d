Pulmira loop: loop gain of each integrator in p2 by double injection at the amplifier inputs
.include modulator.inc
.include static_p2.inc

vip ips 0 {vcm}
vin ins 0 {vcm}

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p2) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn)
+ v(xdut.xint1.cm) v(xdut.xint2.cm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd)
tran 5n 16u uic

* levels at the end of the 40th p2
let half = v(vdd)[0]/2
meas tran tp2 when v(xdut.p2)=$&half fall=40
let tat = tp2 - 1e-9
meas tran x1p find v(xdut.xint1.xp) at=$&tat
meas tran x1n find v(xdut.xint1.xn) at=$&tat
meas tran x2p find v(xdut.xint2.xp) at=$&tat
meas tran x2n find v(xdut.xint2.xn) at=$&tat
meas tran cm1 find v(xdut.xint1.cm) at=$&tat
meas tran cm2 find v(xdut.xint2.cm) at=$&tat
meas tran o1p find v(xdut.o1p) at=$&tat
meas tran o1n find v(xdut.o1n) at=$&tat
meas tran o2p find v(xdut.o2p) at=$&tat
meas tran o2n find v(xdut.o2n) at=$&tat
alterparam hold1p = $&x1p
alterparam hold1n = $&x1n
alterparam hold2p = $&x2p
alterparam hold2n = $&x2n
alterparam holdc1 = $&cm1
alterparam holdc2 = $&cm2
reset

* operating point against the transient
op
let e1p = abs(v(so1p) - tran1.o1p)
let e1n = abs(v(so1n) - tran1.o1n)
let op_err1 = 500*(e1p + e1n + abs(e1p - e1n))
let e2p = abs(v(so2p) - tran1.o2p)
let e2n = abs(v(so2n) - tran1.o2n)
let op_err2 = 500*(e2p + e2n + abs(e2p - e2n))
print op_err1 op_err2

* voltage injection
alter vinj1p ac = 0.5
alter vinj1n ac = -0.5
alter vinj2p ac = 0.5
alter vinj2n ac = -0.5
ac dec 20 1k 10g
let tv1 = -(v(s1p) - v(s1n))/(v(g1p) - v(g1n))
let tv2 = -(v(s2p) - v(s2n))/(v(g2p) - v(g2n))

* current injection
alter vinj1p ac = 0
alter vinj1n ac = 0
alter vinj2p ac = 0
alter vinj2n ac = 0
alter iinj1p ac = 0.5
alter iinj1n ac = -0.5
alter iinj2p ac = 0.5
alter iinj2n ac = -0.5
ac dec 20 1k 10g
let ix1 = i(vinj1p) - i(vinj1n)
let ix2 = i(vinj2p) - i(vinj2n)
let ti1 = ix1/(1 - ix1)
let ti2 = ix2/(1 - ix2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac fc1 when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
meas ac ph1 find t1ph at=fc1
meas ac ph2 find t2ph at=fc2
meas ac dc1_db find t1db at=1e3
meas ac dc2_db find t2db at=1e3
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
if op1.op_err1 > 10
  let pm1_deg = 0
end
if op1.op_err2 > 10
  let pm2_deg = 0
end
print pm1_deg pm2_deg
.endc
