* ortank_good: a cell that keeps every rule (input of tests/test_cells.py)
* ng=5 w=10u: as=ad=2.2p ps=pd=14.2u; ng=4 w=8u: as=2.12p ad=1.52p ps=14.12u pd=9.52u
.subckt ortank_good tp tn vdd vss a b wn=10u
.param wf = 2u
xm1 tp tn vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm2 tp tn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* a comment line inside a continued instance
+ as=2.12p ad=1.52p
+ ps=14.12u pd=9.52u
xm3 tn tp vss vss sg13_lv_nmos w={wn} l=0.2u ng=5 as={wf*(0.34u+2*0.38u)} ad='wf*1.1u' ps=14.2u pd = 14.2u m=2
xm4 a b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 a b vdd vdd SG13_LV_PMOS W=4U L=0.13U NG=2 AS=1.36P AD=0.76P PS=9.36U PD=4.76U
xr1 a b vss rsil w=0.5u l=2u
xr2 a b vss rppd w=0.5u l=2u
xr3 a b vss rhigh w=0.5u l=2u
xc1 tp a cap_cmim w=10u l=10u
cw1 tp vss 3f ; wire load to the buffer
rw1 vdd a 0.5 ; wire, supply strap
cw2 tn vss
+ 3f $ estimated wire
xb1 tp tn vdd vss ortank_buffer
xb2 tp tn vdd vss ortank_buffer
.ends ortank_good
