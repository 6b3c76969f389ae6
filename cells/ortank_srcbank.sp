* ==========================================================================
* ortank_srcbank.sp   source-node capacitor bank for harmonic tracking
* ==========================================================================
.subckt ortank_srcbank S1 S2 D0 D1 D2 D3 DB0 DB1 DB2 DB3 VSS

* ---- fixed part -------------------------------------------------------------
* The differential capacitor carries no common-mode current, so it trims the
* 3F0 resonance against the 2F0 and 4F0 ones. Its share stays near 0.1.
xcdiff    S1    S2    cap_cmim w=3u l=3u                           ; 13.5 fF
xcfix1    S1    VSS   cap_cmim w=7.6u l=7.6u                       ; 87 fF, with the pair's source capacitance
xcfix2    S2    VSS   cap_cmim w=7.6u l=7.6u                       ; matched to xcfix1

* ---- switched part, binary ---------------------------------------------------
* The bank's steps follow the tank bank's, so the source resonances move with
* F0 from code to code. Switches hold at the inverse bit through rppd when off.
xcs10     S1    N10   cap_cmim w=2.150u l=2.150u                 ; 6.93 fF
xss10     N10   D0    VSS   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; 165 ohm on at tt
xrs10     N10   DB0   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs11     S1    N11   cap_cmim w=3.041u l=3.041u                 ; 13.9 fF
xss11     N11   D1    VSS   VSS  sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; 82.5 ohm on at tt
xrs11     N11   DB1   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs12     S1    N12   cap_cmim w=4.300u l=4.300u                 ; 27.7 fF
xss12     N12   D2    VSS   VSS  sg13_lv_nmos w=16u l=0.13u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u                        ; 41.2 ohm on at tt
xrs12     N12   DB2   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs13     S1    N13   cap_cmim w=6.081u l=6.081u                 ; 55.4 fF
xss13     N13   D3    VSS   VSS  sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u                        ; 20.6 ohm on at tt
xrs13     N13   DB3   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs20     S2    N20   cap_cmim w=2.150u l=2.150u                 ; 6.93 fF
xss20     N20   D0    VSS   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                          ; 165 ohm on at tt
xrs20     N20   DB0   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs21     S2    N21   cap_cmim w=3.041u l=3.041u                 ; 13.9 fF
xss21     N21   D1    VSS   VSS  sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                         ; 82.5 ohm on at tt
xrs21     N21   DB1   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs22     S2    N22   cap_cmim w=4.300u l=4.300u                 ; 27.7 fF
xss22     N22   D2    VSS   VSS  sg13_lv_nmos w=16u l=0.13u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u                        ; 41.2 ohm on at tt
xrs22     N22   DB2   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed
xcs23     S2    N23   cap_cmim w=6.081u l=6.081u                 ; 55.4 fF
xss23     N23   D3    VSS   VSS  sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u                        ; 20.6 ohm on at tt
xrs23     N23   DB3   VSS   rppd w=0.5u l=40u                         ; 21 kohm bias feed

.ends ortank_srcbank
