Pulmira loop: loop gain of each integrator in p2 by double injection at the amplifier inputs
.include modulator.inc
.include static_p2.inc

* The clock stops after 40 pulses, so the last p2 lasts about 1 us and both integrators settle.
* At the end of a normal p2 the second summing node is still a few millivolts from its final value,
* which the frozen copy would turn into tens of millivolts at the output.
.param clocks=40

vip ips 0 {vcm}
vin ins 0 {vcm}

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p2) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.xint2.xp) v(xdut.xint2.xn)
+ v(xdut.xint1.cm) v(xdut.xint2.cm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd)
tran 5n 16.65u uic

* levels at the end of the long p2
let half = v(vdd)[0]/2
let tat = 16.6e-6
meas tran tp2 when v(xdut.p2)=$&half rise=last
meas tran p2at find v(xdut.p2) at=$&tat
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
let held_ns = 1e9*(tat - tp2)
print held_ns
alterparam hold1p = $&x1p
alterparam hold1n = $&x1n
alterparam hold2p = $&x2p
alterparam hold2n = $&x2n
alterparam holdc1 = $&cm1
alterparam holdc2 = $&cm2
reset

* operating point against the transient, each output at the same instant
* The running modulator beside the frozen copy has no DC state of its own: its SR latch sits
* metastable, so its DAC nodes float, and the solver falls back to a transient operating point
* that leaves the frozen copy off by 100 mV. 100 Gohm from every node to ground gives those nodes
* a level and moves the frozen outputs by well under a millivolt.
option rshunt=1e11
op
let e1p = abs(v(so1p) - tran1.o1p)
let e1n = abs(v(so1n) - tran1.o1n)
let op_err1 = 1000*max(e1p, e1n)
let e2p = abs(v(so2p) - tran1.o2p)
let e2n = abs(v(so2n) - tran1.o2n)
let op_err2 = 1000*max(e2p, e2n)
print op_err1 op_err2

* operating point of one unit of the second amplifier
* The drawn first integrator's devices are renumbered by its extraction, so the second
* amplifier, which stays schematic, is read. Its inverter from g2n to so2n and its tail are
* printed. The PSP model gives PMOS voltages as magnitudes.
let op2_unit_ua = 1e6*@n.xs2amp1.xmtp.nsg13_lv_pmos[ids]
let op2_nin_vgs_mv = 1e3*@n.xs2amp1.xmn1.nsg13_lv_nmos[vgs]
let op2_nin_vth_mv = 1e3*@n.xs2amp1.xmn1.nsg13_lv_nmos[vth]
let op2_nin_vov_mv = 1e3*@n.xs2amp1.xmn1.nsg13_lv_nmos[vgt]
let op2_nin_vdsat_mv = 1e3*@n.xs2amp1.xmn1.nsg13_lv_nmos[vdss]
let op2_nin_vds_mv = 1e3*@n.xs2amp1.xmn1.nsg13_lv_nmos[vds]
let op2_nin_gmid = @n.xs2amp1.xmn1.nsg13_lv_nmos[gm]/@n.xs2amp1.xmn1.nsg13_lv_nmos[ids]
let op2_pin_vgs_mv = 1e3*@n.xs2amp1.xmp1.nsg13_lv_pmos[vgs]
let op2_pin_vth_mv = 1e3*@n.xs2amp1.xmp1.nsg13_lv_pmos[vth]
let op2_pin_vov_mv = 1e3*@n.xs2amp1.xmp1.nsg13_lv_pmos[vgt]
let op2_pin_vdsat_mv = 1e3*@n.xs2amp1.xmp1.nsg13_lv_pmos[vdss]
let op2_pin_vds_mv = 1e3*@n.xs2amp1.xmp1.nsg13_lv_pmos[vds]
let op2_pin_gmid = @n.xs2amp1.xmp1.nsg13_lv_pmos[gm]/@n.xs2amp1.xmp1.nsg13_lv_pmos[ids]
let op2_ptail_vgs_mv = 1e3*@n.xs2amp1.xmtp.nsg13_lv_pmos[vgs]
let op2_ptail_vth_mv = 1e3*@n.xs2amp1.xmtp.nsg13_lv_pmos[vth]
let op2_ptail_vov_mv = 1e3*@n.xs2amp1.xmtp.nsg13_lv_pmos[vgt]
let op2_ptail_vdsat_mv = 1e3*@n.xs2amp1.xmtp.nsg13_lv_pmos[vdss]
let op2_ptail_vds_mv = 1e3*@n.xs2amp1.xmtp.nsg13_lv_pmos[vds]
let op2_ptail_gmid = @n.xs2amp1.xmtp.nsg13_lv_pmos[gm]/@n.xs2amp1.xmtp.nsg13_lv_pmos[ids]
print op2_unit_ua
print op2_nin_vgs_mv op2_nin_vth_mv op2_nin_vov_mv op2_nin_vdsat_mv op2_nin_vds_mv op2_nin_gmid
print op2_pin_vgs_mv op2_pin_vth_mv op2_pin_vov_mv op2_pin_vdsat_mv op2_pin_vds_mv op2_pin_gmid
print op2_ptail_vgs_mv op2_ptail_vth_mv op2_ptail_vov_mv op2_ptail_vdsat_mv op2_ptail_vds_mv op2_ptail_gmid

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
meas ac ph1_low find t1ph at=1e3
meas ac ph2_low find t2ph at=1e3
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2

* A run whose clock did not stop, whose held outputs lie outside the working swing, or whose frozen
* copy sits elsewhere fails. So does a loop gain that does not start near 0 degrees, since
* 180 + phase then means nothing.
let swing1 = tran1.o1p - tran1.o1n
let swing2 = tran1.o2p - tran1.o2n
if tran1.held_ns < 500 or tran1.p2at < tran1.half or abs(swing1) > 0.44 or abs(swing2) > 0.35
  let pm1_deg = 0
  let pm2_deg = 0
end
if op1.op_err1 > 10 or abs(ph1_low) > 45
  let pm1_deg = 0
end
if op1.op_err2 > 10 or abs(ph2_low) > 45
  let pm2_deg = 0
end
print pm1_deg pm2_deg
.endc
