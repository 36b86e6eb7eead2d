* Wide switch built from repeated transmission gates

* 2 x tgate: about 3.4 k at mid-rail at slow, so Cs1 settles below -80 dB in one phase
.subckt tgate2 a b en enb vdd vss
x1 a b en enb vdd vss tgate
x2 a b en enb vdd vss tgate
.ends tgate2
