* ==========================================================================
* ortank_core.sp   complementary pairs, tuning bank and varactors
* ==========================================================================
.subckt ortank_core TP TN SP1 SP2 SN1 SN2 VTUNE
+ D0 D1 D2 D3 DB0 DB1 DB2 DB3 VGB VDD VSS

* ---- cross-coupled pairs ----------------------------------------------------
* The pairs have no tail, so VDDC sets the current. NMOS at L 0.2 gives the
* most gm per fF at slow (83 uS/fF, nmos_slow at 0.57 V); PMOS gains nothing
* from length (40 uS/fF at L 0.13, 25 at L 0.2, pmos_slow), so it stays short.
* At slow, code 15, the operating point gives gm 4.7 + 5.6 mS against about
* 2.9 mS of tank loss, a loop gain near 1.7.
xpp1      TP    TN    SP1   VDD  sg13_lv_pmos w=100u l=0.13u ng=20
+ as=20.5p ad=19p ps=118.2u pd=107.6u                          ; 2.2 uA/um, 44 uS/um at 0.57 V (pmos_slow)
xpp2      TN    TP    SP2   VDD  sg13_lv_pmos w=100u l=0.13u ng=20
+ as=20.5p ad=19p ps=118.2u pd=107.6u                          ; matched to xpp1
xpn1      TP    TN    SN1   VSS  sg13_lv_nmos w=40u l=0.2u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u                            ; 10.5 uA/um, 143 uS/um at 0.57 V (nmos_slow)
xpn2      TN    TP    SN2   VSS  sg13_lv_nmos w=40u l=0.2u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u                            ; matched to xpn1

* ---- fixed tank capacitor ---------------------------------------------------
* MIM share in the tank, so that F0 follows the cap corner as the source
* resonators do.
xcfix     TP    TN    cap_cmim w=6.34u l=6.34u                  ; 61 fF differential, F0 0.1% lower at code 0 for the alignment rows

* ---- switched bank, binary --------------------------------------------------
* Each bit is two series MIMs with an NMOS between them. The code inverters
* hold the switch drain and source at the inverse bit through rppd, so an off
* switch sits reverse biased and no bit draws static current. The two large
* bits take 5 kohm feeds, which cost under 3% of tank loss at 9 GHz, so that a
* code step settles as fast as the small bits do.
xcb0p     TP    BA0   cap_cmim w=4.000u l=4.000u                ; 24 fF, 12 fF differential step
xcb0n     TN    BB0   cap_cmim w=4.000u l=4.000u                ; matched to xcb0p
xsw0      BA0   D0    BB0   VSS  sg13_lv_nmos w=12u l=0.13u ng=4
+ as=3.18p ad=2.28p ps=20.12u pd=13.52u                        ; 55 ohm on at tt, bit Q 27 at 9 GHz
xrba0     BA0   DB0   VSS   rppd w=0.5u l=40u                   ; 21 kohm bias feed
xrbb0     BB0   DB0   VSS   rppd w=0.5u l=40u                   ; matched to xrba0
xcb1p     TP    BA1   cap_cmim w=5.657u l=5.657u                ; 48 fF, 24 fF differential step
xcb1n     TN    BB1   cap_cmim w=5.657u l=5.657u                ; matched to xcb1p
xsw1      BA1   D1    BB1   VSS  sg13_lv_nmos w=24u l=0.13u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u                        ; 27.5 ohm on at tt, bit Q 27 at 9 GHz
xrba1     BA1   DB1   VSS   rppd w=0.5u l=40u                   ; 21 kohm bias feed
xrbb1     BB1   DB1   VSS   rppd w=0.5u l=40u                   ; matched to xrba1
xcb2p     TP    BA2   cap_cmim w=8.000u l=8.000u                ; 96 fF, 48 fF differential step
xcb2n     TN    BB2   cap_cmim w=8.000u l=8.000u                ; matched to xcb2p
xsw2      BA2   D2    BB2   VSS  sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.92p ad=9.12p ps=63.64u pd=51.04u                       ; 13.8 ohm on at tt, bit Q 27 at 9 GHz
xrba2     BA2   DB2   VSS   rppd w=0.5u l=10u                   ; 5 kohm bias feed, settles the bit in 1.3 ns
xrbb2     BB2   DB2   VSS   rppd w=0.5u l=10u                   ; matched to xrba2
xcb3p     TP    BA3   cap_cmim w=11.314u l=11.314u              ; 192 fF, 96 fF differential step
xcb3n     TN    BB3   cap_cmim w=11.314u l=11.314u              ; matched to xcb3p
xsw3      BA3   D3    BB3   VSS  sg13_lv_nmos w=96u l=0.13u ng=12
+ as=20.64p ad=18.24p ps=117.2u pd=100.6u                      ; 6.88 ohm on at tt, bit Q 27 at 9 GHz
xrba3     BA3   DB3   VSS   rppd w=0.5u l=10u                   ; 5 kohm bias feed, settles the bit in 1.3 ns
xrbb3     BB3   DB3   VSS   rppd w=0.5u l=10u                   ; matched to xrba3

* ---- varactors --------------------------------------------------------------
* Inversion-mode PMOS with source and drain on VTUNE and the well on VDD. The
* gates are AC coupled and held at VGB, so the full 0.2 to 1.0 V of VTUNE
* reaches the channel whatever the tank's common mode. Below the gate feed's
* corner the feed's whole thermal noise sits on the gate and moves F0 through
* Kvco, so the feed is kept at 1.5 kohm, at the cost of about 6% more tank
* loss. The gates' DC level moves as the core starts and settles in 0.5 ns.
xccp      TP    VGP   cap_cmim w=11.5u l=11.5u                  ; 198 fF series capacitor
xccn      TN    VGN   cap_cmim w=11.5u l=11.5u                  ; matched to xccp
xvarp     VTUNE VGP   VTUNE VDD  sg13_lv_pmos w=30u l=0.5u ng=10
+ as=6.6p ad=5.7p ps=40.4u pd=33.8u                            ; fine range about 2 steps at tt
xvarn     VTUNE VGN   VTUNE VDD  sg13_lv_pmos w=30u l=0.5u ng=10
+ as=6.6p ad=5.7p ps=40.4u pd=33.8u                            ; matched to xvarp
xrvp      VGP   VGB   VSS   rppd w=0.5u l=2.65u                 ; 1.5 kohm from 260 ohm/sq on 0.512 um and 70 ohm an end, 0.5 ns with 340 fF
xrvn      VGN   VGB   VSS   rppd w=0.5u l=2.65u                 ; matched to xrvp

.ends ortank_core
