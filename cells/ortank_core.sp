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
* code step settles as fast as the small bits do. The LSB step is 13.8 fF, which
* puts the bottom of the band about 2% under its limit at fast and leaves the
* top where it was. A larger L1 would have moved both edges.
xcb0p     TP    BA0   cap_cmim w=4.290u l=4.290u                ; 27.6 fF, 13.8 fF differential step
xcb0n     TN    BB0   cap_cmim w=4.290u l=4.290u                ; matched to xcb0p
xsw0      BA0   D0    BB0   VSS  sg13_lv_nmos w=13.8u l=0.13u ng=4
+ as=3.657p ad=2.622p ps=22.82u pd=15.32u                      ; 48 ohm on at tt, bit Q 27 at 9 GHz
xrba0     BA0   DB0   VSS   rppd w=0.5u l=40u                   ; 21 kohm bias feed
xrbb0     BB0   DB0   VSS   rppd w=0.5u l=40u                   ; matched to xrba0
xcb1p     TP    BA1   cap_cmim w=6.065u l=6.065u                ; 55 fF, 27.6 fF differential step
xcb1n     TN    BB1   cap_cmim w=6.065u l=6.065u                ; matched to xcb1p
xsw1      BA1   D1    BB1   VSS  sg13_lv_nmos w=27.6u l=0.13u ng=6
+ as=6.624p ad=5.244p ps=39.68u pd=29.88u                      ; 24 ohm on at tt, bit Q 27 at 9 GHz
xrba1     BA1   DB1   VSS   rppd w=0.5u l=40u                   ; 21 kohm bias feed
xrbb1     BB1   DB1   VSS   rppd w=0.5u l=40u                   ; matched to xrba1
xcb2p     TP    BA2   cap_cmim w=8.580u l=8.580u                ; 110 fF, 55 fF differential step
xcb2n     TN    BB2   cap_cmim w=8.580u l=8.580u                ; matched to xcb2p
xsw2      BA2   D2    BB2   VSS  sg13_lv_nmos w=55.2u l=0.13u ng=8
+ as=12.56p ad=10.49p ps=72.64u pd=58.24u                      ; 12 ohm on at tt, bit Q 27 at 9 GHz
xrba2     BA2   DB2   VSS   rppd w=0.5u l=10u                   ; 5 kohm bias feed, settles the bit in 1.3 ns
xrbb2     BB2   DB2   VSS   rppd w=0.5u l=10u                   ; matched to xrba2
xcb3p     TP    BA3   cap_cmim w=12.135u l=12.135u              ; 221 fF, 110 fF differential step
xcb3n     TN    BB3   cap_cmim w=12.135u l=12.135u              ; matched to xcb3p
xsw3      BA3   D3    BB3   VSS  sg13_lv_nmos w=110.4u l=0.13u ng=12
+ as=23.74p ad=20.98p ps=134u pd=115u                         ; 6 ohm on at tt, bit Q 27 at 9 GHz
xrba3     BA3   DB3   VSS   rppd w=0.5u l=10u                   ; 5 kohm bias feed, settles the bit in 1.3 ns
xrbb3     BB3   DB3   VSS   rppd w=0.5u l=10u                   ; matched to xrba3

* ---- varactors --------------------------------------------------------------
* Inversion-mode PMOS with source and drain on VTUNE and the well on VDD. The
* gates are AC coupled and held at VGB, so the full 0.2 to 1.0 V of VTUNE
* reaches the channel whatever the tank's common mode. Below the gate feed's
* corner the feed's whole thermal noise sits on the gate and moves F0 through
* Kvco, so the feed is kept at 1.5 kohm, at the cost of about 6% more tank
* loss. The gates' DC level moves as the core starts and settles in 0.4 ns.
xccp      TP    VGP   cap_cmim w=10.05u l=10.05u                ; 152 fF series capacitor, scaled with the varactor
xccn      TN    VGN   cap_cmim w=10.05u l=10.05u                ; matched to xccp
xvarp     VTUNE VGP   VTUNE VDD  sg13_lv_pmos w=23u l=0.5u ng=10
+ as=5.06p ad=4.37p ps=32u pd=26.8u                            ; fine range 1.57 steps at tt, 1.45 at fast, worst code
xvarn     VTUNE VGN   VTUNE VDD  sg13_lv_pmos w=23u l=0.5u ng=10
+ as=5.06p ad=4.37p ps=32u pd=26.8u                            ; matched to xvarp
xrvp      VGP   VGB   VSS   rppd w=0.5u l=2.65u                 ; 1.5 kohm from 260 ohm/sq on 0.512 um and 70 ohm an end, 0.4 ns with 260 fF
xrvn      VGN   VGB   VSS   rppd w=0.5u l=2.65u                 ; matched to xrvp

.ends ortank_core
