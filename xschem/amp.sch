v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased fully differential inverter amplifier, one unit} -400 -380 0 0 0.3 0.3 {}
T {shared PMOS tail, the trip-point trim: a switch at slow (30 mV), and at typical and fast it takes up what the PMOS gains over the NMOS at the higher supply} 180 -330 0 0 0.2 0.2 {}
T {PMOS 43 um2 for flicker noise, wide enough that at slow the tail gate sits near 0.3 V} 230 -200 0 0 0.2 0.2 {}
T {input NMOS straight to vss, so its fixed 0.6 V gate sets the unit near 5.5 uA at every corner (5.0 slow, 5.7 fast); 12 um2 for flicker noise and offset} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MTP
l=1u
w=3.6u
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
w=14.4u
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
w=14.4u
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
l=10.8u
w=1.08u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -30 0 0 {name=MN2
l=10.8u
w=1.08u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -260 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=cm}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
