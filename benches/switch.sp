Pulmira switch: Cs1 sampling path at mid-rail, 0.3 V to 0.6 V step
.include ../spice/integ1.spice

.param vdd=1.14 vrefp=0.9 vrefn=0.3 vcm=0.6
.param tper=390.625n
.options reltol=1e-5 vntol=1e-8

vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
rrp vrps vrefp 10
vrn vrns 0 {vrefn}
rrn vrns vrefn 10
vcm vcms 0 {vcm}
rcm vcms vcm 10

* both inputs at mid-rail, through 1 k a side
vin ins 0 {vcm}
rip ins inp 1k
rin ins inn 1k

* bench clock through 100 ohm
vclk clks 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
rclk clks clk 100
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* d toggles 20 ns into every p1, as after a strobe, so each bottom plate steps 0.3 V from a DAC
* level to mid-rail in every p1 while the integrator's outputs stay near vcm, as in the loop
vd ds 0 pulse(0 {vdd} {tper/2 + 20n} 1n 1n {tper - 1n} {2*tper})
vdb dbs 0 pulse({vdd} 0 {tper/2 + 20n} 1n 1n {tper - 1n} {2*tper})
rd ds d 100
rdb dbs db 100

* on-resistance of the sampling path at vcm
* A copy of its two switches in series (input to bottom plate, top plate to r), held on from
* the supply, carries 1 uA from its own vcm source. Extraction adds capacitance only, so the
* copy has the drawn path's DC resistance. Its nodes start at vcm, so it stays static.
vron ronlo 0 {vcm}
iron 0 ronhi 1u
xronb ronlo ronmid vdd 0 vdd 0 tgate_wide
xront ronmid ronhi vdd 0 vdd 0 tgate_wide

xbias vcm bias vdd 0 cmbias
xi1 inp inn o1p o1n d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd 0 integ1

* second integrator's sampling load on the outputs
xcl2p o1p 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcl2n o1n 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.ic v(o1p)=0.6 v(o1n)=0.6 v(xi1.xp)=0.6 v(xi1.xn)=0.6 v(xi1.cm)=0.6 v(bias)=0.6
.ic v(ronmid)={vcm} v(ronhi)={vcm}

.control
tran 1n 5.5u uic
* thirteenth sampling phase, once the common mode has settled from the start, read 3 ns before
* p1 falls so that the edge has not begun
let half = v(vdd)[0]/2
meas tran tend when v(p1)=$&half fall=13
let tsample = tend - 3e-9
meas tran sp find v(xi1.xcore.sp) at=$&tsample
meas tran tp find v(xi1.xcore.tp) at=$&tsample
meas tran sn find v(xi1.xcore.sn) at=$&tsample
meas tran tn find v(xi1.xcore.tn) at=$&tsample
meas tran vsrc find v(ins) at=$&tsample
* the top plates of both sides meet at r in p1
meas tran vref find v(xi1.xcore.r) at=$&tsample
* The top plates meet at r, whose common-mode level still drifts in p1 as the outputs pull it,
* so the residual is taken between the sides, where that drift cancels. The two bottom plates
* take opposite 0.3 V steps, so half the difference is one side's settling error.
let residual = abs((sp - tp) - (sn - tn))/2
let settle_db = 20*log10(residual/0.3)
print settle_db

meas tran ronhi find v(ronhi) at=$&tsample
meas tran ronlo find v(ronlo) at=$&tsample
let ron_kohm = (ronhi - ronlo)/1e-6/1e3
print ron_kohm
.endc
.end
