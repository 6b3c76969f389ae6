* ortank powerdown: supply current with EN low after a burst
* ==========================================================================
* powerdown.sp   sleep current after a burst, by branch
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=15 vtune=0.6 tend=41n

.csparam tend={tend}
.csparam vdd={vdd}
.tran 20p 1041n 0 20p
.control
set num_threads=1
run
echo "tend=$&tend vdd=$&vdd windows=641e-9,841e-9,1041e-9" > bench.txt
wrdata powerdown.txt i(vsupply) i(vipin) v(irefm) v(xdut.vddc)
.endc
.end
