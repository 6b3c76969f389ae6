* ==========================================================================
* ortank_detector.sp   amplitude detector with replica and reset
* ==========================================================================
.subckt ortank_detector TP TN DET REF ARM RAIL_OK ENI ENB NBIAS VDD VSS

* ---- bias ------------------------------------------------------------------
xmref     pgate    NBIAS    refsw    VSS  sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; 10 uA, 1 finger against IREF's 5
xmrefsw   refsw    ENI      VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; enable
xmpdiode  pgate    pgate    VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 2.5 uA/um, 0.59 V (pmos_slow)
xmpoff    pgate    ENI      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; mirror off in sleep
xmpbias   gbias    pgate    VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 10 uA into the gate bias
* The gate bias is a rectifier device's Vgs at its own density plus
* 10 uA through xrbias, so DET and REF rest at that IR drop (0.27 V).
xrbias    gbias    bdiode   VSS           rppd w=0.5u l=57u       ; 29 kohm, sink headroom
xmbdiode  bdiode   bdiode   VSS      VSS  sg13_lv_nmos w=20u l=0.3u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u                               ; 10 rectifier copies, 0.5 uA/um
xmpsink   sgate    pgate    VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 10 uA into the sink diode
xmsdiode  sgate    sgate    VSS      VSS  sg13_lv_nmos w=20u l=2u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u                               ; 1 uA a finger
xmsoff    sgate    ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; sinks off in sleep

* ---- rectifier and replica -------------------------------------------------
* The follower drains are switched because L 0.3 NMOS leaks 21 nA/um
* at fast (off_nmos_fast).
xmdrain   fdrain   ENB      VDD      VDD  sg13_lv_pmos w=4u l=0.3u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; follower supply, 1 nA/um off
xma       fdrain   gatea    DET      VSS  sg13_lv_nmos w=2u l=0.3u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; 1 uA/um, 0.41 V (nmos_slow)
xmb       fdrain   gateb    DET      VSS  sg13_lv_nmos w=2u l=0.3u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; matched to xma
xmc       fdrain   gatec    REF      VSS  sg13_lv_nmos w=2u l=0.3u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; replica, matched to xma
* Every gate takes two 3 fF units, the replica one from each side, so
* all three gates see one coupling ratio and one time constant for the
* common-mode step. A tank node carries three units, two in series with
* a gate and one to the replica's quiet gate.
xca1      TP       gatea                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
xca2      TP       gatea                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
xcb1      TN       gateb                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
xcb2      TN       gateb                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
xcc1      TP       gatec                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
xcc2      TN       gatec                  cap_cmim w=1.414u l=1.414u ; 3 fF unit
cplatea   gatea    VSS                    0.7f                    ; wire and bottom-plate estimate, two units
cplateb   gateb    VSS                    0.7f                    ; wire and bottom-plate estimate, two units
cplatec   gatec    VSS                    0.7f                    ; wire and bottom-plate estimate, two units
xra       gbias    gatea    VSS           rhigh w=0.5u l=18u      ; 59 kohm, 0.6 ns at the gate
xrb       gbias    gateb    VSS           rhigh w=0.5u l=18u      ; matched to xra
xrc       gbias    gatec    VSS           rhigh w=0.5u l=18u      ; matched to xra

* ---- hold and sinks --------------------------------------------------------
xmsinkd   DET      sgate    VSS      VSS  sg13_lv_nmos w=8u l=2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; 4 uA, 2 uA per rectifier device
xmsinkr   REF      sgate    VSS      VSS  sg13_lv_nmos w=4u l=2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 2 uA, same density
xcholdd   DET      VSS                    cap_cmim w=4.83u l=4.83u ; 35 fF, 1.7 ns worst decay
* REF holds half of DET's load, counting the comparator input on each.
xcholdr   REF      VSS                    cap_cmim w=3u l=3u      ; 13.5 fF
xmdoff    DET      ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; DET low in sleep
xmroff    REF      ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; REF low in sleep

* ---- reset -----------------------------------------------------------------
* The short is 2 um so that DET stays within 14 mV of REF through the
* reset at slow with 0.7 V on the tank. The half-size dummies turn on
* one gate delay after the short turns off and take back its channel
* and overlap charge. Without them DET would sit several mV above REF
* after release, because the two nodes differ in capacitance.
xmshort   DET      reset    REF      VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; DET to REF in reset
xmdumd    DET      ARM      DET      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; dummy, half of xmshort
xmdumr    REF      ARM      REF      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; dummy, half of xmshort

* ---- reset timer -----------------------------------------------------------
* The delay cap charges from the detector's own bias, so a late NBIAS
* stretches the reset along with the detector's time constant. The reset
* also covers the settling of the tank's bias after the core starts, so
* ARM, which gates READY in the comparator, rises only after it. With
* 80 fF it ends about 15 ns after RAIL_OK at tt.
xmna      railb    RAIL_OK  VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; RAIL_OK nand ENI
xmnb      railb    ENI      VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; RAIL_OK nand ENI
xmnc      railb    RAIL_OK  railn    VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; RAIL_OK nand ENI
xmnd      railn    ENI      VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; RAIL_OK nand ENI
xmtsrc    tsrc     pgate    VDD      VDD  sg13_lv_pmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; 5 uA charge current
xmtchg    delay    railb    tsrc     VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; charge while RAIL_OK high
xmtdis    delay    railb    VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; discharge at once
xcdelay   delay    VSS                    cap_cmim w=7.3u l=7.3u  ; 80 fF, reset and settling hold-off
xmi1p     reset1   delay    VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; reset while delay is low
xmi1n     reset1   delay    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; reset while delay is low
xmi2p     resetb   reset1   VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; buffer
xmi2n     resetb   reset1   VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; buffer
xmi3p     reset    resetb   VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; short drive
xmi3n     reset    resetb   VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; short drive
xmi4p     ARM      reset    VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; dummy drive and ARM, after the short
xmi4n     ARM      reset    VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; dummy drive and ARM, after the short

.ends ortank_detector
