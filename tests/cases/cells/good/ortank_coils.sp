* ortank_coils: the lumped coil model may use L, K and R (input of tests/test_cells.py)
.subckt ortank_coils tp tn ct2 sp1 sp2 ct3 sn1 sn2
l1 tp x1 0.6n
r1 x1 tn 3.1
l2a ct2 sp1 0.2n
l2b ct2 sp2 0.2n
r2a sp1 y1 1
r2b sp2 y2 1
l3a ct3 sn1 0.2n
l3b ct3 sn2 0.2n
k12a l1 l2a 0.4
k13a l1 l3a 0.4
cw1 tp 0 2f ; wire to the core
.ends ortank_coils
