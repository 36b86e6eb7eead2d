Pulmira convert: the whole modulator on a DC input from a transient start
.include ../spice/pulmira.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6 din=0.3
.param tper=390.625n

* supply, references and vcm
vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
rrp vrps vrefp 10
vrn vrns 0 {vrefn}
rrn vrns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10

* din of full scale, 0.6 V peak differential, through 1 k a side
vip ips 0 {vcm + 0.3*din}
vin ins 0 {vcm - 0.3*din}
rip ips inp 1k
rin ins inn 1k

* bench clock, 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
rclk clks clk 100

xdut inp inn clk vrefp vrefn vcm d db vdd 0 pulmira

* microcontroller input pins on d and db
xld d 0 cap_cmim w=3e-6 l=3e-6 m=1
xldb db 0 cap_cmim w=3e-6 l=3e-6 m=1

* amplifier nodes start at vcm, as after a reset
.ic v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.o2p)=0.6 v(xdut.o2n)=0.6
+ v(xdut.xint1.xp)=0.6 v(xdut.xint1.xn)=0.6 v(xdut.xint2.xp)=0.6 v(xdut.xint2.xn)=0.6
+ v(xdut.xint1.cm)=0.6 v(xdut.xint2.cm)=0.6 v(xdut.bias)=0.6
