* ortank powerdown: supply current with EN low after a burst
* ==========================================================================
* powerdown.sp   sleep current after a burst, by branch
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=15 vtune=0.6 tend=41n

.csparam tend={tend}
.csparam vdd={vdd}

* ---- time step ---------------------------------------------------------------
* ngspice has no time-dependent maximum step, so a bench node apart from the
* macro carries a 9 GHz sine until tpace. Its truncation error holds the step
* near 15 ps (at most 22 ps) through the burst and its edges, where a 1 ns
* limit once stopped with the time step too small and a bare 200 ps limit
* started the core 19 ns late. After tpace the step may grow to 200 ps.
.param tpace=61n
bpace     pace     0        v={time < tpace ? sin(2*3.1415927*9e9*time) : 0}
cpace     pace     0        1p
.tran 20p 1041n 0 200p

* every branch's current, through the supply straps of the top level
.save i(vsupply) i(vipin) v(irefm) v(xdut.vddc)
.save @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
.save @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]

* bank code lines, parked at VSS while asleep
.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
.control
set num_threads=1
run
echo "tend=$&tend vdd=$&vdd windows=641e-9,841e-9,1041e-9" > bench.txt
wrdata powerdown.txt i(vsupply) i(vipin) v(irefm) v(xdut.vddc)
wrdata branches.txt @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
+ @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]
wrdata codelines.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
.endc
.end
