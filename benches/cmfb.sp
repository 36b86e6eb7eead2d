Pulmira cmfb: first integrator's output common mode after a 100 mV step
.include modulator.inc

* Six clocks of input common mode at vcm + kick, sampled in p1 of clocks 24 to 29, the input
* otherwise at vcm. Only about Cc/(Cs1 + Cc) Cs1/CI1 = 0.1 of the kick reaches the output common
* mode each clock, less at slow, so a short kick would have to go beyond the rails. The kick is
* negative, since the sampling switches pass levels near ground better than levels near vdd.
.param kick=-0.4
vip ips 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + kick} {30.2*tper} {vcm + kick} {30.2*tper + 1n} {vcm})
vin ins 0 pwl(0 {vcm} {24.2*tper} {vcm} {24.2*tper + 1n} {vcm + kick} {30.2*tper} {vcm + kick} {30.2*tper + 1n} {vcm})

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd) v(vcms)

* trial kick, the step read 5 ns before clk rises at the end of p2 of clocks 23 and 29
* The trial runs at the default kick of -0.4 V, and its step per volt sets the next kick. Every
* kick stays 50 mV inside the rails, so a path too weak for that gives a short step, which the
* reduction refuses.
tran 5n 12.1u uic
let before = 24.5*390.625n - 5n
let after = 30.5*390.625n - 5n
meas tran p_before find v(xdut.o1p) at=$&before
meas tran n_before find v(xdut.o1n) at=$&before
meas tran p_after find v(xdut.o1p) at=$&after
meas tran n_after find v(xdut.o1n) at=$&after
let per_volt = (p_after + n_after - p_before - n_before)/2/(-0.4)
let kick_v = -0.1/abs(per_volt)
let low = 0.05 - v(vcms)[0]
let high = v(vdd)[0] - 0.05 - v(vcms)[0]
if kick_v < low
  let kick_v = low
end
if kick_v > high
  let kick_v = high
end
print per_volt kick_v

* second trial at that kick, rescaled once more, since the step is not quite linear in the kick
alterparam kick = $&kick_v
reset
tran 5n 12.1u uic
let before = 24.5*390.625n - 5n
let after = 30.5*390.625n - 5n
meas tran p_before2 find v(xdut.o1p) at=$&before
meas tran n_before2 find v(xdut.o1n) at=$&before
meas tran p_after2 find v(xdut.o1p) at=$&after
meas tran n_after2 find v(xdut.o1n) at=$&after
let step2 = (p_after2 + n_after2 - p_before2 - n_before2)/2
let kick_v = tran1.kick_v*0.1/abs(step2)
let low = 0.05 - v(vcms)[0]
let high = v(vdd)[0] - 0.05 - v(vcms)[0]
if kick_v < low
  let kick_v = low
end
if kick_v > high
  let kick_v = high
end
print step2 kick_v
alterparam kick = $&kick_v
reset

* full run
tran 5n 34.8u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata cmfb.dat v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
