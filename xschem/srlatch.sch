v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch with active-low inputs} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPSET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {pulls d up through 16 tgate gates and wire within 1 ns} 260 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPHOLDQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=q}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vdd}
T {matches MPSET} 260 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNHOLDQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l9 lab=qb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 lab=q}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=stackq}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {1u like its series partner, the late input sits next to the output} 260 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MNSET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 20 350 0 1 {name=l14 lab=stackq}
C {devices/lab_pin.sym} 20 410 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=l16 lab=vss}
T {series pair, 1u keeps the fall near the rise} 260 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPRESET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 540 0 0 {name=l17 lab=r}
C {devices/lab_pin.sym} 20 510 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 lab=qb}
C {devices/lab_pin.sym} 20 540 0 1 {name=l20 lab=vdd}
T {pulls db up through 16 tgate gates and wire within 1 ns} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPHOLDQB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 700 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 20 670 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 20 700 0 1 {name=l24 lab=vdd}
T {matches MPRESET} 260 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNHOLDQB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 860 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 20 830 0 1 {name=l26 lab=qb}
C {devices/lab_pin.sym} 20 890 0 1 {name=l27 lab=stackqb}
C {devices/lab_pin.sym} 20 860 0 1 {name=l28 lab=vss}
T {1u like its series partner, the late input sits next to the output} 260 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MNRESET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l29 lab=r}
C {devices/lab_pin.sym} 20 990 0 1 {name=l30 lab=stackqb}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l32 lab=vss}
T {series pair, 1u keeps the fall near the rise} 260 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1180 0 0 {name=CWIREQ model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l34 lab=vss}
T {wire estimate to the DAC switches of both integrators} 260 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1340 0 0 {name=CWIREQB model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l35 lab=qb}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l36 lab=vss}
T {wire estimate to the DAC switches of both integrators} 260 1345 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=r}
C {devices/opin.sym} -200 -180 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 -160 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p6 lab=vss}
