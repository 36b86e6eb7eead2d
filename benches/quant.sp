quantizer decision delay, errors and power

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/preamp.spice
.include ../build/netlist/latch.spice
.include ../build/netlist/srlatch.spice
.include ../build/netlist/tgate.spice
.include ../spice/quant.spice

.param vdd=1.2 vcm=0.6
.param tper=390.625n tfirst=100n thigh=190n
* differential input at each strobe
.param in0=-350m in1=1m in2=-1m in3=350m in4=-350m in5=-1m in6=1m in7=-350m in8=1m in9=350m in10=-1m
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* clock through 100 ohm
vclk clksrc 0 PULSE(0 {vdd} {tfirst} 1n 1n {thigh} {tper})
rclk clksrc clk 100

* second integrator output, 1 kohm and 0.5 pF per side
* Each input steps 200 ns after the strobe before it, while clk is low.
vinp srcp 0 PWL(0 {vcm+in0/2}
+ {tfirst+0*tper+200n} {vcm+in0/2} {tfirst+0*tper+202n} {vcm+in1/2}
+ {tfirst+1*tper+200n} {vcm+in1/2} {tfirst+1*tper+202n} {vcm+in2/2}
+ {tfirst+2*tper+200n} {vcm+in2/2} {tfirst+2*tper+202n} {vcm+in3/2}
+ {tfirst+3*tper+200n} {vcm+in3/2} {tfirst+3*tper+202n} {vcm+in4/2}
+ {tfirst+4*tper+200n} {vcm+in4/2} {tfirst+4*tper+202n} {vcm+in5/2}
+ {tfirst+5*tper+200n} {vcm+in5/2} {tfirst+5*tper+202n} {vcm+in6/2}
+ {tfirst+6*tper+200n} {vcm+in6/2} {tfirst+6*tper+202n} {vcm+in7/2}
+ {tfirst+7*tper+200n} {vcm+in7/2} {tfirst+7*tper+202n} {vcm+in8/2}
+ {tfirst+8*tper+200n} {vcm+in8/2} {tfirst+8*tper+202n} {vcm+in9/2}
+ {tfirst+9*tper+200n} {vcm+in9/2} {tfirst+9*tper+202n} {vcm+in10/2}
+ )
vinn srcn 0 PWL(0 {vcm-in0/2}
+ {tfirst+0*tper+200n} {vcm-in0/2} {tfirst+0*tper+202n} {vcm-in1/2}
+ {tfirst+1*tper+200n} {vcm-in1/2} {tfirst+1*tper+202n} {vcm-in2/2}
+ {tfirst+2*tper+200n} {vcm-in2/2} {tfirst+2*tper+202n} {vcm-in3/2}
+ {tfirst+3*tper+200n} {vcm-in3/2} {tfirst+3*tper+202n} {vcm-in4/2}
+ {tfirst+4*tper+200n} {vcm-in4/2} {tfirst+4*tper+202n} {vcm-in5/2}
+ {tfirst+5*tper+200n} {vcm-in5/2} {tfirst+5*tper+202n} {vcm-in6/2}
+ {tfirst+6*tper+200n} {vcm-in6/2} {tfirst+6*tper+202n} {vcm-in7/2}
+ {tfirst+7*tper+200n} {vcm-in7/2} {tfirst+7*tper+202n} {vcm-in8/2}
+ {tfirst+8*tper+200n} {vcm-in8/2} {tfirst+8*tper+202n} {vcm-in9/2}
+ {tfirst+9*tper+200n} {vcm-in9/2} {tfirst+9*tper+202n} {vcm-in10/2}
+ )
rinp srcp inp 1k
rinn srcn inn 1k
xcinp inp 0 cap_cmim w=18.2u l=18.2u m=1
xcinn inn 0 cap_cmim w=18.2u l=18.2u m=1

xdut inp inn clk d db vdd 0 quant

* DAC switches, eight on each output
* Switches are paired onto one plate cap as in the DAC, so every plate keeps a DC path and the operating point converges.
xswp0 mid plate0 d db vdd 0 tgate
xswn0 mid plate0 db d vdd 0 tgate
xcplate0 plate0 mid cap_cmim w=4u l=4u m=1
xswp1 mid plate1 d db vdd 0 tgate
xswn1 mid plate1 db d vdd 0 tgate
xcplate1 plate1 mid cap_cmim w=4u l=4u m=1
xswp2 mid plate2 d db vdd 0 tgate
xswn2 mid plate2 db d vdd 0 tgate
xcplate2 plate2 mid cap_cmim w=4u l=4u m=1
xswp3 mid plate3 d db vdd 0 tgate
xswn3 mid plate3 db d vdd 0 tgate
xcplate3 plate3 mid cap_cmim w=4u l=4u m=1
xswp4 mid plate4 d db vdd 0 tgate
xswn4 mid plate4 db d vdd 0 tgate
xcplate4 plate4 mid cap_cmim w=4u l=4u m=1
xswp5 mid plate5 d db vdd 0 tgate
xswn5 mid plate5 db d vdd 0 tgate
xcplate5 plate5 mid cap_cmim w=4u l=4u m=1
xswp6 mid plate6 d db vdd 0 tgate
xswn6 mid plate6 db d vdd 0 tgate
xcplate6 plate6 mid cap_cmim w=4u l=4u m=1
xswp7 mid plate7 d db vdd 0 tgate
xswn7 mid plate7 db d vdd 0 tgate
xcplate7 plate7 mid cap_cmim w=4u l=4u m=1

.tran 0.1n {tfirst+11*tper}

* clock edges at the cell
.meas tran clk0 when v(clk)='vdd/2' rise=1
.meas tran clk1 when v(clk)='vdd/2' rise=2
.meas tran clk2 when v(clk)='vdd/2' rise=3
.meas tran clk3 when v(clk)='vdd/2' rise=4
.meas tran clk4 when v(clk)='vdd/2' rise=5
.meas tran clk5 when v(clk)='vdd/2' rise=6
.meas tran clk6 when v(clk)='vdd/2' rise=7
.meas tran clk7 when v(clk)='vdd/2' rise=8
.meas tran clk8 when v(clk)='vdd/2' rise=9
.meas tran clk9 when v(clk)='vdd/2' rise=10
.meas tran clk10 when v(clk)='vdd/2' rise=11

* decision delay where the sign changes
.meas tran cross1d when v(d)='vdd/2' td='tfirst+1*tper' cross=1
.meas tran cross1db when v(db)='vdd/2' td='tfirst+1*tper' cross=1
.meas tran delay1 param='max(cross1d, cross1db) - clk1'
.meas tran cross2d when v(d)='vdd/2' td='tfirst+2*tper' cross=1
.meas tran cross2db when v(db)='vdd/2' td='tfirst+2*tper' cross=1
.meas tran delay2 param='max(cross2d, cross2db) - clk2'
.meas tran cross3d when v(d)='vdd/2' td='tfirst+3*tper' cross=1
.meas tran cross3db when v(db)='vdd/2' td='tfirst+3*tper' cross=1
.meas tran delay3 param='max(cross3d, cross3db) - clk3'
.meas tran cross4d when v(d)='vdd/2' td='tfirst+4*tper' cross=1
.meas tran cross4db when v(db)='vdd/2' td='tfirst+4*tper' cross=1
.meas tran delay4 param='max(cross4d, cross4db) - clk4'
.meas tran cross6d when v(d)='vdd/2' td='tfirst+6*tper' cross=1
.meas tran cross6db when v(db)='vdd/2' td='tfirst+6*tper' cross=1
.meas tran delay6 param='max(cross6d, cross6db) - clk6'
.meas tran cross7d when v(d)='vdd/2' td='tfirst+7*tper' cross=1
.meas tran cross7db when v(db)='vdd/2' td='tfirst+7*tper' cross=1
.meas tran delay7 param='max(cross7d, cross7db) - clk7'
.meas tran cross8d when v(d)='vdd/2' td='tfirst+8*tper' cross=1
.meas tran cross8db when v(db)='vdd/2' td='tfirst+8*tper' cross=1
.meas tran delay8 param='max(cross8d, cross8db) - clk8'
.meas tran cross10d when v(d)='vdd/2' td='tfirst+10*tper' cross=1
.meas tran cross10db when v(db)='vdd/2' td='tfirst+10*tper' cross=1
.meas tran delay10 param='max(cross10d, cross10db) - clk10'
.meas tran delay_ns param='1e9*max(max(max(max(max(max(max(delay1, delay2), delay3), delay4), delay6), delay7), delay8), delay10)'

* late sample and hold window of each strobe
* A strobe is wrong if d sampled late disagrees with the input, or if d or db
* crosses vdd/2 between 20 ns after the strobe and the next strobe.
.meas tran late0 find v(d) at='tfirst+0*tper+380n'
.meas tran dmin0 min v(d) from='tfirst+0*tper+20n' to='tfirst+0*tper+388n'
.meas tran dmax0 max v(d) from='tfirst+0*tper+20n' to='tfirst+0*tper+388n'
.meas tran dbmin0 min v(db) from='tfirst+0*tper+20n' to='tfirst+0*tper+388n'
.meas tran dbmax0 max v(db) from='tfirst+0*tper+20n' to='tfirst+0*tper+388n'
.meas tran wrong0 param='in0 > 0 ? (late0 < vdd/2) + (dmin0 < vdd/2) + (dbmax0 > vdd/2) > 0 : (late0 > vdd/2) + (dmax0 > vdd/2) + (dbmin0 < vdd/2) > 0'
.meas tran late1 find v(d) at='tfirst+1*tper+380n'
.meas tran dmin1 min v(d) from='tfirst+1*tper+20n' to='tfirst+1*tper+388n'
.meas tran dmax1 max v(d) from='tfirst+1*tper+20n' to='tfirst+1*tper+388n'
.meas tran dbmin1 min v(db) from='tfirst+1*tper+20n' to='tfirst+1*tper+388n'
.meas tran dbmax1 max v(db) from='tfirst+1*tper+20n' to='tfirst+1*tper+388n'
.meas tran wrong1 param='in1 > 0 ? (late1 < vdd/2) + (dmin1 < vdd/2) + (dbmax1 > vdd/2) > 0 : (late1 > vdd/2) + (dmax1 > vdd/2) + (dbmin1 < vdd/2) > 0'
.meas tran late2 find v(d) at='tfirst+2*tper+380n'
.meas tran dmin2 min v(d) from='tfirst+2*tper+20n' to='tfirst+2*tper+388n'
.meas tran dmax2 max v(d) from='tfirst+2*tper+20n' to='tfirst+2*tper+388n'
.meas tran dbmin2 min v(db) from='tfirst+2*tper+20n' to='tfirst+2*tper+388n'
.meas tran dbmax2 max v(db) from='tfirst+2*tper+20n' to='tfirst+2*tper+388n'
.meas tran wrong2 param='in2 > 0 ? (late2 < vdd/2) + (dmin2 < vdd/2) + (dbmax2 > vdd/2) > 0 : (late2 > vdd/2) + (dmax2 > vdd/2) + (dbmin2 < vdd/2) > 0'
.meas tran late3 find v(d) at='tfirst+3*tper+380n'
.meas tran dmin3 min v(d) from='tfirst+3*tper+20n' to='tfirst+3*tper+388n'
.meas tran dmax3 max v(d) from='tfirst+3*tper+20n' to='tfirst+3*tper+388n'
.meas tran dbmin3 min v(db) from='tfirst+3*tper+20n' to='tfirst+3*tper+388n'
.meas tran dbmax3 max v(db) from='tfirst+3*tper+20n' to='tfirst+3*tper+388n'
.meas tran wrong3 param='in3 > 0 ? (late3 < vdd/2) + (dmin3 < vdd/2) + (dbmax3 > vdd/2) > 0 : (late3 > vdd/2) + (dmax3 > vdd/2) + (dbmin3 < vdd/2) > 0'
.meas tran late4 find v(d) at='tfirst+4*tper+380n'
.meas tran dmin4 min v(d) from='tfirst+4*tper+20n' to='tfirst+4*tper+388n'
.meas tran dmax4 max v(d) from='tfirst+4*tper+20n' to='tfirst+4*tper+388n'
.meas tran dbmin4 min v(db) from='tfirst+4*tper+20n' to='tfirst+4*tper+388n'
.meas tran dbmax4 max v(db) from='tfirst+4*tper+20n' to='tfirst+4*tper+388n'
.meas tran wrong4 param='in4 > 0 ? (late4 < vdd/2) + (dmin4 < vdd/2) + (dbmax4 > vdd/2) > 0 : (late4 > vdd/2) + (dmax4 > vdd/2) + (dbmin4 < vdd/2) > 0'
.meas tran late5 find v(d) at='tfirst+5*tper+380n'
.meas tran dmin5 min v(d) from='tfirst+5*tper+20n' to='tfirst+5*tper+388n'
.meas tran dmax5 max v(d) from='tfirst+5*tper+20n' to='tfirst+5*tper+388n'
.meas tran dbmin5 min v(db) from='tfirst+5*tper+20n' to='tfirst+5*tper+388n'
.meas tran dbmax5 max v(db) from='tfirst+5*tper+20n' to='tfirst+5*tper+388n'
.meas tran wrong5 param='in5 > 0 ? (late5 < vdd/2) + (dmin5 < vdd/2) + (dbmax5 > vdd/2) > 0 : (late5 > vdd/2) + (dmax5 > vdd/2) + (dbmin5 < vdd/2) > 0'
.meas tran late6 find v(d) at='tfirst+6*tper+380n'
.meas tran dmin6 min v(d) from='tfirst+6*tper+20n' to='tfirst+6*tper+388n'
.meas tran dmax6 max v(d) from='tfirst+6*tper+20n' to='tfirst+6*tper+388n'
.meas tran dbmin6 min v(db) from='tfirst+6*tper+20n' to='tfirst+6*tper+388n'
.meas tran dbmax6 max v(db) from='tfirst+6*tper+20n' to='tfirst+6*tper+388n'
.meas tran wrong6 param='in6 > 0 ? (late6 < vdd/2) + (dmin6 < vdd/2) + (dbmax6 > vdd/2) > 0 : (late6 > vdd/2) + (dmax6 > vdd/2) + (dbmin6 < vdd/2) > 0'
.meas tran late7 find v(d) at='tfirst+7*tper+380n'
.meas tran dmin7 min v(d) from='tfirst+7*tper+20n' to='tfirst+7*tper+388n'
.meas tran dmax7 max v(d) from='tfirst+7*tper+20n' to='tfirst+7*tper+388n'
.meas tran dbmin7 min v(db) from='tfirst+7*tper+20n' to='tfirst+7*tper+388n'
.meas tran dbmax7 max v(db) from='tfirst+7*tper+20n' to='tfirst+7*tper+388n'
.meas tran wrong7 param='in7 > 0 ? (late7 < vdd/2) + (dmin7 < vdd/2) + (dbmax7 > vdd/2) > 0 : (late7 > vdd/2) + (dmax7 > vdd/2) + (dbmin7 < vdd/2) > 0'
.meas tran late8 find v(d) at='tfirst+8*tper+380n'
.meas tran dmin8 min v(d) from='tfirst+8*tper+20n' to='tfirst+8*tper+388n'
.meas tran dmax8 max v(d) from='tfirst+8*tper+20n' to='tfirst+8*tper+388n'
.meas tran dbmin8 min v(db) from='tfirst+8*tper+20n' to='tfirst+8*tper+388n'
.meas tran dbmax8 max v(db) from='tfirst+8*tper+20n' to='tfirst+8*tper+388n'
.meas tran wrong8 param='in8 > 0 ? (late8 < vdd/2) + (dmin8 < vdd/2) + (dbmax8 > vdd/2) > 0 : (late8 > vdd/2) + (dmax8 > vdd/2) + (dbmin8 < vdd/2) > 0'
.meas tran late9 find v(d) at='tfirst+9*tper+380n'
.meas tran dmin9 min v(d) from='tfirst+9*tper+20n' to='tfirst+9*tper+388n'
.meas tran dmax9 max v(d) from='tfirst+9*tper+20n' to='tfirst+9*tper+388n'
.meas tran dbmin9 min v(db) from='tfirst+9*tper+20n' to='tfirst+9*tper+388n'
.meas tran dbmax9 max v(db) from='tfirst+9*tper+20n' to='tfirst+9*tper+388n'
.meas tran wrong9 param='in9 > 0 ? (late9 < vdd/2) + (dmin9 < vdd/2) + (dbmax9 > vdd/2) > 0 : (late9 > vdd/2) + (dmax9 > vdd/2) + (dbmin9 < vdd/2) > 0'
.meas tran late10 find v(d) at='tfirst+10*tper+380n'
.meas tran dmin10 min v(d) from='tfirst+10*tper+20n' to='tfirst+10*tper+388n'
.meas tran dmax10 max v(d) from='tfirst+10*tper+20n' to='tfirst+10*tper+388n'
.meas tran dbmin10 min v(db) from='tfirst+10*tper+20n' to='tfirst+10*tper+388n'
.meas tran dbmax10 max v(db) from='tfirst+10*tper+20n' to='tfirst+10*tper+388n'
.meas tran wrong10 param='in10 > 0 ? (late10 < vdd/2) + (dmin10 < vdd/2) + (dbmax10 > vdd/2) > 0 : (late10 > vdd/2) + (dmax10 > vdd/2) + (dbmin10 < vdd/2) > 0'
.meas tran errors param='wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7 + wrong8 + wrong9 + wrong10'

* supply power over ten whole periods
.meas tran ivdd avg i(vdd) from='tfirst+tper-5n' to='tfirst+11*tper-5n'
.meas tran power_uw param='-1e6*ivdd*vdd'

.end
