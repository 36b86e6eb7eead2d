Pulmira step: first integrator's settling, its share that grows with the step, and peak supply current after a DAC step, both directions
.include ../spice/integ1.spice
.include ../spice/integ2.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n

* input level in full scale, and the clock count after which p2 is held
.param level=0.3
.param clocks=24

* supplies, references and vcm through 10 ohm
* The first integrator is supplied through vint1, which reads its current alone.
vdd vdd 0 {vdd}
vint1 vdd vdd1 0
vrp vrps 0 {vrefp}
rrp vrps vrefp 10
vrn vrns 0 {vrefn}
rrn vrns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10

* input through 1 k a side
vip ips 0 {vcm + level*(vrefp - vrefn)/4}
vin ins 0 {vcm - level*(vrefp - vrefn)/4}
rip ips inp 1k
rin ins inn 1k

* bench clock, 1 ns edges through 100 ohm, low (p2) after the last pulse
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper} {clocks})
rclk clks clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* d through 100 ohm, changing 10 ns into p1, 0 1 1 0 1 repeated up to clock 23 and dhold after it
* Clock 23 has d = 0 after d = 1, so clocks = 24 holds that step. With clocks = 25 and dhold = 1,
* clock 24 has d = 1 after d = 0 and is held. d stays put through the held p2 in both.
.param dhold=0
vd ds 0 pwl(0 0 {1.5*tper + 10n} 0 {1.5*tper + 11n} {vdd} {3.5*tper + 10n} {vdd} {3.5*tper + 11n} 0
+ {4.5*tper + 10n} 0 {4.5*tper + 11n} {vdd} {5.5*tper + 10n} {vdd} {5.5*tper + 11n} 0
+ {6.5*tper + 10n} 0 {6.5*tper + 11n} {vdd} {8.5*tper + 10n} {vdd} {8.5*tper + 11n} 0
+ {9.5*tper + 10n} 0 {9.5*tper + 11n} {vdd} {10.5*tper + 10n} {vdd} {10.5*tper + 11n} 0
+ {11.5*tper + 10n} 0 {11.5*tper + 11n} {vdd} {13.5*tper + 10n} {vdd} {13.5*tper + 11n} 0
+ {14.5*tper + 10n} 0 {14.5*tper + 11n} {vdd} {15.5*tper + 10n} {vdd} {15.5*tper + 11n} 0
+ {16.5*tper + 10n} 0 {16.5*tper + 11n} {vdd} {18.5*tper + 10n} {vdd} {18.5*tper + 11n} 0
+ {19.5*tper + 10n} 0 {19.5*tper + 11n} {vdd} {20.5*tper + 10n} {vdd} {20.5*tper + 11n} 0
+ {21.5*tper + 10n} 0 {21.5*tper + 11n} {vdd} {23.5*tper + 10n} {vdd} {23.5*tper + 11n} 0
+ {24.5*tper + 10n} 0 {24.5*tper + 11n} {vdd*dhold})
vdb dbs 0 pwl(0 {vdd} {1.5*tper + 10n} {vdd} {1.5*tper + 11n} 0 {3.5*tper + 10n} 0 {3.5*tper + 11n} {vdd}
+ {4.5*tper + 10n} {vdd} {4.5*tper + 11n} 0 {5.5*tper + 10n} 0 {5.5*tper + 11n} {vdd}
+ {6.5*tper + 10n} {vdd} {6.5*tper + 11n} 0 {8.5*tper + 10n} 0 {8.5*tper + 11n} {vdd}
+ {9.5*tper + 10n} {vdd} {9.5*tper + 11n} 0 {10.5*tper + 10n} 0 {10.5*tper + 11n} {vdd}
+ {11.5*tper + 10n} {vdd} {11.5*tper + 11n} 0 {13.5*tper + 10n} 0 {13.5*tper + 11n} {vdd}
+ {14.5*tper + 10n} {vdd} {14.5*tper + 11n} 0 {15.5*tper + 10n} 0 {15.5*tper + 11n} {vdd}
+ {16.5*tper + 10n} {vdd} {16.5*tper + 11n} 0 {18.5*tper + 10n} 0 {18.5*tper + 11n} {vdd}
+ {19.5*tper + 10n} {vdd} {19.5*tper + 11n} 0 {20.5*tper + 10n} 0 {20.5*tper + 11n} {vdd}
+ {21.5*tper + 10n} {vdd} {21.5*tper + 11n} 0 {23.5*tper + 10n} 0 {23.5*tper + 11n} {vdd}
+ {24.5*tper + 10n} {vdd} {24.5*tper + 11n} {vdd*(1 - dhold)})
rd ds d 100
rdb dbs db 100

* first integrator, loaded by the second as in the modulator
xbias vcm bias vdd 0 cmbias
xint1 inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd1 0 integ1
xint2 o1p o1n o2p o2n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd 0 integ2

* The pattern walks the first integrator's output down by about 25 mV every five clocks,
* so it starts 0.1 V high to stay inside its working swing up to the steps.
.ic v(o1p)=0.65 v(o1n)=0.55 v(o2p)=0.6 v(o2n)=0.6 v(xint1.xp)=0.6 v(xint1.xn)=0.6
+ v(xint2.xp)=0.6 v(xint2.xn)=0.6 v(xint1.cm)=0.6 v(xint2.cm)=0.6 v(bias)=0.6

* timestep guard, as in the modulator fixture
vguard guard 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1
+ {tper/2+1n} 1 {tper/2+2n} 0 {tper/2+3n} 1 {tper/2+4n} 0 {tper/2+5n} 1 {tper/2+6n} 0 {tper/2+7n} 1 {tper/2+8n} 0 {tper/2+9n} 1 {tper/2+10n} 0 {tper/2+11n} 1 {tper/2+12n} 0 {tper/2+13n} 1 {tper/2+14n} 0 {tper/2+15n} 1 {tper/2+16n} 0 {tper/2+17n} 1 {tper/2+18n} 0 {tper/2+19n} 1 {tper/2+20n} 0 {tper/2+21n} 1
+ {tper} 0 r=0)
rguard guard 0 1k

.control
save v(p1) v(p2) v(p2d) v(o1p) v(o1n) i(vint1) v(vdd)

* d = 0 after d = 1, p2 of clock 23 held for 1.2 us
* The supply current is read from 1 ns after p2d rises, since the switches' wells take spikes of
* several times the quiescent current at every phase edge.
tran 5n 10.6u uic
let half = v(vdd)[0]/2
let vod = v(o1p) - v(o1n)
meas tran down_rise when v(p2)=$&half rise=last
meas tran down_edge when v(p2d)=$&half rise=last
meas tran down_prev when v(p2)=$&half fall=last
meas tran down_p1 when v(p1)=$&half fall=last
let tstart = down_p1 - 1n
let tpeak = down_edge + 1n
let tend = down_prev + 390.625n - 1n
let thold = down_rise + 1.18u
meas tran down_start find vod at=$&tstart
meas tran down_end find vod at=$&tend
meas tran down_final avg vod from=$&thold to=10.6u
meas tran down_peak max i(vint1) from=$&tpeak to=$&tend
meas tran down_quiet avg i(vint1) from=$&thold to=10.6u
let held_down_ns = 1e9*(10.6u - down_rise)
let step_down_mv = 1000*(down_final - down_start)
let residual_down_pct = 100*abs(down_end - down_final)/abs(down_final - down_start)
let peak_ratio_down = down_peak/down_quiet
if held_down_ns < 1000
  let residual_down_pct = 100
  let peak_ratio_down = 0
end
print held_down_ns step_down_mv residual_down_pct peak_ratio_down
set down_residual = "$&residual_down_pct"
set down_ratio = "$&peak_ratio_down"
set down_step = "$&step_down_mv"
alterparam clocks = 25
alterparam dhold = 1
reset

* d = 1 after d = 0, p2 of clock 24 held
tran 5n 11u uic
let half = v(vdd)[0]/2
let vod = v(o1p) - v(o1n)
meas tran up_rise when v(p2)=$&half rise=last
meas tran up_edge when v(p2d)=$&half rise=last
meas tran up_prev when v(p2)=$&half fall=last
meas tran up_p1 when v(p1)=$&half fall=last
let tstart = up_p1 - 1n
let tpeak = up_edge + 1n
let tend = up_prev + 390.625n - 1n
let thold = up_rise + 1.18u
meas tran up_start find vod at=$&tstart
meas tran up_end find vod at=$&tend
meas tran up_final avg vod from=$&thold to=11u
meas tran up_peak max i(vint1) from=$&tpeak to=$&tend
meas tran up_quiet avg i(vint1) from=$&thold to=11u
let held_up_ns = 1e9*(11u - up_rise)
let step_up_mv = 1000*(up_final - up_start)
let residual_up_pct = 100*abs(up_end - up_final)/abs(up_final - up_start)
let peak_ratio_up = up_peak/up_quiet
if held_up_ns < 1000
  let residual_up_pct = 100
  let peak_ratio_up = 0
end
print held_up_ns step_up_mv residual_up_pct peak_ratio_up

* worse direction
let residual_pct = $down_residual
let peak_ratio = $down_ratio
if residual_up_pct > residual_pct
  let residual_pct = residual_up_pct
end
if peak_ratio_up < peak_ratio
  let peak_ratio = peak_ratio_up
end
print residual_pct peak_ratio

* share of the residual that grows with the step
* With a residual of a s + b s|s|, the two steps of this deck (about 1.3 and 0.7 of full scale at
* the input) give b|s| at the larger step, the step-times-magnitude term that a slewing first
* integrator adds and that makes the loop's third harmonic. Steps closer than a tenth apart give
* a failing value.
let big = abs($down_step)
let small = abs(step_up_mv)
let nonlinear_pct = 100
if big > 1.1*small
  let nonlinear_pct = abs($down_residual - residual_up_pct)*big/(big - small)
end
print nonlinear_pct
.endc
