* ==========================================================================
* ortank_comparator.sp   READY comparator with resistor threshold
* ==========================================================================
.subckt ortank_comparator DET REF ARM ENI ENB NBIAS READY VDD VSS

* ---- bias ------------------------------------------------------------------
xmref     pgate    NBIAS    refsw    VSS  sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; 10 uA, 1 finger against IREF's 5
xmrefsw   refsw    ENI      VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; enable
xmpdiode  pgate    pgate    VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; 2.5 uA/um, 0.59 V (pmos_slow)
xmpoff    pgate    ENI      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; mirror off in sleep

* ---- threshold -------------------------------------------------------------
* Each input has its own tail and xrth joins the two sources. The pair
* balances when DET - REF = R(xrth) * (I(xmtx) +- I(xmth)) / 2, about
* 36 mV rising and 25 mV falling at tt, so xrth alone scales the
* threshold. xmth's current goes to the DET side while the comparator
* reads below and to the REF side once it reads above.
xmtdet    srcdet   pgate    VDD      VDD  sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; 20 uA tail
xmtref    srcref   pgate    VDD      VDD  sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; 20 uA tail, matched
xmtx      srcdet   pgate    VDD      VDD  sg13_lv_pmos w=6u l=0.5u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u                             ; 15 uA threshold current
xmth      hyst     pgate    VDD      VDD  sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; 2.6 uA hysteresis current
xmhdet    srcdet   above    hyst     VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; hysteresis to DET side
xmhref    srcref   aboveb   hyst     VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; hysteresis to REF side
xrth      srcdet   srcref   VSS           rppd w=0.5u l=7.2u      ; 3.8 kohm threshold resistor

* ---- input stage -----------------------------------------------------------
* Wells are tied to the sources, which keeps the sources low enough for
* the tails at slow.
xmidet    stage1   DET      srcdet   srcdet sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; 3.6 uA/um, 0.62 V (pmos_slow)
xmiref    mirror   REF      srcref   srcref sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u                            ; matched to xmidet
* The long mirror keeps its gm low against the degenerated pair. At
* L 0.5 this mirror alone would add 6.4 mV sigma at the input.
xmmdiode  mirror   mirror   VSS      VSS  sg13_lv_nmos w=4u l=2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; load diode
xmmout    stage1   mirror   VSS      VSS  sg13_lv_nmos w=4u l=2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; matched to xmmdiode
* xrclamp holds stage1 within a few hundred mV of the mirror node, so the
* first stage recovers quickly from the full imbalance it rests at.
xrclamp   stage1   mirror   VSS           rppd w=0.5u l=76u       ; 39 kohm
xmoff1    stage1   ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; stage1 low in sleep

* ---- second stage ----------------------------------------------------------
* Both mirrors sit on the REF side. While the bias starts they lag their
* outputs, which then read below threshold, so READY stays low.
xms1      stage2   stage1   src2     VSS  sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; pseudo-differential pair
xms2      diode2   mirror   src2     VSS  sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; matched to xms1
xmsrc2    src2     ENI      VSS      VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; stacked off in sleep
xmpd2     diode2   diode2   VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; second stage mirror
xmpo2     stage2   diode2   VDD      VDD  sg13_lv_pmos w=4u l=0.5u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u                             ; matched to xmpd2
xmoff2    stage2   ENB      VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; stage2 low in sleep
xmi1p     aboveb   stage2   VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; output inverter
xmi1n     aboveb   stage2   VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; output inverter
xmi2p     above    aboveb   VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; output inverter
xmi2n     above    aboveb   VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; output inverter

* ---- bias check ------------------------------------------------------------
* With NBIAS at 0 V every current above is zero and stage2 floats. A
* 0.6 uA pull-up then holds biaslow high and READY low. The 10 uA sink
* wins once NBIAS carries about 6 % of its current.
xmbsink   biaslow  NBIAS    biassw   VSS  sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; 10 uA, 1 finger against IREF's 5
xmbsw     biassw   ENI      VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; enable
xmbpull   biaslow  ENB      VDD      VDD  sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u                           ; 0.54 to 0.61 uA pull-up
xmbhold   biaslow  ENI      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; biaslow high in sleep
xmbip     biasok   biaslow  VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; bias check inverter
xmbin     biasok   biaslow  VSS      VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; bias check inverter

* ---- READY -----------------------------------------------------------------
xmap      readyb   ENI      VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; nand4
xmbp      readyb   ARM      VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; nand4
xmcp      readyb   biasok   VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; nand4
xmdp      readyb   above    VDD      VDD  sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; nand4
xman      readyb   ENI      nand1    VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; nand4
xmbn      nand1    ARM      nand2    VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; nand4
xmcn      nand2    biasok   nand3    VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; nand4
xmdn      nand3    above    VSS      VSS  sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; nand4, fast input at the bottom
xmop      READY    readyb   VDD      VDD  sg13_lv_pmos w=2u l=0.2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; pin driver, L 0.2 for 1.8 nA/um off
xmon      READY    readyb   VSS      VSS  sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; pin driver

.ends ortank_comparator
