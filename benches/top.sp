* ortank top: whole macro at code 8, VTUNE 0.6 V
* ==========================================================================
* top.sp   whole-macro run, frequency, swing and power
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=8 vtune=0.6 warm=1

* ---- warm start ----------------------------------------------------------------
* Start-up and READY are judged by the startup and wakeup benches. From the
* warm kick VDDC settles over some 10 ns, and with it the frequency, swing and
* power, so the window is 10 to 16 ns.

.csparam vdd={vdd}
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(ready) i(vsupply) i(vipin) v(xdut.vddc)
.tran 2p 16n 0 2p
.control
set num_threads=1
run
echo "vdd=$&vdd window=10e-9,16e-9" > bench.txt
wrdata top.txt v(xdut.tp)-v(xdut.tn) v(outp)-v(outn) v(ready) i(vsupply) i(vipin) v(xdut.vddc)
.endc
.end
