* zeros leave the areas to the kit's default: not explicit
.subckt ortank_default_area d g s
xm1 d g s s sg13_lv_nmos w=10u l=0.13u ng=5 as=0 ad=0 ps=0 pd=0
.ends
