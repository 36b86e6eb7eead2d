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
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -560 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -430 -530 0 0 {name=l2 lab=clkb}
C {devices/lab_pin.sym} -430 -590 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -430 -560 0 1 {name=l4 lab=vdd}
T {twice the NMOS width for even edges} -380 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -460 0 0 {name=MNclkb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -460 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -430 -490 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} -430 -430 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -430 -460 0 1 {name=l8 lab=vss}
T {minimum, drives only a few gates} -380 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -330 0 0 {name=MPclkbuf
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -330 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} -430 -300 0 0 {name=l10 lab=clkbuf}
C {devices/lab_pin.sym} -430 -360 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -430 -330 0 1 {name=l12 lab=vdd}
T {twice the NMOS width for even edges} -380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -230 0 0 {name=MNclkbuf
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 -230 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} -430 -260 0 0 {name=l14 lab=clkbuf}
C {devices/lab_pin.sym} -430 -200 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -430 -230 0 1 {name=l16 lab=vss}
T {minimum, drives only a few gates} -380 -240 0 0 0.2 0.2 {}
T {Phase 1 NOR and gap delay} 250 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=MPnor1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 270 -570 0 0 {name=l18 lab=stack1}
C {devices/lab_pin.sym} 270 -630 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l20 lab=vdd}
T {series pair at 4x the NMOS width, its rise ends the gap} 320 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MPnor1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l21 lab=p2d}
C {devices/lab_pin.sym} 270 -470 0 0 {name=l22 lab=nor1}
C {devices/lab_pin.sym} 270 -530 0 0 {name=l23 lab=stack1}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l24 lab=vdd}
T {series pair at 4x the NMOS width, its rise ends the gap} 320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -380 0 0 {name=MNnor1a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -380 0 0 {name=l25 lab=clkb}
C {devices/lab_pin.sym} 270 -410 0 0 {name=l26 lab=nor1}
C {devices/lab_pin.sym} 270 -350 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 270 -380 0 1 {name=l28 lab=vss}
T {minimum, either device alone pulls down} 320 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -280 0 0 {name=MNnor1b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -280 0 0 {name=l29 lab=p2d}
C {devices/lab_pin.sym} 270 -310 0 0 {name=l30 lab=nor1}
C {devices/lab_pin.sym} 270 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l32 lab=vss}
T {minimum, either device alone pulls down} 320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 -600 0 0 {name=MPgap1a
l=2.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 -600 0 0 {name=l33 lab=nor1}
C {devices/lab_pin.sym} 790 -570 0 0 {name=l34 lab=gap1a}
C {devices/lab_pin.sym} 790 -630 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 790 -600 0 1 {name=l36 lab=vdd}
T {half the NMOS length evens the two edges} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 -500 0 0 {name=MNgap1a
l=4.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l37 lab=nor1}
C {devices/lab_pin.sym} 790 -530 0 0 {name=l38 lab=gap1a}
C {devices/lab_pin.sym} 790 -470 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 790 -500 0 1 {name=l40 lab=vss}
T {4.4 um length sets the gap, flat over corners} 840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 -600 0 0 {name=MPgap1b
l=2.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -600 0 0 {name=l41 lab=gap1a}
C {devices/lab_pin.sym} 1310 -570 0 0 {name=l42 lab=gap1b}
C {devices/lab_pin.sym} 1310 -630 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1310 -600 0 1 {name=l44 lab=vdd}
T {half the NMOS length evens the two edges} 1360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -500 0 0 {name=MNgap1b
l=4.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -500 0 0 {name=l45 lab=gap1a}
C {devices/lab_pin.sym} 1310 -530 0 0 {name=l46 lab=gap1b}
C {devices/lab_pin.sym} 1310 -470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1310 -500 0 1 {name=l48 lab=vss}
T {4.4 um length sets the gap, flat over corners} 1360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1810 -600 0 0 {name=MPtap1b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 -600 0 0 {name=l49 lab=gap1b}
C {devices/lab_pin.sym} 1830 -570 0 0 {name=l50 lab=tap1b}
C {devices/lab_pin.sym} 1830 -630 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1830 -600 0 1 {name=l52 lab=vdd}
T {twice the NMOS width for even edges} 1880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -500 0 0 {name=MNtap1b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 -500 0 0 {name=l53 lab=gap1b}
C {devices/lab_pin.sym} 1830 -530 0 0 {name=l54 lab=tap1b}
C {devices/lab_pin.sym} 1830 -470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1830 -500 0 1 {name=l56 lab=vss}
T {minimum, so the slow input wastes little current} 1880 -510 0 0 0.2 0.2 {}
T {Drivers for p1 and p1b} 2330 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 -600 0 0 {name=MPp1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -600 0 0 {name=l57 lab=tap1b}
C {devices/lab_pin.sym} 2350 -570 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 2350 -630 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2350 -600 0 1 {name=l60 lab=vdd}
T {twice the NMOS width for even edges} 2400 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 -500 0 0 {name=MNp1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -500 0 0 {name=l61 lab=tap1b}
C {devices/lab_pin.sym} 2350 -530 0 0 {name=l62 lab=p1}
C {devices/lab_pin.sym} 2350 -470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2350 -500 0 1 {name=l64 lab=vss}
T {10-90 edges under 1 ns into 150 fF at slow} 2400 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 -350 0 0 {name=MPtap1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -350 0 0 {name=l65 lab=tap1b}
C {devices/lab_pin.sym} 2350 -320 0 0 {name=l66 lab=tap1}
C {devices/lab_pin.sym} 2350 -380 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2350 -350 0 1 {name=l68 lab=vdd}
T {twice the NMOS width for even edges} 2400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 -250 0 0 {name=MNtap1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 -250 0 0 {name=l69 lab=tap1b}
C {devices/lab_pin.sym} 2350 -280 0 0 {name=l70 lab=tap1}
C {devices/lab_pin.sym} 2350 -220 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2350 -250 0 1 {name=l72 lab=vss}
T {minimum, drives only a few gates} 2400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -350 0 0 {name=MPp1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 -350 0 0 {name=l73 lab=tap1}
C {devices/lab_pin.sym} 2870 -320 0 0 {name=l74 lab=p1b}
C {devices/lab_pin.sym} 2870 -380 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2870 -350 0 1 {name=l76 lab=vdd}
T {twice the NMOS width for even edges} 2920 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -250 0 0 {name=MNp1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 -250 0 0 {name=l77 lab=tap1}
C {devices/lab_pin.sym} 2870 -280 0 0 {name=l78 lab=p1b}
C {devices/lab_pin.sym} 2870 -220 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2870 -250 0 1 {name=l80 lab=vss}
T {1.7x the true driver, its line carries the PMOS gates} 2920 -260 0 0 0.2 0.2 {}
T {Delay to p1d} 3370 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3370 -600 0 0 {name=MPlag1a
l=1.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3350 -600 0 0 {name=l81 lab=tap1b}
C {devices/lab_pin.sym} 3390 -570 0 0 {name=l82 lab=lag1a}
C {devices/lab_pin.sym} 3390 -630 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3390 -600 0 1 {name=l84 lab=vdd}
T {half the NMOS length evens the two edges} 3440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3370 -500 0 0 {name=MNlag1a
l=2.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3350 -500 0 0 {name=l85 lab=tap1b}
C {devices/lab_pin.sym} 3390 -530 0 0 {name=l86 lab=lag1a}
C {devices/lab_pin.sym} 3390 -470 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3390 -500 0 1 {name=l88 lab=vss}
T {2.8 um length sets the p1d delay} 3440 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3890 -600 0 0 {name=MPlag1b
l=1.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 -600 0 0 {name=l89 lab=lag1a}
C {devices/lab_pin.sym} 3910 -570 0 0 {name=l90 lab=lag1b}
C {devices/lab_pin.sym} 3910 -630 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3910 -600 0 1 {name=l92 lab=vdd}
T {half the NMOS length evens the two edges} 3960 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3890 -500 0 0 {name=MNlag1b
l=2.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 -500 0 0 {name=l93 lab=lag1a}
C {devices/lab_pin.sym} 3910 -530 0 0 {name=l94 lab=lag1b}
C {devices/lab_pin.sym} 3910 -470 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3910 -500 0 1 {name=l96 lab=vss}
T {2.8 um length sets the p1d delay} 3960 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 -600 0 0 {name=MPlag1c
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4390 -600 0 0 {name=l97 lab=lag1b}
C {devices/lab_pin.sym} 4430 -570 0 0 {name=l98 lab=lag1c}
C {devices/lab_pin.sym} 4430 -630 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 4430 -600 0 1 {name=l100 lab=vdd}
T {twice the NMOS width for even edges} 4480 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4410 -500 0 0 {name=MNlag1c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4390 -500 0 0 {name=l101 lab=lag1b}
C {devices/lab_pin.sym} 4430 -530 0 0 {name=l102 lab=lag1c}
C {devices/lab_pin.sym} 4430 -470 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 4430 -500 0 1 {name=l104 lab=vss}
T {minimum, so the slow input wastes little current} 4480 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4930 -600 0 0 {name=MPtap1db
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4910 -600 0 0 {name=l105 lab=lag1c}
C {devices/lab_pin.sym} 4950 -570 0 0 {name=l106 lab=tap1db}
C {devices/lab_pin.sym} 4950 -630 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 4950 -600 0 1 {name=l108 lab=vdd}
T {twice the NMOS width for even edges} 5000 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4930 -500 0 0 {name=MNtap1db
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4910 -500 0 0 {name=l109 lab=lag1c}
C {devices/lab_pin.sym} 4950 -530 0 0 {name=l110 lab=tap1db}
C {devices/lab_pin.sym} 4950 -470 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 4950 -500 0 1 {name=l112 lab=vss}
T {minimum, drives only a few gates} 5000 -510 0 0 0.2 0.2 {}
T {Drivers for p1d and p1db} 5450 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -600 0 0 {name=MPp1d
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 -600 0 0 {name=l113 lab=tap1db}
C {devices/lab_pin.sym} 5470 -570 0 0 {name=l114 lab=p1d}
C {devices/lab_pin.sym} 5470 -630 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 5470 -600 0 1 {name=l116 lab=vdd}
T {twice the NMOS width for even edges} 5520 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 -500 0 0 {name=MNp1d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 -500 0 0 {name=l117 lab=tap1db}
C {devices/lab_pin.sym} 5470 -530 0 0 {name=l118 lab=p1d}
C {devices/lab_pin.sym} 5470 -470 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 5470 -500 0 1 {name=l120 lab=vss}
T {10-90 edges under 1 ns into 150 fF at slow} 5520 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -350 0 0 {name=MPtap1d
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 -350 0 0 {name=l121 lab=tap1db}
C {devices/lab_pin.sym} 5470 -320 0 0 {name=l122 lab=tap1d}
C {devices/lab_pin.sym} 5470 -380 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 5470 -350 0 1 {name=l124 lab=vdd}
T {twice the NMOS width for even edges} 5520 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 -250 0 0 {name=MNtap1d
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 -250 0 0 {name=l125 lab=tap1db}
C {devices/lab_pin.sym} 5470 -280 0 0 {name=l126 lab=tap1d}
C {devices/lab_pin.sym} 5470 -220 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 5470 -250 0 1 {name=l128 lab=vss}
T {minimum, drives only a few gates} 5520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5970 -350 0 0 {name=MPp1db
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5950 -350 0 0 {name=l129 lab=tap1d}
C {devices/lab_pin.sym} 5990 -320 0 0 {name=l130 lab=p1db}
C {devices/lab_pin.sym} 5990 -380 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 5990 -350 0 1 {name=l132 lab=vdd}
T {twice the NMOS width for even edges} 6040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5970 -250 0 0 {name=MNp1db
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5950 -250 0 0 {name=l133 lab=tap1d}
C {devices/lab_pin.sym} 5990 -280 0 0 {name=l134 lab=p1db}
C {devices/lab_pin.sym} 5990 -220 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 5990 -250 0 1 {name=l136 lab=vss}
T {1.7x the true driver, its line carries the PMOS gates} 6040 -260 0 0 0.2 0.2 {}
T {Phase 2 NOR and gap delay} 250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=MPnor2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 150 0 0 {name=l137 lab=clkbuf}
C {devices/lab_pin.sym} 270 180 0 0 {name=l138 lab=stack2}
C {devices/lab_pin.sym} 270 120 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 270 150 0 1 {name=l140 lab=vdd}
T {series pair at 4x the NMOS width, its rise ends the gap} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=MPnor2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 250 0 0 {name=l141 lab=p1d}
C {devices/lab_pin.sym} 270 280 0 0 {name=l142 lab=nor2}
C {devices/lab_pin.sym} 270 220 0 0 {name=l143 lab=stack2}
C {devices/lab_pin.sym} 270 250 0 1 {name=l144 lab=vdd}
T {series pair at 4x the NMOS width, its rise ends the gap} 320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 370 0 0 {name=MNnor2a
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 370 0 0 {name=l145 lab=clkbuf}
C {devices/lab_pin.sym} 270 340 0 0 {name=l146 lab=nor2}
C {devices/lab_pin.sym} 270 400 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 270 370 0 1 {name=l148 lab=vss}
T {minimum, either device alone pulls down} 320 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 470 0 0 {name=MNnor2b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 230 470 0 0 {name=l149 lab=p1d}
C {devices/lab_pin.sym} 270 440 0 0 {name=l150 lab=nor2}
C {devices/lab_pin.sym} 270 500 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 270 470 0 1 {name=l152 lab=vss}
T {minimum, either device alone pulls down} 320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 150 0 0 {name=MPgap2a
l=2.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 150 0 0 {name=l153 lab=nor2}
C {devices/lab_pin.sym} 790 180 0 0 {name=l154 lab=gap2a}
C {devices/lab_pin.sym} 790 120 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 790 150 0 1 {name=l156 lab=vdd}
T {half the NMOS length evens the two edges} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 250 0 0 {name=MNgap2a
l=4.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 750 250 0 0 {name=l157 lab=nor2}
C {devices/lab_pin.sym} 790 220 0 0 {name=l158 lab=gap2a}
C {devices/lab_pin.sym} 790 280 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 790 250 0 1 {name=l160 lab=vss}
T {4.4 um length sets the gap, flat over corners} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 150 0 0 {name=MPgap2b
l=2.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 150 0 0 {name=l161 lab=gap2a}
C {devices/lab_pin.sym} 1310 180 0 0 {name=l162 lab=gap2b}
C {devices/lab_pin.sym} 1310 120 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1310 150 0 1 {name=l164 lab=vdd}
T {half the NMOS length evens the two edges} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 250 0 0 {name=MNgap2b
l=4.4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 250 0 0 {name=l165 lab=gap2a}
C {devices/lab_pin.sym} 1310 220 0 0 {name=l166 lab=gap2b}
C {devices/lab_pin.sym} 1310 280 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1310 250 0 1 {name=l168 lab=vss}
T {4.4 um length sets the gap, flat over corners} 1360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1810 150 0 0 {name=MPtap2b
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 150 0 0 {name=l169 lab=gap2b}
C {devices/lab_pin.sym} 1830 180 0 0 {name=l170 lab=tap2b}
C {devices/lab_pin.sym} 1830 120 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1830 150 0 1 {name=l172 lab=vdd}
T {twice the NMOS width for even edges} 1880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 250 0 0 {name=MNtap2b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 250 0 0 {name=l173 lab=gap2b}
C {devices/lab_pin.sym} 1830 220 0 0 {name=l174 lab=tap2b}
C {devices/lab_pin.sym} 1830 280 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1830 250 0 1 {name=l176 lab=vss}
T {minimum, so the slow input wastes little current} 1880 240 0 0 0.2 0.2 {}
T {Drivers for p2 and p2b} 2330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 150 0 0 {name=MPp2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 150 0 0 {name=l177 lab=tap2b}
C {devices/lab_pin.sym} 2350 180 0 0 {name=l178 lab=p2}
C {devices/lab_pin.sym} 2350 120 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2350 150 0 1 {name=l180 lab=vdd}
T {twice the NMOS width for even edges} 2400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 250 0 0 {name=MNp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 250 0 0 {name=l181 lab=tap2b}
C {devices/lab_pin.sym} 2350 220 0 0 {name=l182 lab=p2}
C {devices/lab_pin.sym} 2350 280 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2350 250 0 1 {name=l184 lab=vss}
T {10-90 edges under 1 ns into 150 fF at slow} 2400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 400 0 0 {name=MPtap2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 400 0 0 {name=l185 lab=tap2b}
C {devices/lab_pin.sym} 2350 430 0 0 {name=l186 lab=tap2}
C {devices/lab_pin.sym} 2350 370 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2350 400 0 1 {name=l188 lab=vdd}
T {twice the NMOS width for even edges} 2400 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 500 0 0 {name=MNtap2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 500 0 0 {name=l189 lab=tap2b}
C {devices/lab_pin.sym} 2350 470 0 0 {name=l190 lab=tap2}
C {devices/lab_pin.sym} 2350 530 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2350 500 0 1 {name=l192 lab=vss}
T {minimum, drives only a few gates} 2400 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 400 0 0 {name=MPp2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 400 0 0 {name=l193 lab=tap2}
C {devices/lab_pin.sym} 2870 430 0 0 {name=l194 lab=p2b}
C {devices/lab_pin.sym} 2870 370 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2870 400 0 1 {name=l196 lab=vdd}
T {twice the NMOS width for even edges} 2920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 500 0 0 {name=MNp2b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2830 500 0 0 {name=l197 lab=tap2}
C {devices/lab_pin.sym} 2870 470 0 0 {name=l198 lab=p2b}
C {devices/lab_pin.sym} 2870 530 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2870 500 0 1 {name=l200 lab=vss}
T {1.7x the true driver, its line carries the PMOS gates} 2920 490 0 0 0.2 0.2 {}
T {Delay to p2d} 3370 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3370 150 0 0 {name=MPlag2a
l=1.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3350 150 0 0 {name=l201 lab=tap2b}
C {devices/lab_pin.sym} 3390 180 0 0 {name=l202 lab=lag2a}
C {devices/lab_pin.sym} 3390 120 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 3390 150 0 1 {name=l204 lab=vdd}
T {half the NMOS length evens the two edges} 3440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3370 250 0 0 {name=MNlag2a
l=2.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3350 250 0 0 {name=l205 lab=tap2b}
C {devices/lab_pin.sym} 3390 220 0 0 {name=l206 lab=lag2a}
C {devices/lab_pin.sym} 3390 280 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3390 250 0 1 {name=l208 lab=vss}
T {2.8 um length sets the p2d delay} 3440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3890 150 0 0 {name=MPlag2b
l=1.4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 150 0 0 {name=l209 lab=lag2a}
C {devices/lab_pin.sym} 3910 180 0 0 {name=l210 lab=lag2b}
C {devices/lab_pin.sym} 3910 120 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 3910 150 0 1 {name=l212 lab=vdd}
T {half the NMOS length evens the two edges} 3960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3890 250 0 0 {name=MNlag2b
l=2.8u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 250 0 0 {name=l213 lab=lag2a}
C {devices/lab_pin.sym} 3910 220 0 0 {name=l214 lab=lag2b}
C {devices/lab_pin.sym} 3910 280 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3910 250 0 1 {name=l216 lab=vss}
T {2.8 um length sets the p2d delay} 3960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 150 0 0 {name=MPlag2c
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4390 150 0 0 {name=l217 lab=lag2b}
C {devices/lab_pin.sym} 4430 180 0 0 {name=l218 lab=lag2c}
C {devices/lab_pin.sym} 4430 120 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 4430 150 0 1 {name=l220 lab=vdd}
T {twice the NMOS width for even edges} 4480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4410 250 0 0 {name=MNlag2c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4390 250 0 0 {name=l221 lab=lag2b}
C {devices/lab_pin.sym} 4430 220 0 0 {name=l222 lab=lag2c}
C {devices/lab_pin.sym} 4430 280 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 4430 250 0 1 {name=l224 lab=vss}
T {minimum, so the slow input wastes little current} 4480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4930 150 0 0 {name=MPtap2db
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4910 150 0 0 {name=l225 lab=lag2c}
C {devices/lab_pin.sym} 4950 180 0 0 {name=l226 lab=tap2db}
C {devices/lab_pin.sym} 4950 120 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 4950 150 0 1 {name=l228 lab=vdd}
T {twice the NMOS width for even edges} 5000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4930 250 0 0 {name=MNtap2db
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4910 250 0 0 {name=l229 lab=lag2c}
C {devices/lab_pin.sym} 4950 220 0 0 {name=l230 lab=tap2db}
C {devices/lab_pin.sym} 4950 280 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 4950 250 0 1 {name=l232 lab=vss}
T {minimum, drives only a few gates} 5000 240 0 0 0.2 0.2 {}
T {Drivers for p2d and p2db} 5450 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 150 0 0 {name=MPp2d
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 150 0 0 {name=l233 lab=tap2db}
C {devices/lab_pin.sym} 5470 180 0 0 {name=l234 lab=p2d}
C {devices/lab_pin.sym} 5470 120 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 5470 150 0 1 {name=l236 lab=vdd}
T {twice the NMOS width for even edges} 5520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 250 0 0 {name=MNp2d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 250 0 0 {name=l237 lab=tap2db}
C {devices/lab_pin.sym} 5470 220 0 0 {name=l238 lab=p2d}
C {devices/lab_pin.sym} 5470 280 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 5470 250 0 1 {name=l240 lab=vss}
T {10-90 edges under 1 ns into 150 fF at slow} 5520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 400 0 0 {name=MPtap2d
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 400 0 0 {name=l241 lab=tap2db}
C {devices/lab_pin.sym} 5470 430 0 0 {name=l242 lab=tap2d}
C {devices/lab_pin.sym} 5470 370 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 5470 400 0 1 {name=l244 lab=vdd}
T {twice the NMOS width for even edges} 5520 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 500 0 0 {name=MNtap2d
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5430 500 0 0 {name=l245 lab=tap2db}
C {devices/lab_pin.sym} 5470 470 0 0 {name=l246 lab=tap2d}
C {devices/lab_pin.sym} 5470 530 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5470 500 0 1 {name=l248 lab=vss}
T {minimum, drives only a few gates} 5520 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5970 400 0 0 {name=MPp2db
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5950 400 0 0 {name=l249 lab=tap2d}
C {devices/lab_pin.sym} 5990 430 0 0 {name=l250 lab=p2db}
C {devices/lab_pin.sym} 5990 370 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 5990 400 0 1 {name=l252 lab=vdd}
T {twice the NMOS width for even edges} 6040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5970 500 0 0 {name=MNp2db
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5950 500 0 0 {name=l253 lab=tap2d}
C {devices/lab_pin.sym} 5990 470 0 0 {name=l254 lab=p2db}
C {devices/lab_pin.sym} 5990 530 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 5990 500 0 1 {name=l256 lab=vss}
T {1.7x the true driver, its line carries the PMOS gates} 6040 490 0 0 0.2 0.2 {}
T {Wire load estimates, removed once drawn} -450 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 800 0 0 {name=Cp1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -450 770 0 0 {name=l257 lab=p1}
C {devices/lab_pin.sym} -450 830 0 0 {name=l258 lab=vss}
T {wire estimate for a phase line} -380 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 70 800 0 0 {name=Cp1b model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 70 770 0 0 {name=l259 lab=p1b}
C {devices/lab_pin.sym} 70 830 0 0 {name=l260 lab=vss}
T {wire estimate for a phase line} 140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 590 800 0 0 {name=Cp1d model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 590 770 0 0 {name=l261 lab=p1d}
C {devices/lab_pin.sym} 590 830 0 0 {name=l262 lab=vss}
T {wire estimate for a phase line} 660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1110 800 0 0 {name=Cp1db model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1110 770 0 0 {name=l263 lab=p1db}
C {devices/lab_pin.sym} 1110 830 0 0 {name=l264 lab=vss}
T {wire estimate for a phase line} 1180 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -450 950 0 0 {name=Cp2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} -450 920 0 0 {name=l265 lab=p2}
C {devices/lab_pin.sym} -450 980 0 0 {name=l266 lab=vss}
T {wire estimate for a phase line} -380 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 70 950 0 0 {name=Cp2b model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 70 920 0 0 {name=l267 lab=p2b}
C {devices/lab_pin.sym} 70 980 0 0 {name=l268 lab=vss}
T {wire estimate for a phase line} 140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 590 950 0 0 {name=Cp2d model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 590 920 0 0 {name=l269 lab=p2d}
C {devices/lab_pin.sym} 590 980 0 0 {name=l270 lab=vss}
T {wire estimate for a phase line} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1110 950 0 0 {name=Cp2db model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1110 920 0 0 {name=l271 lab=p2db}
C {devices/lab_pin.sym} 1110 980 0 0 {name=l272 lab=vss}
T {wire estimate for a phase line} 1180 940 0 0 0.2 0.2 {}
