.subckt ortank_plain_cap a b
c1 a b 10f ; bank capacitor
.ends
