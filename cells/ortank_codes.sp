* ==========================================================================
* ortank_codes.sp   bank code drivers
* ==========================================================================
.subckt ortank_codes CODE0 CODE1 CODE2 CODE3 D0 D1 D2 D3 DB0 DB1 DB2 DB3
+ ENI VDD VSS

* ---- power-down level ------------------------------------------------------
* With EN low the DB lines go to VSS, not VDD. Held at VDD they put the full
* supply across every off source-bank switch (96 um wide for bit 3) and drew
* 4.2 uA at fast, code 0.
xino      OFF   ENI   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xipo      OFF   ENI   VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; drives eight gates

* ---- local enable for the D stages -----------------------------------------
* The NAND inputs take a copy of ENI made here, because their gates on ENI
* itself delayed RAIL_OK by 30 ps and start-up by 37 ps at slow.
xinn      ON    OFF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xipn      ON    OFF   VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; drives eight gates

* ---- code inverters ---------------------------------------------------------
* Leakage sets the size: 2 nA at fast for NMOS w 0.5 L 0.13 (off_nmos_fast),
* 0.9 nA for PMOS w 0.5 L 0.2 (off_pmos_fast). D comes from its own
* inverter pair, not from DB: the source banks load DB through on switches,
* and a D taken from DB closes a loop that can latch the bit in the wrong
* state.
* The D stage's input is a NAND of CODE and ON, so every D line sits at VSS
* in power-down whatever the code. With D following CODE, the on switches'
* gate leakage drew 340 nA more at fast, code 15 than at code 0. At code 15
* every D line rises at wake-up. Bit 3 drives about 670 um of switch gates and
* reached 99.9% of VDD 13.6 ns after EN in the wake-up testbench at slow,
* code 15, ahead of RAIL_OK at 16.7 ns.
xinb0     DBD0  CODE0 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; bias line, leakage bound
xing0     DBD0  OFF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; holds the line low in power-down
xipb0     DBM0  CODE0 VDD   VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; stacked, twice the single device
xipg0     DBD0  OFF   DBM0  VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; enable in the stack
xinx0     DXM0  CODE0 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xine0     DX0   ON    DXM0  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; enable in the stack, 2 nA off at fast
xipx0     DX0   CODE0 VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; leakage bound
xipe0     DX0   ON    VDD   VDD  sg13_lv_pmos w=0.5u l=0.2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; parks D low in power-down
xind0     D0    DX0   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; gate line, 8 nA off at fast
xipd0     D0    DX0   VDD   VDD  sg13_lv_pmos w=4u l=0.2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; gate line, 0.7 ns into 300 fF
xinb1     DBD1  CODE1 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; bias line, leakage bound
xing1     DBD1  OFF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; holds the line low in power-down
xipb1     DBM1  CODE1 VDD   VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; stacked, twice the single device
xipg1     DBD1  OFF   DBM1  VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; enable in the stack
xinx1     DXM1  CODE1 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xine1     DX1   ON    DXM1  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; enable in the stack, 2 nA off at fast
xipx1     DX1   CODE1 VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; leakage bound
xipe1     DX1   ON    VDD   VDD  sg13_lv_pmos w=0.5u l=0.2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; parks D low in power-down
xind1     D1    DX1   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; gate line, 8 nA off at fast
xipd1     D1    DX1   VDD   VDD  sg13_lv_pmos w=4u l=0.2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; gate line, 0.7 ns into 300 fF
xinb2     DBD2  CODE2 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; bias line, leakage bound
xing2     DBD2  OFF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; holds the line low in power-down
xipb2     DBM2  CODE2 VDD   VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; stacked, twice the single device
xipg2     DBD2  OFF   DBM2  VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; enable in the stack
xinx2     DXM2  CODE2 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xine2     DX2   ON    DXM2  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; enable in the stack, 2 nA off at fast
xipx2     DX2   CODE2 VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; leakage bound
xipe2     DX2   ON    VDD   VDD  sg13_lv_pmos w=0.5u l=0.2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; parks D low in power-down
xind2     D2    DX2   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; gate line, 8 nA off at fast
xipd2     D2    DX2   VDD   VDD  sg13_lv_pmos w=4u l=0.2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; gate line, 0.7 ns into 300 fF
xinb3     DBD3  CODE3 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; bias line, leakage bound
xing3     DBD3  OFF   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; holds the line low in power-down
xipb3     DBM3  CODE3 VDD   VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; stacked, twice the single device
xipg3     DBD3  OFF   DBM3  VDD  sg13_lv_pmos w=8u l=0.2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; enable in the stack
xinx3     DXM3  CODE3 VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; leakage bound
xine3     DX3   ON    DXM3  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; enable in the stack, 2 nA off at fast
xipx3     DX3   CODE3 VDD   VDD  sg13_lv_pmos w=1u l=0.2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; leakage bound
xipe3     DX3   ON    VDD   VDD  sg13_lv_pmos w=0.5u l=0.2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                          ; parks D low in power-down
xind3     D3    DX3   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; gate line, 8 nA off at fast
xipd3     D3    DX3   VDD   VDD  sg13_lv_pmos w=4u l=0.2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; gate line, 0.7 ns into 300 fF

* ---- off-state level of the bank lines -------------------------------------
* An off switch sees its DB level plus the tank swing coupled through its bank
* capacitor, so DB taken at VDD put 1.9 V across gate and drain at fast. Each
* DB line is divided to about 0.55 VDD while the macro runs. The divider's foot
* is switched by ENI, and in power-down the bias gate holds the line at VSS,
* so it draws nothing. The divider is stiff because the lines must settle to
* the bank's off capacitance within the wake-up: at 15 kohm the frequency at
* READY was still 1400 ppm off at code 0.
xrds0     DBD0  DB0   VSS   rppd w=1u l=10u                   ; 2.6 kohm, divider top
xrdp0     DB0   DF0   VSS   rppd w=1u l=12u                   ; 3.1 kohm, about 200 uA while high
xdf0      DF0   ENI   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; divider foot, 8 nA off at fast
xrds1     DBD1  DB1   VSS   rppd w=1u l=10u                   ; matched to xrds0
xrdp1     DB1   DF1   VSS   rppd w=1u l=12u                   ; matched to xrdp0
xdf1      DF1   ENI   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; matched to xdf0
xrds2     DBD2  DB2   VSS   rppd w=1u l=10u                   ; matched to xrds0
xrdp2     DB2   DF2   VSS   rppd w=1u l=12u                   ; matched to xrdp0
xdf2      DF2   ENI   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; matched to xdf0
xrds3     DBD3  DB3   VSS   rppd w=1u l=10u                   ; matched to xrds0
xrdp3     DB3   DF3   VSS   rppd w=1u l=12u                   ; matched to xrdp0
xdf3      DF3   ENI   VSS   VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                          ; matched to xdf0

.ends ortank_codes
