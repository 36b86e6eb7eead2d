Pulmira integ1 loop: loop gain of the drawn first integrator in p2 by double injection at the amplifier inputs
.include ../build/netlist/tgate.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/cmbias.spice
.include ../spice/integ2.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n

* The clock stops after 16 pulses, so the last p2 lasts about 1 us and the core settles.
.param clocks=16

* supply, references and vcm through 10 ohm, decoupled as in the modulator
vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
rrp vrps vrefp 10
vrn vrns 0 {vrefn}
rrn vrns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10
xdcp vrefp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcn vrefn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xdcm vcm 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* running copy
* Inputs at vcm through 1 k a side, the bench clock through 100 ohm with 1 ns edges. The decision
* toggles at every p1 and stops low with the clock, so the outputs stay within the swing.
vip ips 0 {vcm}
rip ips inp 1k
rin ips inn 1k
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper} {clocks})
rclk clks clk 100
vd ds 0 pulse(0 {vdd} {tper/2} 1n 1n {tper - 1n} {2*tper} {clocks/2})
vdb dbs 0 pulse({vdd} 0 {tper/2} 1n 1n {tper - 1n} {2*tper} {clocks/2})
rd ds d 100
rdb dbs db 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xbias vcm bias vdd 0 cmbias
xrun inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd 0 x1p x1n x1p x1n c1
+ integ1_core

* second integrator's sampling side on the outputs
* Its summing nodes and outputs sit at vcm, where its own amplifier holds them.
xload o1p o1n vcm vcm vcm vcm d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm vdd 0 integ2_network

* timestep guard, as in the modulator fixture
vguard guard 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1
+ {tper/2+1n} 1 {tper/2+2n} 0 {tper/2+3n} 1 {tper/2+4n} 0 {tper/2+5n} 1 {tper/2+6n} 0 {tper/2+7n} 1 {tper/2+8n} 0 {tper/2+9n} 1 {tper/2+10n} 0 {tper/2+11n} 1 {tper/2+12n} 0 {tper/2+13n} 1 {tper/2+14n} 0 {tper/2+15n} 1 {tper/2+16n} 0 {tper/2+17n} 1 {tper/2+18n} 0 {tper/2+19n} 1 {tper/2+20n} 0 {tper/2+21n} 1
+ {tper} 0 r=0)
rguard guard 0 1k

* frozen copy in p2 with the decision low, loop broken at the amplifier inputs
* The summing nodes s1p s1n and the tail gate c1s are held through 1 GH inductors at the levels
* that the running copy reaches at the end of its last p2.
vsp1 sp1 0 0
vsp1b sp1b 0 {vdd}
vsp2 sp2 0 {vdd}
vsp2b sp2b 0 0
vsd sd 0 0
vsdb sdb 0 {vdd}
vsin sin 0 dc {vcm} ac 0
xsbias vcm sbias vdd 0 cmbias
xs1 sin sin so1p so1n sd sdb sp1 sp1b sp1 sp1b sp2 sp2b sp2 sp2b vrefp vrefn vcm sbias vdd 0 s1p s1n g1p g1n c1s
+ integ1_core
xsload so1p so1n vcm vcm vcm vcm sd sdb sp1 sp1b sp1 sp1b sp2 sp2b sp2 sp2b vrefp vrefn vcm vdd 0 integ2_network
vinj1p g1p s1p dc 0 ac 0
vinj1n g1n s1n dc 0 ac 0
iinj1p 0 g1p dc 0 ac 0
iinj1n 0 g1n dc 0 ac 0

.param hold1p=0.6 hold1n=0.6 holdc1=0.6
vh1p h1p 0 {hold1p}
vh1n h1n 0 {hold1n}
vhc1 hc1 0 {holdc1}
lh1p h1p s1p 1g
lh1n h1n s1n 1g
lhc1 hc1 c1s 1g

.ic v(o1p)=0.6 v(o1n)=0.6 v(x1p)=0.6 v(x1n)=0.6 v(c1)=0.6 v(bias)=0.6

.control
save v(p2) v(x1p) v(x1n) v(c1) v(o1p) v(o1n) v(vdd)
tran 5n 7.28u uic

* levels at the end of the long p2
let half = v(vdd)[0]/2
let tat = 7.22e-6
meas tran tp2 when v(p2)=$&half rise=last
meas tran p2at find v(p2) at=$&tat
meas tran x1p find v(x1p) at=$&tat
meas tran x1n find v(x1n) at=$&tat
meas tran cm1 find v(c1) at=$&tat
meas tran o1p find v(o1p) at=$&tat
meas tran o1n find v(o1n) at=$&tat
let held_ns = 1e9*(tat - tp2)
print held_ns
alterparam hold1p = $&x1p
alterparam hold1n = $&x1n
alterparam holdc1 = $&cm1
reset

* operating point against the transient, each output at the same instant
* The running copy beside the frozen one has no DC state of its own, and its floating nodes
* would pull the solver off. 100 Gohm from every node to ground gives them a level and moves
* the frozen outputs by well under a millivolt.
option rshunt=1e11
op
let e1p = abs(v(so1p) - tran1.o1p)
let e1n = abs(v(so1n) - tran1.o1n)
let op_err1 = 1000*max(e1p, e1n)
print op_err1

* voltage injection
alter vinj1p ac = 0.5
alter vinj1n ac = -0.5
ac dec 20 1k 10g
let tv1 = -(v(s1p) - v(s1n))/(v(g1p) - v(g1n))

* current injection
alter vinj1p ac = 0
alter vinj1n ac = 0
alter iinj1p ac = 0.5
alter iinj1n ac = -0.5
ac dec 20 1k 10g
let ix1 = i(vinj1p) - i(vinj1n)
let ti1 = ix1/(1 - ix1)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph at=fc1
meas ac dc1_db find t1db at=1e3
meas ac ph1_low find t1ph at=1e3
let pm1_deg = 180 + ph1

* A run whose clock did not stop, whose held output lies outside the working swing, whose
* frozen copy sits elsewhere, or whose loop gain does not start near 0 degrees fails.
let swing1 = tran1.o1p - tran1.o1n
if tran1.held_ns < 500 or tran1.p2at < tran1.half or abs(swing1) > 0.44
  let pm1_deg = 0
end
if op1.op_err1 > 10 or abs(ph1_low) > 45
  let pm1_deg = 0
end
print pm1_deg
.endc
