* ==========================================================================
* ortank_header.sp   PMOS power switch and discharge for VDDC
* ==========================================================================

.subckt ortank_header VDD VDDC HG ENB VSS

* ---- power switch ----
* One device, not a two-high stack: from L 0.3 u up a stack leaks the same for the
* same on-resistance and costs four times the gate charge (off_pmos_fast).
XSW VDDC HG VDD VDD sg13_lv_pmos w=720u l=0.2u ng=72 as=139.8p ad=136.8p ps=767.96u pd=747.36u ; 4.7 ohm at ss -40 C, 28 mV at 6 mA

* ---- discharge in power-down ----
* Pulls VDDC to VSS while EN is low. Without it VDDC floats down over
* microseconds, and the sleep current keeps drifting as the header's drain
* voltage moves.
XDIS VDDC ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 pF in about 0.2 us, 8 nA off at fast

.ends ortank_header
