v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=inn dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=outn dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {@symname} -25 -65 0 0 0.2 0.2 {}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {inp} -35 -26 0 0 0.15 0.15 {}
T {inn} -35 -6 0 0 0.15 0.15 {}
T {clk} -35 14 0 0 0.15 0.15 {}
T {outp} 35 -26 0 1 0.15 0.15 {}
T {outn} 35 -6 0 1 0.15 0.15 {}
T {vdd} -30 65 0 0 0.15 0.15 {}
T {vss} 10 65 0 0 0.15 0.15 {}
