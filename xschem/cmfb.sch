v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -400 -480 0 0 0.3 0.3 {}
T {The sense capacitors hold cm at the output common mode plus bias - vcm.} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CSP
model=cap_cmim
w=8.1e-6
l=8.1e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=cm}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {100 fF sense: ten times the tail gates and wire on cm} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CSN
model=cap_cmim
w=8.1e-6
l=8.1e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l3 lab=cm}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l4 lab=outn}
T {50 fF refresh: a third of the error per clock, small load on the outputs} 400 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CAP
model=cap_cmim
w=5.7e-6
l=5.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l5 lab=iap}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l6 lab=oap}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=CAN
model=cap_cmim
w=5.7e-6
l=5.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l7 lab=ian}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l8 lab=oan}
T {refresh: charged between vcm and bias in p1, across the sense capacitors in p2} -400 -30 0 0 0.2 0.2 {}
T {small switches: they only move charge between femtofarad capacitors} -400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 40 0 0 {name=MNA0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 40 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} -280 10 0 1 {name=l14 lab=oap}
C {devices/lab_pin.sym} -280 40 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 70 0 1 {name=l16 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 40 0 0 {name=MPA0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -200 40 0 0 {name=l17 lab=p1b}
C {devices/lab_pin.sym} -160 10 0 1 {name=l18 lab=oap}
C {devices/lab_pin.sym} -160 40 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -160 70 0 1 {name=l20 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 40 0 0 {name=MNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 40 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 170 10 0 1 {name=l22 lab=iap}
C {devices/lab_pin.sym} 170 40 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 170 70 0 1 {name=l24 lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 40 0 0 {name=MPA1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 250 40 0 0 {name=l25 lab=p1b}
C {devices/lab_pin.sym} 290 10 0 1 {name=l26 lab=iap}
C {devices/lab_pin.sym} 290 40 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 290 70 0 1 {name=l28 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=MNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 140 0 0 {name=l29 lab=p1}
C {devices/lab_pin.sym} -280 110 0 1 {name=l30 lab=oan}
C {devices/lab_pin.sym} -280 140 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -280 170 0 1 {name=l32 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 140 0 0 {name=MPA2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -200 140 0 0 {name=l33 lab=p1b}
C {devices/lab_pin.sym} -160 110 0 1 {name=l34 lab=oan}
C {devices/lab_pin.sym} -160 140 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -160 170 0 1 {name=l36 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 140 0 0 {name=MNA3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 140 0 0 {name=l37 lab=p1}
C {devices/lab_pin.sym} 170 110 0 1 {name=l38 lab=ian}
C {devices/lab_pin.sym} 170 140 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 170 170 0 1 {name=l40 lab=bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 140 0 0 {name=MPA3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 250 140 0 0 {name=l41 lab=p1b}
C {devices/lab_pin.sym} 290 110 0 1 {name=l42 lab=ian}
C {devices/lab_pin.sym} 290 140 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 290 170 0 1 {name=l44 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 240 0 0 {name=MNA4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 240 0 0 {name=l45 lab=p2}
C {devices/lab_pin.sym} -280 210 0 1 {name=l46 lab=oap}
C {devices/lab_pin.sym} -280 240 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -280 270 0 1 {name=l48 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 240 0 0 {name=MPA4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -200 240 0 0 {name=l49 lab=p2b}
C {devices/lab_pin.sym} -160 210 0 1 {name=l50 lab=oap}
C {devices/lab_pin.sym} -160 240 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -160 270 0 1 {name=l52 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 240 0 0 {name=MNA5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 240 0 0 {name=l53 lab=p2}
C {devices/lab_pin.sym} 170 210 0 1 {name=l54 lab=iap}
C {devices/lab_pin.sym} 170 240 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 170 270 0 1 {name=l56 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 240 0 0 {name=MPA5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 250 240 0 0 {name=l57 lab=p2b}
C {devices/lab_pin.sym} 290 210 0 1 {name=l58 lab=iap}
C {devices/lab_pin.sym} 290 240 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 290 270 0 1 {name=l60 lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=MNA6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 340 0 0 {name=l61 lab=p2}
C {devices/lab_pin.sym} -280 310 0 1 {name=l62 lab=oan}
C {devices/lab_pin.sym} -280 340 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -280 370 0 1 {name=l64 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 340 0 0 {name=MPA6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -200 340 0 0 {name=l65 lab=p2b}
C {devices/lab_pin.sym} -160 310 0 1 {name=l66 lab=oan}
C {devices/lab_pin.sym} -160 340 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} -160 370 0 1 {name=l68 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 340 0 0 {name=MNA7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 340 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} 170 310 0 1 {name=l70 lab=ian}
C {devices/lab_pin.sym} 170 340 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 170 370 0 1 {name=l72 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 340 0 0 {name=MPA7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 250 340 0 0 {name=l73 lab=p2b}
C {devices/lab_pin.sym} 290 310 0 1 {name=l74 lab=ian}
C {devices/lab_pin.sym} 290 340 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 290 370 0 1 {name=l76 lab=cm}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=cm}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=bias}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
