Pulmira step: first integrator's settling after the tone's largest and smallest DAC steps of one sign in p2, and its summing node and output after the largest Cs2 kick in p1
.include ../spice/integ1.spice
.include ../spice/integ2.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n

* input in full scale, pattern (1 the larger step's, 0 the smaller's), starting differential output
* The first half clock is a p2 that empties Cs1's zero initial charge onto CI1 and moves the output
* by c1 Vfs = 0.12 V, down for d = 1, so each run starts 0.12 V from the -0.03 V its pattern needs.
.param level=0.5 big=1 start=0.09
* clocks before the hold, p1 held after them (1) or p2 of the last one (0), d in the held p1
.param clocks=24 p1hold=0 dnext=0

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
vip ips 0 {vcm + level*(vrefp - vrefn)/2}
vin ins 0 {vcm - level*(vrefp - vrefn)/2}
rip ips inp 1k
rin ins inn 1k

* bench clock, 1 ns edges through 100 ohm
* After the last pulse the clock stays low and holds p2, unless vhold lifts it at the next rising
* edge and holds p1.
vclk clks clkh pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper} {clocks})
vhold clkh 0 pwl(0 0 {(clocks + 0.5)*tper} 0 {(clocks + 0.5)*tper + 1n} {vdd*p1hold})
rclk clks clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* d through 100 ohm, changing 10 ns into p1
* At +0.5 FS (vdlarge) the pattern 0 1 1 1 keeps the first integrator's output within
* -0.09 V to +0.09 V. From clock 17 it walks up with three 0s, and clock 23's step runs from
* +0.27 V to +0.45 V, which is the tone's largest step (c1 1.5 Vfs = 0.18 V) ending at the tone's
* largest output. The p1 of clock 24 then sees the tone's largest Cs2 kick, 0.45 V against
* -0.6 V. At -0.5 FS (vdsmall) the pattern 1 0 0 0 holds the same band and walks up with 0s,
* so clock 23's step of 0.06 V, the tone's smallest with d = 0, ends at the same +0.45 V.
vdlarge ds dsmall pwl(0 {vdd*big} {1.5*tper + 10n} {vdd*big} {1.5*tper + 11n} 0
+ {2.5*tper + 10n} 0 {2.5*tper + 11n} {vdd*big} {5.5*tper + 10n} {vdd*big} {5.5*tper + 11n} 0
+ {6.5*tper + 10n} 0 {6.5*tper + 11n} {vdd*big} {9.5*tper + 10n} {vdd*big} {9.5*tper + 11n} 0
+ {10.5*tper + 10n} 0 {10.5*tper + 11n} {vdd*big} {13.5*tper + 10n} {vdd*big} {13.5*tper + 11n} 0
+ {14.5*tper + 10n} 0 {14.5*tper + 11n} {vdd*big} {17.5*tper + 10n} {vdd*big} {17.5*tper + 11n} 0
+ {20.5*tper + 10n} 0 {20.5*tper + 11n} {vdd*big} {23.5*tper + 10n} {vdd*big} {23.5*tper + 11n} 0
+ {24.5*tper + 10n} 0 {24.5*tper + 11n} {vdd*big*dnext})
vdsmall dsmall 0 pwl(0 0 {2.5*tper + 10n} 0 {2.5*tper + 11n} {vdd*(1 - big)}
+ {3.5*tper + 10n} {vdd*(1 - big)} {3.5*tper + 11n} 0 {6.5*tper + 10n} 0 {6.5*tper + 11n} {vdd*(1 - big)}
+ {7.5*tper + 10n} {vdd*(1 - big)} {7.5*tper + 11n} 0 {10.5*tper + 10n} 0 {10.5*tper + 11n} {vdd*(1 - big)}
+ {11.5*tper + 10n} {vdd*(1 - big)} {11.5*tper + 11n} 0 {14.5*tper + 10n} 0 {14.5*tper + 11n} {vdd*(1 - big)}
+ {15.5*tper + 10n} {vdd*(1 - big)} {15.5*tper + 11n} 0)
edb dbs 0 vdd ds 1
rd ds d 100
rdb dbs db 100

* first integrator, loaded by the second as in the modulator
xbias vcm bias vdd 0 cmbias
xint1 inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd1 0 integ1
xint2 o1p o1n o2p o2n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd 0 integ2

.ic v(o1p)={vcm + start/2} v(o1n)={vcm - start/2} v(o2p)=0.6 v(o2n)=0.6 v(xint1.xp)=0.6 v(xint1.xn)=0.6
+ v(xint2.xp)=0.6 v(xint2.xn)=0.6 v(xint1.cm)=0.6 v(xint2.cm)=0.6 v(bias)=0.6

* timestep guard, as in the modulator fixture
vguard guard 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1
+ {tper/2+1n} 1 {tper/2+2n} 0 {tper/2+3n} 1 {tper/2+4n} 0 {tper/2+5n} 1 {tper/2+6n} 0 {tper/2+7n} 1 {tper/2+8n} 0 {tper/2+9n} 1 {tper/2+10n} 0 {tper/2+11n} 1 {tper/2+12n} 0 {tper/2+13n} 1 {tper/2+14n} 0 {tper/2+15n} 1 {tper/2+16n} 0 {tper/2+17n} 1 {tper/2+18n} 0 {tper/2+19n} 1 {tper/2+20n} 0 {tper/2+21n} 1
+ {tper} 0 r=0)
rguard guard 0 1k

.control
save v(p1) v(p2) v(p2d) v(o1p) v(o1n) v(xint1.xp) v(xint1.xn) v(xint2.xnet.sp) v(xint2.xnet.sn) i(vint1) v(vdd)

* Each measure starts from a value that fails its check below, since a failed measure keeps it.
* The supply current is read from 1 ns after p2d rises, since the switches' wells take spikes of
* several times the quiescent current at every phase edge.

* larger step, +0.5 FS, p2 of clock 23 held for 1.2 us
tran 5n 10.6u uic
let half = v(vdd)[0]/2
let vod = v(o1p) - v(o1n)
let large_rise = 10.6u
let large_edge = 0
let large_prev = 0
let large_p1 = 0
let large_start = 9
let large_end = 9
let large_final = 9
let large_peak = 0
let large_quiet = 1
meas tran large_rise when v(p2)=$&half rise=last
meas tran large_edge when v(p2d)=$&half rise=last
meas tran large_prev when v(p2)=$&half fall=last
meas tran large_p1 when v(p1)=$&half fall=last
let tstart = large_p1 - 1n
let tpeak = large_edge + 1n
let tend = large_prev + 390.625n - 1n
let thold = large_rise + 1.18u
meas tran large_start find vod at=$&tstart
meas tran large_end find vod at=$&tend
meas tran large_final avg vod from=$&thold to=10.6u
meas tran large_peak max i(vint1) from=$&tpeak to=$&tend
meas tran large_quiet avg i(vint1) from=$&thold to=10.6u
let held_large_ns = 1e9*(10.6u - large_rise)
let step_large_mv = 1000*(large_final - large_start)
let top_large_mv = 1000*large_final
let ok_large = (held_large_ns gt 1190) & (large_edge gt large_rise) & (large_edge lt (large_rise + 20n))
let ok_large = ok_large & ((large_rise - large_prev) gt 150n) & ((large_rise - large_prev) lt 250n)
let ok_large = ok_large & (large_p1 lt large_rise) & (large_p1 gt (large_rise - 20n))
let ok_large = ok_large & (abs(large_start) lt 1) & (abs(large_end) lt 1) & (abs(large_final) lt 1)
let ok_large = ok_large & (large_quiet gt 0) & (step_large_mv gt 150) & (top_large_mv gt 350)
let share_large = 0
if ok_large
  let share_large = (large_final - large_end)/(large_final - large_start)
end
let residual_large_pct = 100*abs(share_large)
let peak_ratio_large = large_peak/large_quiet
if ok_large eq 0
  let residual_large_pct = 100
  let peak_ratio_large = 0
end
print held_large_ns step_large_mv top_large_mv residual_large_pct peak_ratio_large
set large_ok = "$&ok_large"
set large_share = "$&share_large"
set large_ratio = "$&peak_ratio_large"
set large_step = "$&step_large_mv"
set large_top = "$&top_large_mv"
alterparam level = -0.5
alterparam big = 0
alterparam start = -0.15
reset

* smaller step, -0.5 FS, p2 of clock 23 held
tran 5n 10.6u uic
let half = v(vdd)[0]/2
let vod = v(o1p) - v(o1n)
let small_rise = 10.6u
let small_prev = 0
let small_p1 = 0
let small_start = 9
let small_end = 9
let small_final = 9
meas tran small_rise when v(p2)=$&half rise=last
meas tran small_prev when v(p2)=$&half fall=last
meas tran small_p1 when v(p1)=$&half fall=last
let tstart = small_p1 - 1n
let tend = small_prev + 390.625n - 1n
let thold = small_rise + 1.18u
meas tran small_start find vod at=$&tstart
meas tran small_end find vod at=$&tend
meas tran small_final avg vod from=$&thold to=10.6u
let held_small_ns = 1e9*(10.6u - small_rise)
let step_small_mv = 1000*(small_final - small_start)
let top_small_mv = 1000*small_final
let ok_small = (held_small_ns gt 1190) & ((small_rise - small_prev) gt 150n) & ((small_rise - small_prev) lt 250n)
let ok_small = ok_small & (small_p1 lt small_rise) & (small_p1 gt (small_rise - 20n))
let ok_small = ok_small & (abs(small_start) lt 1) & (abs(small_end) lt 1) & (abs(small_final) lt 1)
let ok_small = ok_small & (abs(step_small_mv) gt 1)
let share_small = 0
if ok_small
  let share_small = (small_final - small_end)/(small_final - small_start)
end
let residual_small_pct = 100*abs(share_small)
if ok_small eq 0
  let residual_small_pct = 100
end
print held_small_ns step_small_mv top_small_mv residual_small_pct
set small_ok = "$&ok_small"
set small_share = "$&share_small"
set small_step = "$&step_small_mv"
set small_top = "$&top_small_mv"
alterparam level = 0.5
alterparam big = 1
alterparam start = 0.09
alterparam p1hold = 1
alterparam dnext = 1
reset

* largest Cs2 kick, +0.5 FS, p1 of clock 24 held for 1.2 us
* The kick is read on Cs2's bottom plates, from the end of p2 to the end of p1.
tran 5n 10.8u uic
let half = v(vdd)[0]/2
let vod = v(o1p) - v(o1n)
let vsum = v(xint1.xp) - v(xint1.xn)
let vcs2 = v(xint2.xnet.sp) - v(xint2.xnet.sn)
let kick_rise = 10.8u
let kick_prev = 0
let kick_before = 9
let kick_after = 9
let kick_sum_end = 9
let kick_sum_final = 9
let kick_out_end = 9
let kick_out_final = 9
meas tran kick_rise when v(p1)=$&half rise=last
meas tran kick_prev when v(p1)=$&half fall=last
let tbefore = kick_rise - 1n
let tend = kick_prev + 390.625n - 1n
let thold = kick_rise + 1.18u
meas tran kick_before find vcs2 at=$&tbefore
meas tran kick_after find vcs2 at=$&tend
meas tran kick_sum_end find vsum at=$&tend
meas tran kick_sum_final avg vsum from=$&thold to=10.8u
meas tran kick_out_end find vod at=$&tend
meas tran kick_out_final avg vod from=$&thold to=10.8u
let held_p1_ns = 1e9*(10.8u - kick_rise)
let kick_mv = 1000*(kick_after - kick_before)
let ok_kick = (held_p1_ns gt 1190) & ((kick_rise - kick_prev) gt 150n) & ((kick_rise - kick_prev) lt 250n)
let ok_kick = ok_kick & (abs(kick_before) lt 2) & (abs(kick_after) lt 2)
let ok_kick = ok_kick & (abs(kick_sum_end) lt 1) & (abs(kick_sum_final) lt 1)
let ok_kick = ok_kick & (abs(kick_out_end) lt 1) & (abs(kick_out_final) lt 1) & (kick_mv gt 900)
let p1_residual_uv = 1e6*abs(kick_sum_end - kick_sum_final)
let p1_output_uv = 1e6*abs(kick_out_end - kick_out_final)
if ok_kick eq 0
  let p1_residual_uv = 1e6
  let p1_output_uv = 1e6
end
print held_p1_ns kick_mv p1_residual_uv p1_output_uv

* larger step's residual, and its share that grows with the step
* With a residual of a s + b s|s|, the two shares are a + b|s| at each size, so b|s| at the larger
* step is the difference of the shares times s/(s - s small). Steps of opposite sign, a smaller
* step more than half the larger one, or ends more than 50 mV apart give a failing value.
let residual_pct = 100
let peak_ratio = 0
if $large_ok
  let residual_pct = 100*abs($large_share)
  let peak_ratio = $large_ratio
end
let nonlinear_pct = 100
let same_sign = (($large_step)*($small_step)) gt 0
let apart = abs($large_step) gt (2*abs($small_step))
let same_top = abs(($large_top) - ($small_top)) lt 50
if $large_ok & $small_ok & same_sign & apart & same_top
  let nonlinear_pct = 100*abs(($large_share) - ($small_share))*($large_step)/(($large_step) - ($small_step))
end
print residual_pct nonlinear_pct peak_ratio
.endc
