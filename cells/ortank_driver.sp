* ==========================================================================
* ortank_driver.sp   header gate driver and RAIL_OK
* ==========================================================================

.subckt ortank_driver EN ENI ENB HG RAIL_OK IRAMP NBIAS VDDC VDD VSS

* ---- enable buffers ----
XNin   EN_INV   EN       VSS      VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; input stage
XPin   EN_INV   EN       VDD      VDD sg13_lv_pmos w=2u   l=0.2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; L 0.2 for leakage
XNeni  ENI      EN_INV   VSS      VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  ; 60 fF load
XPeni  ENI      EN_INV   VDD      VDD sg13_lv_pmos w=4u   l=0.2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 1.8 nA/um off at L 0.2 (off_pmos_fast)
XNenb  ENB      ENI      VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; 60 fF load
XPenb  ENB      ENI      VDD      VDD sg13_lv_pmos w=3u   l=0.2u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  ; 60 fF load
XNpug  PU_GATE  EN_INV   VSS      VSS sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; drives pull-up gate
XPpug  PU_GATE  EN_INV   VDD      VDD sg13_lv_pmos w=2u   l=0.2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; drives pull-up gate

* ---- gate pull-up and keeper ----
XPU    HG       PU_GATE  VDD      VDD sg13_lv_pmos w=32u  l=0.13u ng=16 as=6.68p  ad=6.08p  ps=42.68u pd=38.08u ; HG to VDD-0.1 V in 0.7 ns at ss
XKEEP  HG       FULL     VDD      VDD sg13_lv_pmos w=0.5u l=2u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; 7 uA, 1 % of ramp current

* ---- ramp path ----
XRAMP  IRAMP    PU_GATE  HG       VSS sg13_lv_nmos w=12u  l=0.13u ng=6  as=2.88p  ad=2.28p  ps=18.88u pd=14.28u ; passes IRAMP, stacks off-leakage

* ---- gate slope ----
* The header is a switch at every corner: the ramp takes HG to VSS and VDDC
* follows VDD. A regulator on VDDC put the noise of its reference and of its
* sense device on the core's supply (19 nV/rtHz at 1 MHz at tt), about 4 dB
* above the tank's own phase noise through the core's pushing. Across the
* header's gate and drain this capacitor sets the slope of VDDC with IRAMP.
XCC    HG       VDDC                  cap_cmim     w=31.6u l=31.6u                                                ; 1.5 pF, with IRAMP sets the slope of VDDC

* ---- settled detect ----
* HG_LOW rises when HG is below about 0.3 V, where the header is fully on.
* XSENSE against the IREF sink trips there at slow, but with fast's low
* thresholds and 1.26 V it trips near 0.7 V, where VDDC was still 26 mV short
* of its running level. XHGN holds HG_LOW low until HG is within about an
* NMOS threshold of VSS, which is the later of the two at fast and tt.
XSENSE HG_LOW   HG       VDD      VDD sg13_lv_pmos w=1.5u l=0.5u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  ; long L, so only a fully-on header trips it
XHGN   HG_LOW   HG       VSS      VSS sg13_lv_nmos w=4u   l=0.2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; outsinks XSENSE down to HG of about 0.35 V at fast
XSINK  HG_LOW   NBIAS    SINK_MID VSS sg13_lv_nmos w=2.8u l=0.5u  ng=1  as=0.952p ad=0.952p ps=6.28u  pd=6.28u  ; 14 uA, IREF x0.28
XSOFF  SINK_MID FULL_B   VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; sink off once set
XNfa   FULL_B   HG_LOW   FULL_MID VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nand
XNfb   FULL_MID PU_GATE  VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nand
XPfa   FULL_B   HG_LOW   VDD      VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nand
XPfb   FULL_B   PU_GATE  VDD      VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nand
XNfull FULL     FULL_B   VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives sink and keeper
XPfull FULL     FULL_B   VDD      VDD sg13_lv_pmos w=2u   l=0.2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; drives sink and keeper

* ---- rail good output ----
XNrd   RAIL_PRE FULL     VSS      VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; delay stage
XPrd   RAIL_PRE FULL     VDD      VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; delay stage
XNrok  RAIL_OK  RAIL_PRE VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; 20 fF load
XProk  RAIL_OK  RAIL_PRE VDD      VDD sg13_lv_pmos w=2u   l=0.2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; 20 fF load

.ends ortank_driver
