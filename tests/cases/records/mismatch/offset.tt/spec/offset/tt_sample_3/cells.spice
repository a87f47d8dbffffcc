* The cells of bench offset
.subckt groca_core a b
r1 a b 1k
.ends
