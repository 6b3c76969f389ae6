* ng=4 with the odd-ng formula: as=ad=1.82p ps=pd=11.82u (the kit gives 2.12p 1.52p 14.12u 9.52u)
.subckt ortank_even_ng d g s
xm1 d g s s sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u
.ends
