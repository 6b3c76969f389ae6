.subckt ortank_kit_res a b
xr1 a b rparasitic r=10
.ends
