* ortank powerdown: supply current with EN low after a burst
* ==========================================================================
* powerdown.sp   sleep current after a burst, by branch
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=15 vtune=0.6 tend=41n

.csparam tend={tend}
.csparam vdd={vdd}
* The maximum step stays at 20 ps. A 1 ns limit saved CPU time, but the
* wake-up edges of the burst then stopped with the time step too small.
.tran 20p 1041n 0 20p
* every branch's current, through the supply straps of the top level
.save i(vsupply) i(vipin) v(irefm) v(xdut.vddc)
.save @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
.save @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]
.control
set num_threads=1
run
echo "tend=$&tend vdd=$&vdd windows=641e-9,841e-9,1041e-9" > bench.txt
wrdata powerdown.txt i(vsupply) i(vipin) v(irefm) v(xdut.vddc)
wrdata branches.txt @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
+ @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]
.endc
.end
