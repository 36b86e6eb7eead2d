* Pulmira test fixture: supplies, references, bench clock and the modulator with its loads
.include ../spice/pulmira.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n

* clocks = 0 runs the clock to the end, otherwise clk stays low (p2) after that many pulses
.param clocks=0

* supply, references and vcm through 10 ohm
vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
rrp vrps vrefp 10
vrn vrns 0 {vrefn}
rrn vrns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10

* input through 1 k a side, from the deck's sources on ips and ins
rip ips inp 1k
rin ins inn 1k

* bench clock, 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper} {clocks})
rclk clks clk 100

xdut inp inn clk vrefp vrefn vcm d db vdd 0 pulmira

* microcontroller input pins on d and db
xld d 0 cap_cmim w=3e-6 l=3e-6 m=1
xldb db 0 cap_cmim w=3e-6 l=3e-6 m=1

* timestep guard
* The kit's PSP model has no Newton limiting in ngspice. A time step that spans the latch's
* regeneration, which starts a few nanoseconds after clk rises, can send the iterate to kilovolts
* and then to NaN, and ngspice retries every smaller step from that NaN until it reports
* "timestep too small". Each corner of this source is a breakpoint, so the step restarts small
* every nanosecond from 3 ns to 15 ns after each rising clock edge. The source drives only its
* own resistor.
vguard guard 0 pwl(0 0 {tper/2+3n} 0 {tper/2+4n} 1 {tper/2+5n} 0 {tper/2+6n} 1 {tper/2+7n} 0 {tper/2+8n} 1
+ {tper/2+9n} 0 {tper/2+10n} 1 {tper/2+11n} 0 {tper/2+12n} 1 {tper/2+13n} 0 {tper/2+14n} 1 {tper/2+15n} 0
+ {tper} 0 r=0)
rguard guard 0 1k
