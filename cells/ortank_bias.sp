* ==========================================================================
* ortank_bias.sp   IREF diode, ramp copy and restart precharge
* ==========================================================================

.subckt ortank_bias IREF NBIAS IRAMP ENI VDD VSS

* ---- reference diode ----
XSTRAP  IREF       NBIAS    VSS            rsil         w=2u   l=0.5u                                                ; pin strap, 2 ohm
XDIO    NBIAS      NBIAS    VSS        VSS sg13_lv_nmos w=10u  l=0.5u  ng=5  as=2.2p   ad=2.2p   ps=14.2u  pd=14.2u  ; 50 uA per 10 um contract

* ---- ramp current copy ----
XCOPY   COPY_D     NBIAS    VSS        VSS sg13_lv_nmos w=140u l=0.5u  ng=70 as=27.2p  ad=26.6p  ps=171.2u pd=166.6u ; x14, 0.69 mA ramp
XRSW    IRAMP      RAMP_EN  COPY_D     VSS sg13_lv_nmos w=12u  l=0.13u ng=6  as=2.88p  ad=2.28p  ps=18.88u pd=14.28u ; about 0.1 V at 0.7 mA
* The copy drain jumps about 0.8 V when the ramp starts and lifts NBIAS through
* its overlap capacitance. DONE_B falls at the same edge and this cap cancels it.
XTRIM   NBIAS      DONE_B                  cap_cmim     w=4u   l=4u                                                  ; 24 fF, cancels copy Cgd step

* ---- restart reference ----
* REF is a scaled diode at 2.5 uA/um fed from a long PMOS, and FOLLOW_G sits one
* follower Vgs above it. Alone, the follower parks NBIAS near REF, below the detect
* threshold, so a missing IREF never starts the ramp.
XSRC    FOLLOW_G   START_B  VDD        VDD sg13_lv_pmos w=1.2u l=1u    ng=1  as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; 30 uA, long L tracks corners
XLEVEL  FOLLOW_G   FOLLOW_G REF        VSS sg13_lv_nmos w=20u  l=0.5u  ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u ; follower replica
XREF    REF        REF      VSS        VSS sg13_lv_nmos w=12u  l=0.5u  ng=6  as=2.88p  ad=2.28p  ps=18.88u pd=14.28u ; 2.5 uA/um at L 0.5 (nmos_tt)
XGOFF   FOLLOW_G   START_B  VSS        VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; idle clamp
XROFF   REF        START_B  VSS        VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; idle clamp

* ---- precharge follower ----
XFS1    VDD        START    SWITCH_MID VSS sg13_lv_nmos w=24u  l=0.13u ng=5  as=5.28p  ad=5.28p  ps=31u    pd=31u    ; stacked, 12 nA off at ff
XFS2    SWITCH_MID START    FOLLOW_D   VSS sg13_lv_nmos w=24u  l=0.13u ng=5  as=5.28p  ad=5.28p  ps=31u    pd=31u    ; stacked, 12 nA off at ff
XFOLLOW FOLLOW_D   FOLLOW_G NBIAS      VSS sg13_lv_nmos w=20u  l=0.5u  ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u ; matches XLEVEL density

* ---- IREF detect ----
* Trips when NBIAS exceeds REF by about 22 mV (12/8 width ratio), which only the pin
* current can do. Armed during START alone, so it draws nothing once latched.
XCREF   CMP_M      REF      CMP_S      VSS sg13_lv_nmos w=12u  l=0.5u  ng=6  as=2.88p  ad=2.28p  ps=18.88u pd=14.28u ; reference side
XCIN    CMP        NBIAS    CMP_S      VSS sg13_lv_nmos w=8u   l=0.5u  ng=4  as=2.12p  ad=1.52p  ps=14.12u pd=9.52u  ; NBIAS side, ratio sets offset
XCTAIL  CMP_S      START    VSS        VSS sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  ; shared source switch
XMDIO   CMP_M      CMP_M    VDD        VDD sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; mirror, long L for matching
XMOUT   CMP        CMP_M    VDD        VDD sg13_lv_pmos w=4u   l=1u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; mirror, long L for matching
XCUP    CMP        START    VDD        VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; holds CMP high when idle
XSKP    CMP_B      CMP      VDD        VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; skewed high trip
XSKN1   CMP_B      CMP      SKEW_MID   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; weak stack
XSKN2   SKEW_MID   CMP      VSS        VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; weak stack

* ---- done latch ----
XNda    DONE       ENI_B    VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nor, reset
XNdb    DONE       DONE_B   VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nor
XPda    DONE_MID   ENI_B    VDD        VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nor
XPdb    DONE       DONE_B   DONE_MID   VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nor
XNba    DONE_B     CMP_B    VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nor, set
XNbb    DONE_B     DONE     VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nor
XPba    DONEB_MID  CMP_B    VDD        VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nor
XPbb    DONE_B     DONE     DONEB_MID  VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; nor
XNren   RAMP_EN    DONE_B   VSS        VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives XRSW gate
XPren   RAMP_EN    DONE_B   VDD        VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives XRSW gate
XNenib  ENI_B      ENI      VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; local inverse
XPenib  ENI_B      ENI      VDD        VDD sg13_lv_pmos w=0.5u l=0.2u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; local inverse

* ---- timeout ----
* Ends the precharge about 11 ns after ENI if IREF never arrives, so a dead
* reference costs only leakage. XTSNAP pulls TIMER home to stop the slow tail.
XTCHG   TIMER      ENI_B    VDD        VDD sg13_lv_pmos w=0.3u l=2u    ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; 5 uA, long L tracks corners
XTCLR   TIMER      ENI_B    VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; fast reset
XTSNAP  TIMER      TIMER_B  VDD        VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; completes the edge
XTCAP   TIMER      VSS                     cap_cmim     w=8u   l=8u                                                  ; 96 fF, 11 ns with XTCHG
XNto    TIMER_B    TIMER    VSS        VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; threshold
XPto    TIMER_B    TIMER    VDD        VDD sg13_lv_pmos w=0.3u l=0.2u  ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; threshold

* ---- start gating ----
XNsa    START_B    ENI      START_M1   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XNsb    START_M1   DONE_B   START_M2   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XNsc    START_M2   TIMER_B  VSS        VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XPsa    START_B    ENI      VDD        VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XPsb    START_B    DONE_B   VDD        VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XPsc    START_B    TIMER_B  VDD        VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nand3
XNst    START      START_B  VSS        VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives switch gates
XPst    START      START_B  VDD        VDD sg13_lv_pmos w=1u   l=0.2u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives switch gates

.ends ortank_bias
