.subckt ortank_mult a b vdd vss
xb1 a b vdd vss ortank_buffer m=2
.ends
