v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased preamplifier} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MTAIL
l=16u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {gate at vdd, 0.15u by 16u in triode sets about 1 uA} 260 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MINP
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {16 um2 in weak inversion, pair offset near 1.5 mV sigma} 260 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MINN
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {matches MINP} 260 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MDIODEN
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 20 350 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 410 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 20 380 0 1 {name=l16 lab=vdd}
T {diode load, output common mode near 0.8 V suits the latch} 260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MDIODEP
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 540 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 20 540 0 1 {name=l20 lab=vdd}
T {matches MDIODEN} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MCROSSN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 700 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 20 670 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l24 lab=vdd}
T {half the diode width: gain near 4, never latches} 260 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MCROSSP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 860 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 20 860 0 1 {name=l28 lab=vdd}
T {matches MCROSSN} 260 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1020 0 0 {name=CWIREP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 990 0 1 {name=l29 lab=inp}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l30 lab=vss}
T {wire estimate from the second integrator} 260 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1180 0 0 {name=CWIREN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l31 lab=inn}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l32 lab=vss}
T {wire estimate from the second integrator} 260 1185 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -180 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 -160 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p6 lab=vss}
