v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch, reset while clk is low} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MTAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {minimum length, starts the evaluation within 0.5 ns} 260 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MINP
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=midn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {4 um2, latch offset near 5 mV sigma, 1.3 mV at the preamp input} 260 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MINN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 lab=midp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {matches MINP} 260 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MREGN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l14 lab=outn}
C {devices/lab_pin.sym} 20 410 0 1 {name=l15 lab=midn}
C {devices/lab_pin.sym} 20 380 0 1 {name=l16 lab=vss}
T {long for matching, the 20 ns budget leaves ample time} 260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MREGP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 540 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 lab=midp}
C {devices/lab_pin.sym} 20 540 0 1 {name=l20 lab=vss}
T {matches MREGN} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MLOADN
l=0.5u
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
T {long for matching, the 20 ns budget leaves ample time} 260 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MLOADP
l=0.5u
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
T {matches MLOADN} 260 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MRSTON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 20 990 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l32 lab=vdd}
T {reset to vdd, small to load the outputs lightly} 260 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MRSTOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l36 lab=vdd}
T {reset to vdd, small to load the outputs lightly} 260 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MRSTMN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l39 lab=midn}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l40 lab=vdd}
T {clears the inner node so no decision is remembered} 260 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MRSTMP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l43 lab=midp}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l44 lab=vdd}
T {clears the inner node so no decision is remembered} 260 1505 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -160 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -200 -120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p7 lab=vss}
