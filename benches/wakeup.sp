* ortank wakeup: EN to READY and frequency error at READY
* ==========================================================================
* wakeup.sp   wake-up time, settling, and READY guard runs
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc

.param code=15 vtune=0.6 guard=0

* ---- time step -------------------------------------------------------------
* settle_ppm compares two frequencies of one run, so a fixed 6 ps step (18
* points a cycle at 9 GHz) serves where the absolute frequency benches keep
* 2 ps: both windows carry the same truncation shift, and the post-processor
* places their crossings on a cubic spline. At slow, code 0 the figure read
* 102.8, 99.7 and 95.9 ppm at 4, 5 and 6 ps, and 80.0 ppm at 7 ps. The step
* is held fixed, because truncation-error control took steps between 2.5 and
* 5 ps, which cost 22% more CPU time and spread the 20-cycle frequency by
* 55 ppm. The guard runs hold a dead tank and read READY alone, at 200 ps.
.option trtol=1000
.param tstep={guard > 0 ? 200e-12 : 6e-12}

.csparam ten={ten}
.csparam vdd={vdd}
.csparam guard={guard}
.save v(xdut.tp) v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det) v(xdut.ref)
.save v(xdut.vddc)
.tran {tstep} 101n 0 {tstep}
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd guard=$&guard" > bench.txt
wrdata wakeup.txt v(xdut.tp)-v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det)-v(xdut.ref) v(xdut.vddc)
.endc
.end
