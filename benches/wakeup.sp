* ortank wakeup: EN to READY and frequency error at READY
* ==========================================================================
* wakeup.sp   wake-up time, settling, and READY guard runs
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc

.param code=15 vtune=0.6 guard=0

* ---- time step -------------------------------------------------------------
* settle_ppm compares two frequencies of one run, so 5 ps serves where the
* absolute frequency benches keep 2 ps. The guard runs hold a dead tank and
* read READY alone, so their maximum step is 200 ps and the truncation-error
* control still resolves the EN edge and any READY edge.
.param tstep={guard > 0 ? 200e-12 : 5e-12}

.csparam ten={ten}
.csparam vdd={vdd}
.csparam guard={guard}
.save v(xdut.tp) v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det) v(xdut.ref)
.tran {tstep} 101n 0 {tstep}
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd guard=$&guard" > bench.txt
wrdata wakeup.txt v(xdut.tp)-v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det)-v(xdut.ref)
.endc
.end
