v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased fully differential inverter amplifier, one unit} -400 -380 0 0 0.3 0.3 {}
T {shared PMOS tail in triode: about 0.1 V at tt, so cm moves the trip point by 1.5 V/V while a step still draws class-AB current} 180 -330 0 0 0.2 0.2 {}
T {PMOS 24 um2 for flicker noise, W/L set so the trip point sits near 0.6 V} 230 -200 0 0 0.2 0.2 {}
T {input NMOS 17 um2 for flicker noise and offset, long for gain, W/L 1/3 to keep the unit near 4.3 uA at tt} 230 -60 0 0 0.2 0.2 {}
T {shared NMOS tail in triode: about 0.17 V at tt, narrow and 1 u long for common-mode authority} 180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MTP
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=cm}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=MP1
l=3u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l6 lab=top}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=MP2
l=3u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l10 lab=top}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l12 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MN1
l=7.2u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -30 0 0 {name=MN2
l=7.2u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MTN
l=1u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 0 {name=l21 lab=cm}
C {devices/lab_pin.sym} 120 70 0 1 {name=l22 lab=bottom}
C {devices/lab_pin.sym} 120 100 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l24 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -260 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=cm}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
