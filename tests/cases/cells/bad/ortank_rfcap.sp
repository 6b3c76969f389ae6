.subckt ortank_rfcap a b vss
xc1 a b vss cap_rfcmim w=10u l=10u
.ends
