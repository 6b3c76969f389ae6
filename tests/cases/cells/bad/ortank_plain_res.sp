.subckt ortank_plain_res a b
r1 a b 1k
.ends
