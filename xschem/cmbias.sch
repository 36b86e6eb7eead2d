v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias for the CMFB} -400 -380 0 0 0.3 0.3 {}
T {One side of an amplifier unit at half width, its output tied to its own tail gate.} -400 -350 0 0 0.2 0.2 {}
T {It settles where the inverter's trip point sits at vcm, so bias follows that tail level over corners.} -400 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MTP
l=1u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=bias}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=top}
T {half of one side's share of the unit's MTP (3.6/1 over two sides)} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -170 0 0 {name=MP
l=3u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l6 lab=top}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l8 lab=bias}
T {half of the unit's MP1} 170 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -30 0 0 {name=MN
l=10.8u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l10 lab=bias}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l12 lab=vss}
T {half of the unit's MN1} 170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -30 0 0 {name=CD
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l17 lab=bias}
C {devices/lab_pin.sym} 500 0 0 0 {name=l18 lab=vss}
T {1 pF holds bias against the CMFB refresh charge} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -30 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 600 0 0 0 {name=l20 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vcm}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=bias}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
