.subckt ortank_two_subckt a b
cw1 a b 1f ; wire
.ends
.subckt ortank_other a b
cw1 a b 1f ; wire
.ends
