.subckt ortank_plain_res_comment a b
r1 a b 1k ; bias resistor
.ends
