* ortank harmonics: source resonances against F0 at every code
* ==========================================================================
* harmonics.sp   3F0, 2F0 and 4F0 alignment, every code, both VTUNE ends
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param sequence=1 kick_q=5e-15 vtune=0.6

* ---- 32 states in one transient ----------------------------------------------
* Codes 0 to 15 at VTUNE 0.2 V, then 0 to 15 at 1.0 V, 6 ns a state (12 ns
* where VTUNE moves). F0 of each state is its last 20 cycles.
vcode0    c0_s     0        dc 0 pwl(0 0 30n 0 30.1n {vdd} 36n {vdd} 36.1n 0 42n 0
+ 42.1n {vdd} 48n {vdd} 48.1n 0 54n 0 54.1n {vdd} 60n {vdd}
+ 60.1n 0 66n 0 66.1n {vdd} 72n {vdd} 72.1n 0 78n 0
+ 78.1n {vdd} 84n {vdd} 84.1n 0 90n 0 90.1n {vdd} 96n {vdd}
+ 96.1n 0 102n 0 102.1n {vdd} 108n {vdd} 108.1n 0 114n 0
+ 114.1n {vdd} 120n {vdd} 120.1n 0 132n 0 132.1n {vdd} 138n {vdd}
+ 138.1n 0 144n 0 144.1n {vdd} 150n {vdd} 150.1n 0 156n 0
+ 156.1n {vdd} 162n {vdd} 162.1n 0 168n 0 168.1n {vdd} 174n {vdd}
+ 174.1n 0 180n 0 180.1n {vdd} 186n {vdd} 186.1n 0 192n 0
+ 192.1n {vdd} 198n {vdd} 198.1n 0 204n 0 204.1n {vdd} 210n {vdd}
+ 210.1n 0 216n 0 216.1n {vdd})
vcode1    c1_s     0        dc 0 pwl(0 0 36n 0 36.1n {vdd} 48n {vdd} 48.1n 0 60n 0
+ 60.1n {vdd} 72n {vdd} 72.1n 0 84n 0 84.1n {vdd} 96n {vdd}
+ 96.1n 0 108n 0 108.1n {vdd} 120n {vdd} 120.1n 0 138n 0
+ 138.1n {vdd} 150n {vdd} 150.1n 0 162n 0 162.1n {vdd} 174n {vdd}
+ 174.1n 0 186n 0 186.1n {vdd} 198n {vdd} 198.1n 0 210n 0
+ 210.1n {vdd})
vcode2    c2_s     0        dc 0 pwl(0 0 48n 0 48.1n {vdd} 72n {vdd} 72.1n 0 96n 0
+ 96.1n {vdd} 120n {vdd} 120.1n 0 150n 0 150.1n {vdd} 174n {vdd}
+ 174.1n 0 198n 0 198.1n {vdd})
vcode3    c3_s     0        dc 0 pwl(0 0 72n 0 72.1n {vdd} 120n {vdd} 120.1n 0 174n 0
+ 174.1n {vdd})
vtuning   vt_s     0        dc 0.2 pwl(0 0.2 120n 0.2 120.1n 1.0)

* ---- small-signal probes at the source nodes ------------------------------------
* One side driven at a time; by symmetry Zdm = 2 (Z11 - Z21), Zcm = (Z11 + Z21) / 2.
iprobep   0        xdut.sp1 dc 0 ac 0
iproben   0        xdut.sn1 dc 0 ac 0

.csparam vdd={vdd}
.tran 2p 222n 0 2p
.control
set num_threads=1

* Enabled operating point for every state, each found from the last one. The
* sweeps come before the transient because Newton started from an oscillating
* state does not converge at the slow corner. The post checks VDDC and the
* code read back from the bank lines, because a failed operating point falls
* back to a quiet one without an error.
alter ven dc = $&vdd
alter iref dc = 50e-6
op
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $state - 16*floor($state/16)
  let v0 = vdd*(code - 2*floor(code/2))
  let v1 = vdd*(floor(code/2) - 2*floor(code/4))
  let v2 = vdd*(floor(code/4) - 2*floor(code/8))
  let v3 = vdd*(floor(code/8) - 2*floor(code/16))
  let vt = 0.2 + 0.8*floor($state/16)
  alter vcode0 dc = $&v0
  alter vcode1 dc = $&v1
  alter vcode2 dc = $&v2
  alter vcode3 dc = $&v3
  alter vtuning dc = $&vt
  op
  let op_vddc = v(xdut.vddc)
  let op_code = (v(xdut.d0) + 2*v(xdut.d1) + 4*v(xdut.d2) + 8*v(xdut.d3))/vdd
  set fname = "op_{$state}.txt"
  echo "vddc=$&op_vddc code=$&op_code" > $fname
  alter iprobep acmag = 1
  alter iproben acmag = 0
  ac lin 381 12g 50g
  set fname = "ac_p_{$state}.txt"
  wrdata $fname v(xdut.sp1) v(xdut.sp2)
  alter iprobep acmag = 0
  alter iproben acmag = 1
  ac lin 381 12g 50g
  set fname = "ac_n_{$state}.txt"
  wrdata $fname v(xdut.sn1) v(xdut.sn2)
end

* F0 of every state, from EN low again
alter ven dc = 0
alter iref dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vtuning dc = 0.2
run
wrdata harmonics.txt v(xdut.tp)-v(xdut.tn)
echo "vdd=$&vdd states=32 ends=30e-9,36e-9,42e-9,48e-9,54e-9,60e-9,66e-9,72e-9,78e-9,84e-9,90e-9,96e-9,102e-9,108e-9,114e-9,120e-9,132e-9,138e-9,144e-9,150e-9,156e-9,162e-9,168e-9,174e-9,180e-9,186e-9,192e-9,198e-9,204e-9,210e-9,216e-9,222e-9" > bench.txt
.endc
.end
