.subckt ortank_no_ends a b
cw1 a b 1f ; wire
