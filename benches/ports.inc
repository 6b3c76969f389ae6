* ==========================================================================
* ports.inc   macro instance with its bench sources and loads
* ==========================================================================
* Parameters are used inside element values, where ngspice reads their last
* definition, so a deck or the sign-off run can override them. warm and
* tglitch also select .if blocks, and a command bench that includes this file
* resolves those blocks itself.

.param code=8 vtune=0.6 ten=1n tend=1 tglitch=0 iref_ua=50 iref_gated=1
.param kick_q=50e-18 guard=0 sequence=0 warm=0 warm_q=0.6p

* KLU solves the same matrix as the default sparse solver in 10 to 15% less
* time on this netlist, with the same figures to the last printed digit
* (tuning at tt, code 7; README, section 3). KLU breaks .noise, so a noise
* deck that includes this file selects the sparse solver again.
.option klu

* ---- leaf cells ---------------------------------------------------------------
* The sign-off run supplies the cells that its configuration lists and drops
* these copies; a configuration that lists one cell takes the rest from here.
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

* ---- supplies, 1 ohm and 0.5 nH each -------------------------------------------
vsupply   vsup     0        {vdd}
rsupply   vsup     vdd_l    1
lsupply   vdd_l    vddm     0.5n
rground   vssm     vss_l    1
lground   vss_l    0        0.5n

* ---- enable, 1 kohm and 100 ps edges ---------------------------------------------
* EN rises at ten and falls at tend (tend = 1 keeps it high for the run).
* A warm deck (warm=1) holds EN and IREF on from the start and kicks the tank
* to near its final swing (see the warm start below), for benches that do not
* judge start-up.
.if (warm == 0)
.if (tglitch == 0)
ven       en_s     0        pwl(0 0 {ten} 0 {ten+100p} {vdd} {tend} {vdd} {tend+100p} 0)
.else
* With tglitch set, EN first goes high at ten-2*tglitch for tglitch and low
* for tglitch, and the gated IREF follows it.
ven       en_s     0        pwl(0 0 {ten-2*tglitch} 0 {ten-2*tglitch+100p} {vdd} {ten-tglitch} {vdd}
+                           {ten-tglitch+100p} 0 {ten} 0 {ten+100p} {vdd} {tend} {vdd} {tend+100p} 0)
.endif
.else
ven       en_s     0        {vdd}
.endif
ren       en_s     enm      1k

* ---- code, 1 kohm, and tuning voltage -------------------------------------------------------
* A deck that steps them sets sequence=1 and drives c0_s to c3_s and vt_s itself.
.if (sequence == 0)
vcode0    c0_s     0        {vdd*(code-2*floor(code/2))}
vcode1    c1_s     0        {vdd*(floor(code/2)-2*floor(code/4))}
vcode2    c2_s     0        {vdd*(floor(code/4)-2*floor(code/8))}
vcode3    c3_s     0        {vdd*(floor(code/8)-2*floor(code/16))}
vtuning   vt_s     0        {vtune}
.endif
rcode0    c0_s     code0m   1k
rcode1    c1_s     code1m   1k
rcode2    c2_s     code2m   1k
rcode3    c3_s     code3m   1k

* 5 kohm on VTUNE stands for the loop filter
rtune     vt_s     vtunem   5k

* ---- reference current, 1 Mohm and 1 pF across the source --------------------------
* With iref_gated the chip's reference sleeps with the macro and starts at the
* EN edge, so wake-up includes the bias restart.
.if (warm == 0)
.if (tglitch == 0)
iref      0        iref_n   pwl(0 {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)} {ten} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten+100p} {(guard == 2 ? 0 : iref_ua*1u)} {tend} {(guard == 2 ? 0 : iref_ua*1u)}
+                           {tend+100p} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)})
.else
iref      0        iref_n   pwl(0 {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten-2*tglitch} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten-2*tglitch+100p} {(guard == 2 ? 0 : iref_ua*1u)} {ten-tglitch} {(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten-tglitch+100p} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)}
+                           {ten+100p} {(guard == 2 ? 0 : iref_ua*1u)} {tend} {(guard == 2 ? 0 : iref_ua*1u)}
+                           {tend+100p} {(1-iref_gated)*(guard == 2 ? 0 : iref_ua*1u)})
.endif
.else
iref      0        iref_n   {iref_ua*1u}
* The bias block's ramp latch settles either way in a DC solution, and unset
* it leaves VDDC unregulated, so a warm deck starts with it set.
.ic v(xdut.xbias.done)={vdd} v(xdut.xbias.done_b)=0
.endif
riref     iref_n   0        1meg
ciref     iref_n   0        1p
vipin     iref_n   irefm    0

* ---- macro and its loads ------------------------------------------------------------
xdut      vddm vssm enm code0m code1m code2m code3m vtunem irefm outp outn ready ortank
coutp     outp     0        50f
coutn     outn     0        50f
cready    ready    0        10f

* ---- start-up imbalance ------------------------------------------------------------
* kick_q of differential charge (0.1 mV on the tank's 500 fF) is put on TP and
* TN by a current pulse that follows RAIL_OK's rising edge, so the core is
* seeded when it first has gain. The dead-core guard runs without it.
bkick     xdut.tn  xdut.tp  i={(guard == 1 ? 0 : kick_q)/vdd*max(ddt(v(xdut.rail_ok)),0)}

* ---- READY guard runs ----------------------------------------------------------------
* guard 1 holds the core off with 20 ohm across the tank and no imbalance;
* guard 2 leaves IREF at 0 A. READY must stay low in both.
rdead     xdut.tp  xdut.tn  {guard == 1 ? 20 : 1e12}

* ---- warm start ------------------------------------------------------------------
* A warm deck keeps its own operating point, TP equal to TN, and warm_q of
* differential charge is put on the tank by a 20 ps current pulse, about the
* running swing on the tank's 410 to 580 fF. An .ic on TP and TN would be
* imposed on a solved operating point with L1 a short, and the run would start
* with some 0.4 A in L1.
iwarm     xdut.tn  xdut.tp  pulse(0 {warm == 1 ? warm_q/20p : 0} 0 1p 1p 19p 1)
