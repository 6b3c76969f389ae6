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

* ---- time step ---------------------------------------------------------------
* The bench reads times and amplitudes, not a frequency, so it takes a fixed
* 5 ps step. At slow, code 15 t90 read 22.482 ns at 2 ps, 22.528 ns at 4 ps
* and 22.560 ns at 5 ps, at fast, code 0 10.773, 10.768 and 10.789 ns.
.option trtol=1000
.tran 5p 42n 0 5p
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd" > bench.txt
wrdata startup.txt v(xdut.tp)-v(xdut.tn) v(xdut.hg) v(xdut.vddc) v(xdut.rail_ok)
.endc
.end
