* ortank loop: loop gain of the VDDC regulation
* ==========================================================================
* loop.sp   VDDC regulation loop gain and phase margin
* ==========================================================================
.include $ROOT/cells/ortank_core.sp
.include $ROOT/cells/ortank_codes.sp
.include $ROOT/cells/ortank_srcbank.sp
.include $ROOT/cells/ortank_coils.sp
.include $ROOT/cells/ortank_bias.sp
.include $ROOT/cells/ortank_driver.sp
.include $ROOT/cells/ortank_header.sp
.include $ROOT/cells/ortank_buffer.sp
.include $ROOT/cells/ortank_detector.sp
.include $ROOT/cells/ortank_comparator.sp
.param code=0 vtune=0.6 iref_ua=50

* ---- top level with the driver's VDDC pin brought out --------------------------
* A copy of ortank.sp whose only change is the driver's VDDC pin, so that the
* loop can be broken there. tests/test_loop_bench.py keeps the two equal.
.subckt ortank_loop VDD VSS EN CODE0 CODE1 CODE2 CODE3 VTUNE IREF OUTP OUTN READY VDDC VDDC_SENSE

* ---- bias and power switch ----------------------------------------------------
xbias     IREF NBIAS IRAMP ENI VDDS VSS                        ortank_bias
xdriver   EN ENI ENB HG RAIL_OK IRAMP NBIAS VDDC_SENSE VDDR VSS       ortank_driver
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

.ends ortank_loop

* ---- bench sources, as ports.inc with EN and IREF held on -----------------------
vsupply   vsup     0        {vdd}
rsupply   vsup     vdd_l    1
lsupply   vdd_l    vddm     0.5n
rground   vssm     vss_l    1
lground   vss_l    0        0.5n
ven       en_s     0        {vdd}
ren       en_s     enm      1k
vcode0    code0m   0        {vdd*(code-2*floor(code/2))}
vcode1    code1m   0        {vdd*(floor(code/2)-2*floor(code/4))}
vcode2    code2m   0        {vdd*(floor(code/4)-2*floor(code/8))}
vcode3    code3m   0        {vdd*(floor(code/8)-2*floor(code/16))}
vtuning   vt_s     0        {vtune}
rtune     vt_s     vtunem   5k
iref      0        irefm    {iref_ua*1u}
riref     irefm    0        1meg
ciref     irefm    0        1p
xdut      vddm vssm enm code0m code1m code2m code3m vtunem irefm outp outn ready
+         vddc_a vddc_b ortank_loop
coutp     outp     0        50f
coutn     outn     0        50f
cready    ready    0        10f

* ---- loop break at the sense pin -------------------------------------------------
* Voltage injection through vpa, then current injection through iinj, both
* at the operating point with the core balanced (not oscillating).
vpa       nbrk     vddc_a   dc 0 ac 0
vpb       nbrk     vddc_b   dc 0
iinj      0        nbrk     dc 0 ac 0

* At slow the operating point does not converge from the DC guess alone. The
* bias block's ramp latch can settle either way. A nodeset alone left it reset
* at slow (VDDC 0.33 V) with a reference filter tried in the driver, so it is
* tied through 1 ohm to the state that it holds in a running macro, as in the
* harmonics bench. 1 Tohm from every node to ground helps the nodes that the
* off devices leave all but floating at -40 C.
rlatch    xdut.xbias.done latch_s 1
vlatch    latch_s  0        {vdd}
.option rshunt=1e12
.nodeset v(vddc_a)=1.1 v(vddc_b)=1.1 v(xdut.hg)=0.1
.csparam vdd={vdd}
.save v(vddc_a) v(vddc_b) i(vpa) i(vpb) v(xdut.hg)
.control
set num_threads=1
op
echo "vddc=$&v(vddc_a) hg=$&v(xdut.hg) vdd=$&vdd" > bench.txt
alter @vpa[acmag]=1
alter @iinj[acmag]=0
ac dec 40 1e5 3e10
wrdata voltage.txt v(vddc_a) v(vddc_b)
alter @vpa[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1e5 3e10
wrdata current.txt i(vpa) i(vpb)
.endc
.end
