* ortank wakeup: EN to READY and frequency error at READY
* ==========================================================================
* wakeup.sp   wake-up time, settling, and READY guard runs
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc

.param code=15 vtune=0.6 guard=0

.csparam ten={ten}
.csparam vdd={vdd}
.csparam guard={guard}
.tran 2p 101n 0 2p
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd guard=$&guard" > bench.txt
wrdata wakeup.txt v(xdut.tp)-v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det)-v(xdut.ref)
.endc
.end
