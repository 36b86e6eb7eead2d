* The cells of bench amp
* integ1_core, extracted by Magic
.subckt integ1_core a b
.ends
