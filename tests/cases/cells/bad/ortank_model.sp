.subckt ortank_model a b
.model sw sw vt=0.5
cw1 a b 1f ; wire
.ends
