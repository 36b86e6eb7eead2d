* The cells of bench clkgen
* clkgen
.subckt clkgen a b
.ends
