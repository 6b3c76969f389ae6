* ==========================================================================
* ortank_buffer.sp   CML output buffer, AC-coupled to the tank
* ==========================================================================
.subckt ortank_buffer TP TN OUTP OUTN ENI ENB NBIAS VDD VSS

* ---- bias ------------------------------------------------------------------
xmref     pgate    NBIAS    refsw    VSS  sg13_lv_nmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 20 uA, 2 fingers against IREF's 5
xmrefsw   refsw    ENI      VSS      VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; enable
xmpdiode  pgate    pgate    VDD      VDD  sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; 2.5 uA/um, 0.59 V (pmos_slow)
xmpoff    pgate    ENI      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; mirror off in sleep
xmpmir    tgate    pgate    VDD      VDD  sg13_lv_pmos w=40u l=0.5u ng=20
+ as=8.2p ad=7.6p ps=52.2u pd=47.6u                               ; 100 uA, 5x the diode
* The drop puts the diode's drain near the tail's drain voltage at slow,
* so the 18:1 tail ratio holds there without a cascode.
xrdrop    tgate    tdrain   VSS           rppd w=0.5u l=4.8u      ; 2.6 kohm, 0.26 V at 100 uA
xmtdiode  tdrain   tgate    tdsw     VSS  sg13_lv_nmos w=10u l=0.5u ng=5
+ as=2.2p ad=2.2p ps=14.2u pd=14.2u                               ; 10 uA/um, 0.52 V (nmos_slow)
xmtdsw    tdsw     ENI      VSS      VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; tail switch copy, 1:14
xmtoff    tgate    ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; tail gate low in sleep

* ---- gate bias -------------------------------------------------------------
* The pair gates sit at VDD while enabled. The on device's source follows
* its gate, so the coupled swing above VDD does not raise its Vgs.
* In sleep the gates go to VSS, which keeps the tail node from charging
* through a subthreshold pair for hundreds of ns after a burst.
xmgbp     gbias    ENB      VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; gate bias at VDD
xmgbn     gbias    ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; gate bias at VSS in sleep
xrbp      gbias    gatep    VSS           rhigh w=0.5u l=7.4u     ; 24 kohm, 1 ns with the gate node
xrbn      gbias    gaten    VSS           rhigh w=0.5u l=7.4u     ; matched to xrbp

* ---- input coupling --------------------------------------------------------
xccp      TP       gatep                  cap_cmim w=4.5u l=4.5u  ; 30 fF, top plate on the tank
xccn      TN       gaten                  cap_cmim w=4.5u l=4.5u  ; matched to xccp
cplatep   gatep    VSS                    0.9f                    ; wire and bottom-plate estimate of xccp
cplaten   gaten    VSS                    0.9f                    ; wire and bottom-plate estimate of xccn

* ---- pair and loads --------------------------------------------------------
xmp       OUTN     gatep    tail     VSS  sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u                           ; 64 uA/um, 450 uS/um at 0.82 V (nmos_slow)
xmn       OUTP     gaten    tail     VSS  sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u                           ; matched to xmp
xrlp      VDD      OUTN     VSS           rsil w=1.2u l=43.2u     ; 256 ohm, 1.9 mA/um peak at fast, 2 max
xrln      VDD      OUTP     VSS           rsil w=1.2u l=43.2u     ; matched to xrlp
* Each gate also drives the in-phase output through 3 fF. The pair's
* gate-drain charge then no longer scales with its gain, so the load on
* TP stays within 1 fF as the pair goes from linear to fully switched.
xcnp      gatep    OUTP                   cap_cmim w=1.4u l=1.4u  ; 3 fF, neutralizes xmp's Cgd
xcnn      gaten    OUTN                   cap_cmim w=1.4u l=1.4u  ; matched to xcnp

* ---- tail ------------------------------------------------------------------
xmtail    tail     tgate    tsrc     VSS  sg13_lv_nmos w=180u l=0.5u ng=90
+ as=34.8p ad=34.2p ps=218.8u pd=214.2u                           ; 1.87 mA at tt, 18x xmtdiode
xmtsw     tsrc     ENI      VSS      VSS  sg13_lv_nmos w=28u l=0.13u ng=14
+ as=5.92p ad=5.32p ps=37.92u pd=33.32u                           ; stacked switch, 40 mV drop

.ends ortank_buffer
