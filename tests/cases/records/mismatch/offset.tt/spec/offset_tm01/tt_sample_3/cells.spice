* The cells of bench offset_tm01
.subckt groca_core a b
r1 a b 1k
.ends
