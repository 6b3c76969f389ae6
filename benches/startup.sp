* ortank startup: EN to 90% amplitude from a 0.1 mV seed
* ==========================================================================
* startup.sp   start-up time of the self-biased core
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=15 vtune=0.6

.csparam ten={ten}
.csparam vdd={vdd}
.save v(xdut.tp) v(xdut.tn) v(xdut.hg) v(xdut.vddc) v(xdut.rail_ok)
.tran 2p 42n 0 2p
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd" > bench.txt
wrdata startup.txt v(xdut.tp)-v(xdut.tn) v(xdut.hg) v(xdut.vddc) v(xdut.rail_ok)
.endc
.end
