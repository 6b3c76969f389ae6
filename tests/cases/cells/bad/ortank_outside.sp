cw0 a 0 1f ; wire, but outside the subcircuit
.subckt ortank_outside a b
cw1 a b 1f ; wire
.ends
