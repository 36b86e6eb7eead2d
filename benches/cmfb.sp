Pulmira cmfb: first integrator's output common mode after a 100 mV step
.include modulator.inc

* Six clocks of input common mode at vcm + kick, sampled in p1 of clocks 64 to 69, the input
* otherwise at vcm. The kick waits out the 64 clocks that the startup row allows, so that the
* start-up common mode has settled before it. Only about a sixth of the kick reaches the output
* common mode each clock, so a short kick would have to go beyond the rails. The kick is
* negative, since the sampling switches pass levels near ground better than levels near vdd.
.param kick=-0.4
vip ips 0 pwl(0 {vcm} {64.2*tper} {vcm} {64.2*tper + 1n} {vcm + kick} {70.2*tper} {vcm + kick} {70.2*tper + 1n} {vcm})
vin ins 0 pwl(0 {vcm} {64.2*tper} {vcm} {64.2*tper + 1n} {vcm + kick} {70.2*tper} {vcm + kick} {70.2*tper + 1n} {vcm})

* finer timestep guard over the latch's regeneration
* The fixture's guard let this deck stop with "timestep too small" 7.5 ns after a rising clock
* edge at fast, so a breakpoint every 0.5 ns from 2 ns to 16 ns after each rising edge is added.
vguard_fine guard_fine 0 pwl(0 0 {tper/2+2n} 0 {tper/2+2.5n} 1 {tper/2+3n} 0 {tper/2+3.5n} 1 {tper/2+4n} 0 {tper/2+4.5n} 1 {tper/2+5n} 0 {tper/2+5.5n} 1 {tper/2+6n} 0 {tper/2+6.5n} 1 {tper/2+7n} 0 {tper/2+7.5n} 1 {tper/2+8n} 0 {tper/2+8.5n} 1 {tper/2+9n} 0 {tper/2+9.5n} 1 {tper/2+10n} 0 {tper/2+10.5n} 1 {tper/2+11n} 0 {tper/2+11.5n} 1 {tper/2+12n} 0 {tper/2+12.5n} 1 {tper/2+13n} 0 {tper/2+13.5n} 1 {tper/2+14n} 0 {tper/2+14.5n} 1 {tper/2+15n} 0 {tper/2+15.5n} 1 {tper/2+16n} 0
+ {tper} 0 r=0)
rguard_fine guard_fine 0 1k

.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6

.control
save v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vdd) v(vcms)

* trial kick, the step read 5 ns before clk rises at the end of p2 of clocks 63 and 69
* The trial runs at the default kick of -0.4 V, and its step per volt sets the full run's kick,
* which stays 50 mV inside the rails. A path too weak for that gives a short step, which the
* reduction refuses.
tran 5n 27.9u uic
let before = 64.5*390.625n - 5n
let after = 70.5*390.625n - 5n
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
alterparam kick = $&kick_v
reset

* full run
tran 5n 41.4u uic
set wr_singlescale
set wr_vecnames
* steps after the timestep guard's breakpoints can be shorter than 0.1 ps
set numdgt=15
wrdata cmfb.dat v(xdut.p1) v(xdut.p2) v(d) v(db) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
