* ==========================================================================
* ortank_srcbank.sp   source-node capacitor bank for harmonic tracking
* ==========================================================================
.subckt ortank_srcbank S1 S2 D0 D1 D2 D3 DB0 DB1 DB2 DB3 VSS
+ wfix=7.1u wdiff=3.2u se=0.55 dif=0.45 ws=1

* ---- fixed part -------------------------------------------------------------
* The differential capacitor carries no common-mode current, so it trims the
* 3F0 resonance against the 2F0 and 4F0 ones. Its share of the fixed
* differential capacitance stays under 0.3.
xcdiff    S1    S2    cap_cmim w={wdiff} l={wdiff}                 ; 1.5 fF/um2, 15 fF at 3.2 um
xcfix1    S1    VSS   cap_cmim w={wfix} l={wfix}                   ; 76 fF at 7.1 um, with the pair's source capacitance
xcfix2    S2    VSS   cap_cmim w={wfix} l={wfix}                   ; matched to xcfix1

* ---- switched part, binary ---------------------------------------------------
* Each bit has a single-ended pair, scaled by se, and a differential pair,
* scaled by dif. A single-ended step moves the common-mode resonance further
* than F0 moves, and a differential step moves the differential one alone, so
* each side takes the split that lets both follow F0 from code to code.
* Switches hold at the inverse bit through rppd when off. Their widths scale
* with ws, to hold up the bits' Q as se and dif grow, and the on resistances
* below are at ws 1.
xcs10     S1    N10   cap_cmim w={2.150u*sqrt(se)} l={2.150u*sqrt(se)} ; 6.93 fF at se 1
xss10     N10   D0    VSS   VSS  sg13_lv_nmos w={4u*ws} l=0.13u ng=2
+ as={1.36p*ws} ad={0.76p*ws} ps={9.36u*ws} pd={4.76u*ws}      ; 165 ohm on at tt
xrs10     N10   DB0   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xcs20     S2    N20   cap_cmim w={2.150u*sqrt(se)} l={2.150u*sqrt(se)} ; matched to xcs10
xss20     N20   D0    VSS   VSS  sg13_lv_nmos w={4u*ws} l=0.13u ng=2
+ as={1.36p*ws} ad={0.76p*ws} ps={9.36u*ws} pd={4.76u*ws}      ; matched to xss10
xrs20     N20   DB0   VSS   rppd w=0.5u l=40u                 ; matched to xrs10
xcd10     S1    NA0   cap_cmim w={2.150u*sqrt(dif)} l={2.150u*sqrt(dif)} ; 6.93 fF at dif 1
xcd20     S2    NB0   cap_cmim w={2.150u*sqrt(dif)} l={2.150u*sqrt(dif)} ; matched to xcd10
xsd0      NA0   D0    NB0   VSS  sg13_lv_nmos w={4u*ws} l=0.13u ng=2
+ as={1.36p*ws} ad={0.76p*ws} ps={9.36u*ws} pd={4.76u*ws}      ; series switch, as xss10
xrda0     NA0   DB0   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xrdb0     NB0   DB0   VSS   rppd w=0.5u l=40u                 ; matched to xrda0
xcs11     S1    N11   cap_cmim w={3.041u*sqrt(se)} l={3.041u*sqrt(se)} ; 13.9 fF at se 1
xss11     N11   D1    VSS   VSS  sg13_lv_nmos w={8u*ws} l=0.13u ng=4
+ as={2.12p*ws} ad={1.52p*ws} ps={14.12u*ws} pd={9.52u*ws}     ; 82.5 ohm on at tt
xrs11     N11   DB1   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xcs21     S2    N21   cap_cmim w={3.041u*sqrt(se)} l={3.041u*sqrt(se)} ; matched to xcs11
xss21     N21   D1    VSS   VSS  sg13_lv_nmos w={8u*ws} l=0.13u ng=4
+ as={2.12p*ws} ad={1.52p*ws} ps={14.12u*ws} pd={9.52u*ws}     ; matched to xss11
xrs21     N21   DB1   VSS   rppd w=0.5u l=40u                 ; matched to xrs11
xcd11     S1    NA1   cap_cmim w={3.041u*sqrt(dif)} l={3.041u*sqrt(dif)} ; 13.9 fF at dif 1
xcd21     S2    NB1   cap_cmim w={3.041u*sqrt(dif)} l={3.041u*sqrt(dif)} ; matched to xcd11
xsd1      NA1   D1    NB1   VSS  sg13_lv_nmos w={8u*ws} l=0.13u ng=4
+ as={2.12p*ws} ad={1.52p*ws} ps={14.12u*ws} pd={9.52u*ws}     ; series switch, as xss11
xrda1     NA1   DB1   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xrdb1     NB1   DB1   VSS   rppd w=0.5u l=40u                 ; matched to xrda1
xcs12     S1    N12   cap_cmim w={4.300u*sqrt(se)} l={4.300u*sqrt(se)} ; 27.7 fF at se 1
xss12     N12   D2    VSS   VSS  sg13_lv_nmos w={16u*ws} l=0.13u ng=8
+ as={3.64p*ws} ad={3.04p*ws} ps={23.64u*ws} pd={19.04u*ws}    ; 41.2 ohm on at tt
xrs12     N12   DB2   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xcs22     S2    N22   cap_cmim w={4.300u*sqrt(se)} l={4.300u*sqrt(se)} ; matched to xcs12
xss22     N22   D2    VSS   VSS  sg13_lv_nmos w={16u*ws} l=0.13u ng=8
+ as={3.64p*ws} ad={3.04p*ws} ps={23.64u*ws} pd={19.04u*ws}    ; matched to xss12
xrs22     N22   DB2   VSS   rppd w=0.5u l=40u                 ; matched to xrs12
xcd12     S1    NA2   cap_cmim w={4.300u*sqrt(dif)} l={4.300u*sqrt(dif)} ; 27.7 fF at dif 1
xcd22     S2    NB2   cap_cmim w={4.300u*sqrt(dif)} l={4.300u*sqrt(dif)} ; matched to xcd12
xsd2      NA2   D2    NB2   VSS  sg13_lv_nmos w={16u*ws} l=0.13u ng=8
+ as={3.64p*ws} ad={3.04p*ws} ps={23.64u*ws} pd={19.04u*ws}    ; series switch, as xss12
xrda2     NA2   DB2   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xrdb2     NB2   DB2   VSS   rppd w=0.5u l=40u                 ; matched to xrda2
xcs13     S1    N13   cap_cmim w={6.081u*sqrt(se)} l={6.081u*sqrt(se)} ; 55.4 fF at se 1
xss13     N13   D3    VSS   VSS  sg13_lv_nmos w={32u*ws} l=0.13u ng=16
+ as={6.68p*ws} ad={6.08p*ws} ps={42.68u*ws} pd={38.08u*ws}    ; 20.6 ohm on at tt
xrs13     N13   DB3   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xcs23     S2    N23   cap_cmim w={6.081u*sqrt(se)} l={6.081u*sqrt(se)} ; matched to xcs13
xss23     N23   D3    VSS   VSS  sg13_lv_nmos w={32u*ws} l=0.13u ng=16
+ as={6.68p*ws} ad={6.08p*ws} ps={42.68u*ws} pd={38.08u*ws}    ; matched to xss13
xrs23     N23   DB3   VSS   rppd w=0.5u l=40u                 ; matched to xrs13
xcd13     S1    NA3   cap_cmim w={6.081u*sqrt(dif)} l={6.081u*sqrt(dif)} ; 55.4 fF at dif 1
xcd23     S2    NB3   cap_cmim w={6.081u*sqrt(dif)} l={6.081u*sqrt(dif)} ; matched to xcd13
xsd3      NA3   D3    NB3   VSS  sg13_lv_nmos w={32u*ws} l=0.13u ng=16
+ as={6.68p*ws} ad={6.08p*ws} ps={42.68u*ws} pd={38.08u*ws}    ; series switch, as xss13
xrda3     NA3   DB3   VSS   rppd w=0.5u l=40u                 ; 21 kohm bias feed
xrdb3     NB3   DB3   VSS   rppd w=0.5u l=40u                 ; matched to xrda3

.ends ortank_srcbank
