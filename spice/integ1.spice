* First integrator: the drawn core with its summing nodes joined

.subckt integ1 inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss
xcore inp inn outp outn d db p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm bias vdd vss xp xn xp xn cm
+ integ1_core
.ends integ1
