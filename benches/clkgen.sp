Pulmira clock generator bench with switch loads

.param vdd=1.2
.param period=390.6n
.param start={4.5*period-100n}

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/netlist/clkgen.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/tgate_wide.spice
.include ../build/netlist/tgate_small.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/latch.spice

* supplies, clock and bias
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 100
Vbias bias_source 0 {vdd/2}
Rbias bias_source bias 10

Xgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* defined start
* The clock is held low for the first half period, which is p2 in the modulator, and the
* generator's nodes are given that state. Without it the operating point of the
* generator's cross-coupled gates fails at slow and ngspice falls back to a transient one.
.ic v(clk)=0 v(xgen.clkb)={vdd} v(xgen.stack1)={vdd} v(xgen.nor1)=0 v(xgen.fall1)={vdd}
+ v(p1)=0 v(p1b)={vdd} v(xgen.lag1)={vdd} v(xgen.square1)=0 v(p1db)={vdd} v(xgen.delay1)={vdd} v(p1d)=0
+ v(xgen.late1)=0 v(xgen.stack2)={vdd} v(xgen.nor2)={vdd} v(xgen.fall2)=0
+ v(p2)={vdd} v(p2b)=0 v(xgen.lag2)=0 v(xgen.square2)={vdd} v(p2db)=0 v(xgen.delay2)=0 v(p2d)={vdd}
+ v(xgen.late2)={vdd}

* switch loads, as the modulator puts them on each phase
* A tgate puts 4 um of NMOS gate on its phase and 8 um of PMOS gate on the complement,
* tgate_wide twice that, tgate_small an eighth, and each CMFB switch 0.3 um and 0.6 um. Per phase:
*   p1   integ1 top plates 2 wide, integ2 top plates 2, both CMFBs, the latch's clock
*   p1d  integ1 inputs 2 wide, Cc 2 and Cx 4 small, integ2 inputs 2 and Cc 2
*   p2   integ1 top plates 2 wide, r 1 and Cx 4 small, integ2 top plates 2 and r 1, both CMFBs
*   p2d  integ1 DAC 2 wide and Cc reset 2, integ2 DAC 2 and Cc reset 2
* In tgate equivalents: p1 6.6 and the latch (2 um NMOS and 2 um PMOS on p1 alone), p1d 10.5,
* p2 9.1 and p2d 10. The switch wells sit on their own supply, so that Vdd carries the
* generator alone.

* p1
Xswitch_p1_1 bias hold_p1_1 p1 p1b vdd_load 0 tgate_wide
Xhold_p1_1 hold_p1_1 bias cap_cmim w=18u l=18u
Xswitch_p1_2 bias hold_p1_2 p1 p1b vdd_load 0 tgate_wide
Xhold_p1_2 hold_p1_2 bias cap_cmim w=18u l=18u
Xswitch_p1_3 bias hold_p1_3 p1 p1b vdd_load 0 tgate
Xhold_p1_3 hold_p1_3 bias cap_cmim w=18u l=18u
Xswitch_p1_4 bias hold_p1_4 p1 p1b vdd_load 0 tgate
Xhold_p1_4 hold_p1_4 bias cap_cmim w=18u l=18u

* p1d
Xswitch_p1d_1 bias hold_p1d_1 p1d p1db vdd_load 0 tgate_wide
Xhold_p1d_1 hold_p1d_1 bias cap_cmim w=18u l=18u
Xswitch_p1d_2 bias hold_p1d_2 p1d p1db vdd_load 0 tgate_wide
Xhold_p1d_2 hold_p1d_2 bias cap_cmim w=18u l=18u
Xswitch_p1d_3 bias hold_p1d_3 p1d p1db vdd_load 0 tgate
Xhold_p1d_3 hold_p1d_3 bias cap_cmim w=18u l=18u
Xswitch_p1d_4 bias hold_p1d_4 p1d p1db vdd_load 0 tgate
Xhold_p1d_4 hold_p1d_4 bias cap_cmim w=18u l=18u
Xswitch_p1d_5 bias hold_p1d_5 p1d p1db vdd_load 0 tgate
Xhold_p1d_5 hold_p1d_5 bias cap_cmim w=18u l=18u
Xswitch_p1d_6 bias hold_p1d_6 p1d p1db vdd_load 0 tgate
Xhold_p1d_6 hold_p1d_6 bias cap_cmim w=18u l=18u
Xswitch_p1d_small_1 bias hold_p1d_small_1 p1d p1db vdd_load 0 tgate_small
Xhold_p1d_small_1 hold_p1d_small_1 bias cap_cmim w=14u l=14u
Xswitch_p1d_small_2 bias hold_p1d_small_2 p1d p1db vdd_load 0 tgate_small
Xhold_p1d_small_2 hold_p1d_small_2 bias cap_cmim w=14u l=14u
Xswitch_p1d_small_3 bias hold_p1d_small_3 p1d p1db vdd_load 0 tgate_small
Xhold_p1d_small_3 hold_p1d_small_3 bias cap_cmim w=14u l=14u
Xswitch_p1d_small_4 bias hold_p1d_small_4 p1d p1db vdd_load 0 tgate_small
Xhold_p1d_small_4 hold_p1d_small_4 bias cap_cmim w=14u l=14u

* p2
Xswitch_p2_1 bias hold_p2_1 p2 p2b vdd_load 0 tgate_wide
Xhold_p2_1 hold_p2_1 bias cap_cmim w=18u l=18u
Xswitch_p2_2 bias hold_p2_2 p2 p2b vdd_load 0 tgate_wide
Xhold_p2_2 hold_p2_2 bias cap_cmim w=18u l=18u
Xswitch_p2_3 bias hold_p2_3 p2 p2b vdd_load 0 tgate
Xhold_p2_3 hold_p2_3 bias cap_cmim w=18u l=18u
Xswitch_p2_4 bias hold_p2_4 p2 p2b vdd_load 0 tgate
Xhold_p2_4 hold_p2_4 bias cap_cmim w=18u l=18u
Xswitch_p2_5 bias hold_p2_5 p2 p2b vdd_load 0 tgate
Xhold_p2_5 hold_p2_5 bias cap_cmim w=18u l=18u
Xswitch_p2_6 bias hold_p2_6 p2 p2b vdd_load 0 tgate
Xhold_p2_6 hold_p2_6 bias cap_cmim w=18u l=18u
Xswitch_p2_small_1 bias hold_p2_small_1 p2 p2b vdd_load 0 tgate_small
Xhold_p2_small_1 hold_p2_small_1 bias cap_cmim w=14u l=14u
Xswitch_p2_small_2 bias hold_p2_small_2 p2 p2b vdd_load 0 tgate_small
Xhold_p2_small_2 hold_p2_small_2 bias cap_cmim w=14u l=14u
Xswitch_p2_small_3 bias hold_p2_small_3 p2 p2b vdd_load 0 tgate_small
Xhold_p2_small_3 hold_p2_small_3 bias cap_cmim w=14u l=14u
Xswitch_p2_small_4 bias hold_p2_small_4 p2 p2b vdd_load 0 tgate_small
Xhold_p2_small_4 hold_p2_small_4 bias cap_cmim w=14u l=14u

* p2d
Xswitch_p2d_1 bias hold_p2d_1 p2d p2db vdd_load 0 tgate_wide
Xhold_p2d_1 hold_p2d_1 bias cap_cmim w=18u l=18u
Xswitch_p2d_2 bias hold_p2d_2 p2d p2db vdd_load 0 tgate_wide
Xhold_p2d_2 hold_p2d_2 bias cap_cmim w=18u l=18u
Xswitch_p2d_3 bias hold_p2d_3 p2d p2db vdd_load 0 tgate
Xhold_p2d_3 hold_p2d_3 bias cap_cmim w=18u l=18u
Xswitch_p2d_4 bias hold_p2d_4 p2d p2db vdd_load 0 tgate
Xhold_p2d_4 hold_p2d_4 bias cap_cmim w=18u l=18u
Xswitch_p2d_5 bias hold_p2d_5 p2d p2db vdd_load 0 tgate
Xhold_p2d_5 hold_p2d_5 bias cap_cmim w=18u l=18u
Xswitch_p2d_6 bias hold_p2d_6 p2d p2db vdd_load 0 tgate
Xhold_p2d_6 hold_p2d_6 bias cap_cmim w=18u l=18u

* both integrators' CMFBs on p1 and p2, every signal pin on bias
Xcmfb_1 bias bias bias bias bias p1 p1b p2 p2b vdd_load 0 cmfb
Xcmfb_2 bias bias bias bias bias p1 p1b p2 p2b vdd_load 0 cmfb

* the quantizer's latch strobed by p1, its inputs apart so that it regenerates the same way
Xlatch bias 0 p1 latch_p latch_n vdd_load 0 latch

.option method=gear reltol=1e-4
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vdd)
.tran 0.1n {6.5*period+20n}

* crossings after four periods of start-up, counted from the first clock edge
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
.meas tran vdd_current avg i(Vdd) from={4.5*period} to={6.5*period}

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
