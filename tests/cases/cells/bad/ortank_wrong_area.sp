* pd is 5% off, on a continuation line
.subckt ortank_wrong_area d g s
xm1 d g s s sg13_lv_pmos w=10u l=0.13u ng=5
+ as=2.2p ad=2.2p
+ ps=14.2u pd=14.91u
.ends
