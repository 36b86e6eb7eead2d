v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping two-phase clock generator} -900 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -900 -840 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -900 -820 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -900 -800 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -900 -780 0 0 {name=p4 lab=p1d}
C {devices/opin.sym} -900 -760 0 0 {name=p5 lab=p1db}
C {devices/opin.sym} -900 -740 0 0 {name=p6 lab=p2}
C {devices/opin.sym} -900 -720 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} -900 -700 0 0 {name=p8 lab=p2d}
C {devices/opin.sym} -900 -680 0 0 {name=p9 lab=p2db}
C {devices/iopin.sym} -900 -660 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 -640 0 0 {name=p11 lab=vss}
T {Clock input} -450 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -560 0 0 {name=MPclkb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -560 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -430 -590 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -430 -530 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} -430 -560 0 1 {name=l4 lab=vdd}
T {twice the NMOS width for even edges} -380 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -460 0 0 {name=MNclkb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -460 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -430 -490 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} -430 -430 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -430 -460 0 1 {name=l8 lab=vss}
T {drives the phase 1 NOR alone} -380 -470 0 0 0.2 0.2 {}
T {Phase 1} 100 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MPnor1a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l11 lab=stack1}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l12 lab=vdd}
T {series pair at 4x the NMOS width} 170 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPnor1b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l13 lab=late2}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l14 lab=stack1}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l15 lab=nor1}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l16 lab=vdd}
T {series pair at 4x the NMOS width} 170 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MNnor1a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l18 lab=nor1}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l20 lab=vss}
T {either device alone pulls down} 170 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNnor1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l21 lab=late2}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l22 lab=nor1}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l24 lab=vss}
T {either device alone pulls down} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -180 0 0 {name=Rgap1
w=0.5e-6
l=210e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l25 lab=p2d}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l26 lab=late2}
T {109 k with 50 fF, the falling input reaches the NOR threshold about 5 ns late} 170 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=Cgap1
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -110 0 0 {name=l27 lab=late2}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l28 lab=vss}
T {50 fF, small for its switching power} 170 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 50 0 0 {name=MPfall1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 50 0 0 {name=l29 lab=nor1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 120 80 0 0 {name=l31 lab=fall1}
C {devices/lab_pin.sym} 120 50 0 1 {name=l32 lab=vdd}
T {twice the NMOS width for even edges} 170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MNfall1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 150 0 0 {name=l33 lab=nor1}
C {devices/lab_pin.sym} 120 120 0 0 {name=l34 lab=fall1}
C {devices/lab_pin.sym} 120 180 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=l36 lab=vss}
T {minimum, drives one output stage} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=MPp1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 250 0 0 {name=l37 lab=fall1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 120 280 0 0 {name=l39 lab=p1}
C {devices/lab_pin.sym} 120 250 0 1 {name=l40 lab=vdd}
T {drives the NMOS gates of the phase's switches} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MNp1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 350 0 0 {name=l41 lab=fall1}
C {devices/lab_pin.sym} 120 320 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 120 380 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 120 350 0 1 {name=l44 lab=vss}
T {half the PMOS width for even edges} 170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=MPp1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 450 0 0 {name=l45 lab=nor1}
C {devices/lab_pin.sym} 120 420 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 120 480 0 0 {name=l47 lab=p1b}
C {devices/lab_pin.sym} 120 450 0 1 {name=l48 lab=vdd}
T {drives the PMOS gates of the phase's switches} 170 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MNp1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 550 0 0 {name=l49 lab=nor1}
C {devices/lab_pin.sym} 120 520 0 0 {name=l50 lab=p1b}
C {devices/lab_pin.sym} 120 580 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 550 0 1 {name=l52 lab=vss}
T {half the PMOS width for even edges} 170 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -180 0 0 {name=Rlag1
w=0.5e-6
l=73e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -210 0 0 {name=l53 lab=p1b}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l54 lab=lag1}
T {38 k with 50 fF, the delayed phase falls about 2 ns after the phase} 770 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -80 0 0 {name=Clag1
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l55 lab=lag1}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l56 lab=vss}
T {50 fF, small for its switching power} 770 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MPsquare1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 50 0 0 {name=l57 lab=lag1}
C {devices/lab_pin.sym} 720 20 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 720 80 0 0 {name=l59 lab=square1}
C {devices/lab_pin.sym} 720 50 0 1 {name=l60 lab=vdd}
T {twice the NMOS width for even edges} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MNsquare1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 150 0 0 {name=l61 lab=lag1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l62 lab=square1}
C {devices/lab_pin.sym} 720 180 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l64 lab=vss}
T {minimum, squares the slow lag edge} 770 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPp1db
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 250 0 0 {name=l65 lab=square1}
C {devices/lab_pin.sym} 720 220 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 720 280 0 0 {name=l67 lab=p1db}
C {devices/lab_pin.sym} 720 250 0 1 {name=l68 lab=vdd}
T {drives the PMOS gates of the delayed switches} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=MNp1db
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 350 0 0 {name=l69 lab=square1}
C {devices/lab_pin.sym} 720 320 0 0 {name=l70 lab=p1db}
C {devices/lab_pin.sym} 720 380 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 350 0 1 {name=l72 lab=vss}
T {half the PMOS width for even edges} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 450 0 0 {name=MPd1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 450 0 0 {name=l73 lab=square1}
C {devices/lab_pin.sym} 720 420 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 720 480 0 0 {name=l75 lab=delay1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l76 lab=vdd}
T {twice the NMOS width for even edges} 770 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=MNd1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 550 0 0 {name=l77 lab=square1}
C {devices/lab_pin.sym} 720 520 0 0 {name=l78 lab=delay1}
C {devices/lab_pin.sym} 720 580 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 550 0 1 {name=l80 lab=vss}
T {minimum, drives one output stage} 770 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=MPp1d
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 650 0 0 {name=l81 lab=delay1}
C {devices/lab_pin.sym} 720 620 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 720 680 0 0 {name=l83 lab=p1d}
C {devices/lab_pin.sym} 720 650 0 1 {name=l84 lab=vdd}
T {drives the NMOS gates of the delayed switches} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 750 0 0 {name=MNp1d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 750 0 0 {name=l85 lab=delay1}
C {devices/lab_pin.sym} 720 720 0 0 {name=l86 lab=p1d}
C {devices/lab_pin.sym} 720 780 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 720 750 0 1 {name=l88 lab=vss}
T {half the PMOS width for even edges} 770 740 0 0 0.2 0.2 {}
T {Phase 2} 1300 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPnor2a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l91 lab=stack2}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l92 lab=vdd}
T {series pair at 4x the NMOS width} 1370 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPnor2b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l93 lab=late1}
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l94 lab=stack2}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l95 lab=nor2}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l96 lab=vdd}
T {series pair at 4x the NMOS width} 1370 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MNnor2a
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l97 lab=clk}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l98 lab=nor2}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l100 lab=vss}
T {either device alone pulls down} 1370 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MNnor2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l101 lab=late1}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l102 lab=nor2}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l104 lab=vss}
T {either device alone pulls down} 1370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -180 0 0 {name=Rgap2
w=0.5e-6
l=210e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l105 lab=p1d}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l106 lab=late1}
T {109 k with 50 fF, the falling input reaches the NOR threshold about 5 ns late} 1370 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -80 0 0 {name=Cgap2
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l107 lab=late1}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l108 lab=vss}
T {50 fF, small for its switching power} 1370 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 50 0 0 {name=MPfall2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l109 lab=nor2}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l111 lab=fall2}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l112 lab=vdd}
T {twice the NMOS width for even edges} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNfall2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l113 lab=nor2}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l114 lab=fall2}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l116 lab=vss}
T {minimum, drives one output stage} 1370 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MPp2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l117 lab=fall2}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l119 lab=p2}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l120 lab=vdd}
T {drives the NMOS gates of the phase's switches} 1370 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=MNp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l121 lab=fall2}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l122 lab=p2}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l124 lab=vss}
T {half the PMOS width for even edges} 1370 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 450 0 0 {name=MPp2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l125 lab=nor2}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l127 lab=p2b}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l128 lab=vdd}
T {drives the PMOS gates of the phase's switches} 1370 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 550 0 0 {name=MNp2b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l129 lab=nor2}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l130 lab=p2b}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l132 lab=vss}
T {half the PMOS width for even edges} 1370 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -180 0 0 {name=Rlag2
w=0.5e-6
l=73e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 -210 0 0 {name=l133 lab=p2b}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l134 lab=lag2}
T {38 k with 50 fF, the delayed phase falls about 2 ns after the phase} 1970 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -80 0 0 {name=Clag2
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -110 0 0 {name=l135 lab=lag2}
C {devices/lab_pin.sym} 1900 -50 0 0 {name=l136 lab=vss}
T {50 fF, small for its switching power} 1970 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 50 0 0 {name=MPsquare2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l137 lab=lag2}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l139 lab=square2}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l140 lab=vdd}
T {twice the NMOS width for even edges} 1970 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=MNsquare2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l141 lab=lag2}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l142 lab=square2}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l144 lab=vss}
T {minimum, squares the slow lag edge} 1970 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=MPp2db
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l145 lab=square2}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l147 lab=p2db}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l148 lab=vdd}
T {drives the PMOS gates of the delayed switches} 1970 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 350 0 0 {name=MNp2db
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l149 lab=square2}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l150 lab=p2db}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l152 lab=vss}
T {half the PMOS width for even edges} 1970 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 450 0 0 {name=MPd2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l153 lab=square2}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l155 lab=delay2}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l156 lab=vdd}
T {twice the NMOS width for even edges} 1970 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 550 0 0 {name=MNd2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l157 lab=square2}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l158 lab=delay2}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l160 lab=vss}
T {minimum, drives one output stage} 1970 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 650 0 0 {name=MPp2d
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l161 lab=delay2}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1920 680 0 0 {name=l163 lab=p2d}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l164 lab=vdd}
T {drives the NMOS gates of the delayed switches} 1970 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 750 0 0 {name=MNp2d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l165 lab=delay2}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l166 lab=p2d}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l168 lab=vss}
T {half the PMOS width for even edges} 1970 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 1000 0 0 {name=Cp1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -450 970 0 0 {name=l169 lab=p1}
C {devices/lab_pin.sym} -450 1030 0 0 {name=l170 lab=vss}
T {wire estimate for a phase line} -380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -190 1000 0 0 {name=Cp1b model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -190 970 0 0 {name=l171 lab=p1b}
C {devices/lab_pin.sym} -190 1030 0 0 {name=l172 lab=vss}
T {wire estimate for a phase line} -120 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 70 1000 0 0 {name=Cp1d model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 70 970 0 0 {name=l173 lab=p1d}
C {devices/lab_pin.sym} 70 1030 0 0 {name=l174 lab=vss}
T {wire estimate for a phase line} 140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 330 1000 0 0 {name=Cp1db model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 330 970 0 0 {name=l175 lab=p1db}
C {devices/lab_pin.sym} 330 1030 0 0 {name=l176 lab=vss}
T {wire estimate for a phase line} 400 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 1150 0 0 {name=Cp2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -450 1120 0 0 {name=l177 lab=p2}
C {devices/lab_pin.sym} -450 1180 0 0 {name=l178 lab=vss}
T {wire estimate for a phase line} -380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -190 1150 0 0 {name=Cp2b model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -190 1120 0 0 {name=l179 lab=p2b}
C {devices/lab_pin.sym} -190 1180 0 0 {name=l180 lab=vss}
T {wire estimate for a phase line} -120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 70 1150 0 0 {name=Cp2d model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 70 1120 0 0 {name=l181 lab=p2d}
C {devices/lab_pin.sym} 70 1180 0 0 {name=l182 lab=vss}
T {wire estimate for a phase line} 140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 330 1150 0 0 {name=Cp2db model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 330 1120 0 0 {name=l183 lab=p2db}
C {devices/lab_pin.sym} 330 1180 0 0 {name=l184 lab=vss}
T {wire estimate for a phase line} 400 1140 0 0 0.2 0.2 {}
