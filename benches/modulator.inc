* Pulmira test fixture: supplies, references, bench clock and the modulator with its loads
.include ../spice/pulmira.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n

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
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
rclk clks clk 100

xdut inp inn clk vrefp vrefn vcm d db vdd 0 pulmira

* microcontroller input pins on d and db
xld d 0 cap_cmim w=3e-6 l=3e-6 m=1
xldb db 0 cap_cmim w=3e-6 l=3e-6 m=1
