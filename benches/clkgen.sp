Pulmira clock generator bench with switch loads

.param vdd=1.2
.param period=390.6n
.param start={4*period-100n}

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/netlist/clkgen.spice
.include ../build/netlist/tgate.spice

* supplies, clock and bias
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clk_source clk 100
Vbias bias_source 0 {vdd/2}
Rbias bias_source bias 10

Xgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* switch loads, two more on p1 for the comparator clock
* The switch wells sit on their own supply, so that Vdd carries the generator alone.
Xswitch_p1_1 bias hold_p1_1 p1 p1b vdd_load 0 tgate
Xhold_p1_1 hold_p1_1 bias cap_cmim w=18u l=18u
Xswitch_p1_2 bias hold_p1_2 p1 p1b vdd_load 0 tgate
Xhold_p1_2 hold_p1_2 bias cap_cmim w=18u l=18u
Xswitch_p1_3 bias hold_p1_3 p1 p1b vdd_load 0 tgate
Xhold_p1_3 hold_p1_3 bias cap_cmim w=18u l=18u
Xswitch_p1_4 bias hold_p1_4 p1 p1b vdd_load 0 tgate
Xhold_p1_4 hold_p1_4 bias cap_cmim w=18u l=18u
Xswitch_p1_5 bias hold_p1_5 p1 p1b vdd_load 0 tgate
Xhold_p1_5 hold_p1_5 bias cap_cmim w=18u l=18u
Xswitch_p1_6 bias hold_p1_6 p1 p1b vdd_load 0 tgate
Xhold_p1_6 hold_p1_6 bias cap_cmim w=18u l=18u
Xswitch_p1_7 bias hold_p1_7 p1 p1b vdd_load 0 tgate
Xhold_p1_7 hold_p1_7 bias cap_cmim w=18u l=18u
Xswitch_p1_8 bias hold_p1_8 p1 p1b vdd_load 0 tgate
Xhold_p1_8 hold_p1_8 bias cap_cmim w=18u l=18u
Xswitch_p1_9 bias hold_p1_9 p1 p1b vdd_load 0 tgate
Xhold_p1_9 hold_p1_9 bias cap_cmim w=18u l=18u
Xswitch_p1_10 bias hold_p1_10 p1 p1b vdd_load 0 tgate
Xhold_p1_10 hold_p1_10 bias cap_cmim w=18u l=18u
Xswitch_p1_11 bias hold_p1_11 p1 p1b vdd_load 0 tgate
Xhold_p1_11 hold_p1_11 bias cap_cmim w=18u l=18u
Xswitch_p1_12 bias hold_p1_12 p1 p1b vdd_load 0 tgate
Xhold_p1_12 hold_p1_12 bias cap_cmim w=18u l=18u
Xswitch_p1_13 bias hold_p1_13 p1 p1b vdd_load 0 tgate
Xhold_p1_13 hold_p1_13 bias cap_cmim w=18u l=18u
Xswitch_p1_14 bias hold_p1_14 p1 p1b vdd_load 0 tgate
Xhold_p1_14 hold_p1_14 bias cap_cmim w=18u l=18u

Xswitch_p1d_1 bias hold_p1d_1 p1d p1db vdd_load 0 tgate
Xhold_p1d_1 hold_p1d_1 bias cap_cmim w=18u l=18u
Xswitch_p1d_2 bias hold_p1d_2 p1d p1db vdd_load 0 tgate
Xhold_p1d_2 hold_p1d_2 bias cap_cmim w=18u l=18u
Xswitch_p1d_3 bias hold_p1d_3 p1d p1db vdd_load 0 tgate
Xhold_p1d_3 hold_p1d_3 bias cap_cmim w=18u l=18u
Xswitch_p1d_4 bias hold_p1d_4 p1d p1db vdd_load 0 tgate
Xhold_p1d_4 hold_p1d_4 bias cap_cmim w=18u l=18u
Xswitch_p1d_5 bias hold_p1d_5 p1d p1db vdd_load 0 tgate
Xhold_p1d_5 hold_p1d_5 bias cap_cmim w=18u l=18u
Xswitch_p1d_6 bias hold_p1d_6 p1d p1db vdd_load 0 tgate
Xhold_p1d_6 hold_p1d_6 bias cap_cmim w=18u l=18u
Xswitch_p1d_7 bias hold_p1d_7 p1d p1db vdd_load 0 tgate
Xhold_p1d_7 hold_p1d_7 bias cap_cmim w=18u l=18u
Xswitch_p1d_8 bias hold_p1d_8 p1d p1db vdd_load 0 tgate
Xhold_p1d_8 hold_p1d_8 bias cap_cmim w=18u l=18u
Xswitch_p1d_9 bias hold_p1d_9 p1d p1db vdd_load 0 tgate
Xhold_p1d_9 hold_p1d_9 bias cap_cmim w=18u l=18u
Xswitch_p1d_10 bias hold_p1d_10 p1d p1db vdd_load 0 tgate
Xhold_p1d_10 hold_p1d_10 bias cap_cmim w=18u l=18u
Xswitch_p1d_11 bias hold_p1d_11 p1d p1db vdd_load 0 tgate
Xhold_p1d_11 hold_p1d_11 bias cap_cmim w=18u l=18u
Xswitch_p1d_12 bias hold_p1d_12 p1d p1db vdd_load 0 tgate
Xhold_p1d_12 hold_p1d_12 bias cap_cmim w=18u l=18u

Xswitch_p2_1 bias hold_p2_1 p2 p2b vdd_load 0 tgate
Xhold_p2_1 hold_p2_1 bias cap_cmim w=18u l=18u
Xswitch_p2_2 bias hold_p2_2 p2 p2b vdd_load 0 tgate
Xhold_p2_2 hold_p2_2 bias cap_cmim w=18u l=18u
Xswitch_p2_3 bias hold_p2_3 p2 p2b vdd_load 0 tgate
Xhold_p2_3 hold_p2_3 bias cap_cmim w=18u l=18u
Xswitch_p2_4 bias hold_p2_4 p2 p2b vdd_load 0 tgate
Xhold_p2_4 hold_p2_4 bias cap_cmim w=18u l=18u
Xswitch_p2_5 bias hold_p2_5 p2 p2b vdd_load 0 tgate
Xhold_p2_5 hold_p2_5 bias cap_cmim w=18u l=18u
Xswitch_p2_6 bias hold_p2_6 p2 p2b vdd_load 0 tgate
Xhold_p2_6 hold_p2_6 bias cap_cmim w=18u l=18u
Xswitch_p2_7 bias hold_p2_7 p2 p2b vdd_load 0 tgate
Xhold_p2_7 hold_p2_7 bias cap_cmim w=18u l=18u
Xswitch_p2_8 bias hold_p2_8 p2 p2b vdd_load 0 tgate
Xhold_p2_8 hold_p2_8 bias cap_cmim w=18u l=18u
Xswitch_p2_9 bias hold_p2_9 p2 p2b vdd_load 0 tgate
Xhold_p2_9 hold_p2_9 bias cap_cmim w=18u l=18u
Xswitch_p2_10 bias hold_p2_10 p2 p2b vdd_load 0 tgate
Xhold_p2_10 hold_p2_10 bias cap_cmim w=18u l=18u
Xswitch_p2_11 bias hold_p2_11 p2 p2b vdd_load 0 tgate
Xhold_p2_11 hold_p2_11 bias cap_cmim w=18u l=18u
Xswitch_p2_12 bias hold_p2_12 p2 p2b vdd_load 0 tgate
Xhold_p2_12 hold_p2_12 bias cap_cmim w=18u l=18u

Xswitch_p2d_1 bias hold_p2d_1 p2d p2db vdd_load 0 tgate
Xhold_p2d_1 hold_p2d_1 bias cap_cmim w=18u l=18u
Xswitch_p2d_2 bias hold_p2d_2 p2d p2db vdd_load 0 tgate
Xhold_p2d_2 hold_p2d_2 bias cap_cmim w=18u l=18u
Xswitch_p2d_3 bias hold_p2d_3 p2d p2db vdd_load 0 tgate
Xhold_p2d_3 hold_p2d_3 bias cap_cmim w=18u l=18u
Xswitch_p2d_4 bias hold_p2d_4 p2d p2db vdd_load 0 tgate
Xhold_p2d_4 hold_p2d_4 bias cap_cmim w=18u l=18u
Xswitch_p2d_5 bias hold_p2d_5 p2d p2db vdd_load 0 tgate
Xhold_p2d_5 hold_p2d_5 bias cap_cmim w=18u l=18u
Xswitch_p2d_6 bias hold_p2d_6 p2d p2db vdd_load 0 tgate
Xhold_p2d_6 hold_p2d_6 bias cap_cmim w=18u l=18u
Xswitch_p2d_7 bias hold_p2d_7 p2d p2db vdd_load 0 tgate
Xhold_p2d_7 hold_p2d_7 bias cap_cmim w=18u l=18u
Xswitch_p2d_8 bias hold_p2d_8 p2d p2db vdd_load 0 tgate
Xhold_p2d_8 hold_p2d_8 bias cap_cmim w=18u l=18u
Xswitch_p2d_9 bias hold_p2d_9 p2d p2db vdd_load 0 tgate
Xhold_p2d_9 hold_p2d_9 bias cap_cmim w=18u l=18u
Xswitch_p2d_10 bias hold_p2d_10 p2d p2db vdd_load 0 tgate
Xhold_p2d_10 hold_p2d_10 bias cap_cmim w=18u l=18u
Xswitch_p2d_11 bias hold_p2d_11 p2d p2db vdd_load 0 tgate
Xhold_p2d_11 hold_p2d_11 bias cap_cmim w=18u l=18u
Xswitch_p2d_12 bias hold_p2d_12 p2d p2db vdd_load 0 tgate
Xhold_p2d_12 hold_p2d_12 bias cap_cmim w=18u l=18u

.option method=gear reltol=1e-4
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vdd)
.tran 0.1n {6*period+20n}

* crossings after four periods of start-up
.meas tran gap1_s trig v(p1d) val={vdd/2} td={start} fall=1 targ v(p2) val={vdd/2} td={start} rise=1
.meas tran gap2_s trig v(p2d) val={vdd/2} td={start} fall=1 targ v(p1) val={vdd/2} td={start} rise=1
.meas tran delay1_s trig v(p1) val={vdd/2} td={start} fall=1 targ v(p1d) val={vdd/2} td={start} fall=1
.meas tran delay2_s trig v(p2) val={vdd/2} td={start} fall=1 targ v(p2d) val={vdd/2} td={start} fall=1
.meas tran lag1_s trig v(p1) val={vdd/2} td={start} rise=1 targ v(p1d) val={vdd/2} td={start} rise=1
.meas tran lag2_s trig v(p2) val={vdd/2} td={start} rise=1 targ v(p2d) val={vdd/2} td={start} rise=1
.meas tran high1_s trig v(p1) val={vdd/2} td={start} rise=1 targ v(p1) val={vdd/2} td={start} fall=1
.meas tran high2_s trig v(p2) val={vdd/2} td={start} rise=1 targ v(p2) val={vdd/2} td={start} fall=2
.meas tran p1_on_s trig v(p1) val={vdd/2} td={start} rise=1 targ v(p1b) val={vdd/2} td={start} fall=1
.meas tran p1_off_s trig v(p1) val={vdd/2} td={start} fall=1 targ v(p1b) val={vdd/2} td={start} rise=1
.meas tran p1d_on_s trig v(p1d) val={vdd/2} td={start} rise=1 targ v(p1db) val={vdd/2} td={start} fall=1
.meas tran p1d_off_s trig v(p1d) val={vdd/2} td={start} fall=1 targ v(p1db) val={vdd/2} td={start} rise=1
.meas tran p2_on_s trig v(p2) val={vdd/2} td={start} rise=1 targ v(p2b) val={vdd/2} td={start} fall=1
.meas tran p2_off_s trig v(p2) val={vdd/2} td={start} fall=1 targ v(p2b) val={vdd/2} td={start} rise=1
.meas tran p2d_on_s trig v(p2d) val={vdd/2} td={start} rise=1 targ v(p2db) val={vdd/2} td={start} fall=1
.meas tran p2d_off_s trig v(p2d) val={vdd/2} td={start} fall=1 targ v(p2db) val={vdd/2} td={start} rise=1

* supply current over two whole periods
.meas tran vdd_current avg i(Vdd) from={4*period} to={6*period}

* figures
.meas tran gap1_ns param='gap1_s*1e9'
.meas tran gap2_ns param='gap2_s*1e9'
.meas tran delay1_ns param='delay1_s*1e9'
.meas tran delay2_ns param='delay2_s*1e9'
.meas tran spare1_ns param='(gap1_s-delay1_s)*1e9-1'
.meas tran spare2_ns param='(gap2_s-delay2_s)*1e9-1'
.meas tran lag1_ns param='lag1_s*1e9'
.meas tran lag2_ns param='lag2_s*1e9'
.meas tran high1_ns param='high1_s*1e9'
.meas tran high2_ns param='high2_s*1e9'
.meas tran skew_ns param='max(max(max(abs(p1_on_s),abs(p1_off_s)),max(abs(p1d_on_s),abs(p1d_off_s))),max(max(abs(p2_on_s),abs(p2_off_s)),max(abs(p2d_on_s),abs(p2d_off_s))))*1e9'
.meas tran power_uw param='-vdd_current*vdd*1e6'

.end
