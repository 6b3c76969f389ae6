.subckt ortank_hv_device d g s
xm1 d g s s sg13_hv_nmos w=10u l=0.45u ng=5
.ends
