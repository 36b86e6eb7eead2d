v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=inp dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=inn dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=outp dir=out}
B 5 57.5 7.5 62.5 12.5 {name=outn dir=out}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {@symname} -25 -55 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {inp} -35 -16 0 0 0.15 0.15 {}
T {inn} -35 4 0 0 0.15 0.15 {}
T {outp} 35 -16 0 1 0.15 0.15 {}
T {outn} 35 4 0 1 0.15 0.15 {}
T {vdd} -30 55 0 0 0.15 0.15 {}
T {vss} 10 55 0 0 0.15 0.15 {}
