v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small transmission gate for the summing-node common-mode path} -160 -200 0 0 0.3 0.3 {}
T {minimum length, about 56 k at mid-rail at slow, so a 0.4 pF Cx settles in 22 ns while its gate adds little clock load} 80 -110 0 0 0.2 0.2 {}
T {PMOS twice the NMOS width to even out Ron over the swing} 80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 110 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} -20 80 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -100 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p6 lab=vss}
