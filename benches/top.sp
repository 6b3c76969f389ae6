* ortank top: whole macro at code 8, VTUNE 0.6 V
* ==========================================================================
* top.sp   whole-macro run, frequency, swing, power, READY
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=8 vtune=0.6

.csparam ten={ten}
.csparam vdd={vdd}
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(ready) i(vsupply) i(vipin) v(xdut.vddc)
.tran 2p 45n 0 2p
.control
set num_threads=1
run
echo "ten=$&ten vdd=$&vdd window=35e-9,45e-9" > bench.txt
wrdata top.txt v(xdut.tp)-v(xdut.tn) v(outp)-v(outn) v(ready) i(vsupply) i(vipin) v(xdut.vddc)
.endc
.end
