.subckt ortank_inductor a b
l1 a b 1n
.ends
