* ==========================================================================
* ortank.sp   9 GHz triple-coil LC VCO macro, top level
* ==========================================================================
.subckt ortank VDD VSS EN CODE0 CODE1 CODE2 CODE3 VTUNE IREF OUTP OUTN READY

* ---- bias and power switch ----------------------------------------------------
xbias     IREF NBIAS IRAMP ENI VDDS VSS                        ortank_bias
xdriver   EN ENI ENB HG RAIL_OK IRAMP NBIAS VDDC VDDR VSS       ortank_driver
xheader   VDDH VDDC HG ENB VSS                                 ortank_header
xdecap    VDDC VSS cap_cmim w=81.6u l=81.6u                    ; 10 pF, holds VDDC through 2F0 current pulses

* ---- core and tank ------------------------------------------------------------
xcore     TP TN SP1 SP2 SN1 SN2 VTUNE
+         D0 D1 D2 D3 DB0 DB1 DB2 DB3 VSS VDDL VSS             ortank_core
xcodes    CODE0 CODE1 CODE2 CODE3 D0 D1 D2 D3 DB0 DB1 DB2 DB3
+         ENI VDDL VSS                                         ortank_codes
xcoils    TP TN SP1 SP2 VDDC SN1 SN2 VSS                       ortank_coils
* With single-ended bits alone, a code step moved the PMOS side's common-mode
* resonance about twice as far as F0, and the NMOS side's about 1.3 times as
* far, so each side has its own split. The MIM corners move the source
* resonances about 4% either way against F0, so each resonance is centred
* between code 0 at slow, VTUNE 0.2 V, and the low codes at fast, VTUNE 1.0 V.
xsrcp     SP1 SP2 D0 D1 D2 D3 DB0 DB1 DB2 DB3 VSS              ortank_srcbank
+         wfix=22.46u wdiff=1u se=5 dif=0.1 ws=3               ; 757 fF fixed, 1.5 fF differential
xsrcn     SN1 SN2 D0 D1 D2 D3 DB0 DB1 DB2 DB3 VSS              ortank_srcbank
+         wfix=18.4u wdiff=2.92u se=3.6 dif=0.385 ws=3         ; 508 fF fixed, 12.8 fF differential

* ---- readout ------------------------------------------------------------------
xbuffer   TP TN OUTP OUTN ENI ENB NBIAS VDDB VSS               ortank_buffer
xdetector TP TN DET REF ARM RAIL_OK ENI ENB NBIAS VDDD VSS     ortank_detector
xcomp     DET REF ARM ENI ENB NBIAS READY VDDQ VSS             ortank_comparator

* ---- estimated wire loads -------------------------------------------------------
* VDD reaches each block through its own strap from the pin, so the benches
* can read every branch's current. The header strap is wide top metal; the
* others are 100 to 200 um of narrower metal.
RWH       VDD   VDDH  0.05           ; wire, pin to header source, 0.3 mV at 6 mA
RWB       VDD   VDDB  0.3            ; wire, pin to buffer, 0.7 mV at 2.4 mA
RWL       VDD   VDDL  1              ; wire, pin to the code inverters
RWD       VDD   VDDD  1              ; wire, pin to detector
RWQ       VDD   VDDQ  1              ; wire, pin to comparator
RWS       VDD   VDDS  1              ; wire, pin to bias
RWR       VDD   VDDR  1              ; wire, pin to driver
* The drawn core carries its own wiring; these are the runs outside it.
CWTP      TP    VSS   4f             ; wire, core edge to buffer and detector taps
CWTN      TN    VSS   4f             ; wire, matched to CWTP
CWVDDC    VDDC  VSS   20f            ; wire, header to coil centre tap
CWHG      HG    VSS   15f            ; wire, driver to header gates
CWNB      NBIAS VSS   10f            ; wire, bias to buffer and detector
CWEN      ENI   VSS   10f            ; wire, enable distribution
CWENB     ENB   VSS   10f            ; wire, enable distribution
CWRO      RAIL_OK VSS 5f             ; wire, driver to detector
CWARM     ARM   VSS   3f             ; wire, detector to comparator
CWOP      OUTP  VSS   5f             ; wire, buffer to pin
CWON      OUTN  VSS   5f             ; wire, buffer to pin

.ends ortank
