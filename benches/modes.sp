* ortank modes: EN glitch before a wake-up, and EN falling during one
* ==========================================================================
* modes.sp   re-wake after an EN glitch, and aborted wake-up
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc

* mode 1: EN high for 5 ns and low for 5 ns, then the wake-up edge at ten
* mode 2: EN rises at ten and falls tabort later, before READY
* In mode 1 the bench's 1 pF on IREF still holds NBIAS near 0.3 V at the
* second edge, so the ramp starts sooner than in the wake-up bench (2.2 ns
* against 6.7 ns after the edge at tt).
.param code=15 vtune=0.6 mode=1 tabort=15n
.param ten={mode == 1 ? 11e-9 : 1e-9}
.param tglitch={mode == 1 ? 5e-9 : 0}
.param tend={mode == 1 ? 1 : ten+tabort}

* ---- time step -------------------------------------------------------------
* Mode 1 takes the wake-up bench's fixed 6 ps step and reads 100 ns from the
* second edge, so its figures compare with that bench's. Mode 2 paces the
* step as the power-down bench does, with a 9 GHz sine on a bench node until
* 20 ns after EN falls, and lets it grow to 200 ps for the sleep windows.
* The options line holds for both, so the control block sets trtol for
* mode 2 before the run.
.option trtol=1000
.param tpace={ten+tabort+20e-9}
.param tstep={mode == 1 ? 6e-12 : 20e-12}
.param tmax={mode == 1 ? 6e-12 : 200e-12}
.param tstop={mode == 1 ? ten+100e-9 : ten+tabort+285e-9}
bpace     pace     0        v={mode == 2 && time < tpace ? sin(2*3.1415927*9e9*time) : 0}
cpace     pace     0        1p
.tran {tstep} {tstop} 0 {tmax}

.csparam mode={mode}
.csparam ten={ten}
.csparam tend={tend}
.csparam tglitch={tglitch}
.csparam tstop={tstop}
.csparam vdd={vdd}
.save v(xdut.tp) v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det) v(xdut.ref)
.save v(xdut.vddc) i(vsupply) i(vipin)
.save @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
.save @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]
.control
set num_threads=1
if $&mode = 2
  option trtol=7
end
run
if $&mode = 1
  echo "mode=1 ten=$&ten tglitch=$&tglitch vdd=$&vdd" > bench.txt
  wrdata modes.txt v(xdut.tp)-v(xdut.tn) v(ready) v(xdut.hg) v(xdut.rail_ok) v(xdut.det)-v(xdut.ref) v(xdut.vddc)
else
  let first = $&tstop - 200e-9
  let middle = $&tstop - 100e-9
  echo "mode=2 ten=$&ten tend=$&tend vdd=$&vdd windows=$&first,$&middle,$&tstop" > bench.txt
  wrdata modes.txt i(vsupply) i(vipin) v(ready) v(xdut.vddc)
  wrdata branches.txt @r.xdut.rwh[i] @r.xdut.rwb[i] @r.xdut.rwl[i] @r.xdut.rwd[i]
  + @r.xdut.rwq[i] @r.xdut.rws[i] @r.xdut.rwr[i]
end
.endc
.end
