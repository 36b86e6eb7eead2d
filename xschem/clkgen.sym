v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 60 -70 80 -70 {}
T {p1} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=p1 dir=out}
L 4 60 -50 80 -50 {}
T {p1b} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=p1b dir=out}
L 4 60 -30 80 -30 {}
T {p1d} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=p1d dir=out}
L 4 60 -10 80 -10 {}
T {p1db} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=p1db dir=out}
L 4 60 10 80 10 {}
T {p2} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=p2 dir=out}
L 4 60 30 80 30 {}
T {p2b} 55 24 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=p2b dir=out}
L 4 60 50 80 50 {}
T {p2d} 55 44 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=p2d dir=out}
L 4 60 70 80 70 {}
T {p2db} 55 64 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=p2db dir=out}
L 4 0 -110 0 -90 {}
T {vdd} 5 -88 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 90 0 110 {}
T {vss} 5 76 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} 65 -110 0 0 0.2 0.2 {}
