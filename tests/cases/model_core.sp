* ortank_core in the extracted form, cut down to one element of each kind
.subckt ortank_core TP TN SP1 SP2 SN1 SN2 VTUNE D0 D1 D2 D3 DB0 DB1 DB2 DB3 VGB VDD VSS
X11 TP vgp cap_cmim l=11.5u w=11.5u
X40 TP TN cap_cmim l=6.3u w=6.3u
X54 TP ba0 cap_cmim l=4u w=4u
X112 ba0 DB0 VSS rppd l=40u w=0.5u
X134 vgp VGB VSS rppd l=12u w=0.5u
Cw0 TP VSS 1.85e-14
Cw1 TP SP1 1.32e-14
Cw2 ba3 vgp 4.4e-16
Cw3 ba1 net_n12_n69_95 3.6e-17
Cw4 SP1 SP2 1.49e-14
Rfloat0 net_n12_n69_95 0 1e15
XM0 ba0 D0 bb0 VSS sg13_lv_nmos l=0.13u pre_layout=0 w=3u
+ ad=7.95e-13 as=5.7e-13 m=4
XM1 SP1 TN TP VDD sg13_lv_pmos l=0.13u pre_layout=0 w=5u m=20
XM5 VTUNE vgp VTUNE VDD sg13_lv_pmos l=0.5u pre_layout=0 w=3u m=10
.ends ortank_core
