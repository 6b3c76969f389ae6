* ortank harmonics: source resonances against F0 at every code
* ==========================================================================
* harmonics.sp   3F0, 2F0 and 4F0 alignment, every code, both VTUNE ends
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param sequence=1 warm=1 vtune=0.6
* With EN low at slow and -40 C the off devices leave some nodes all but
* floating, and the operating points failed; 1 Tohm from every node to ground
* lets them converge. Each of the 256 operating points (every ac analysis
* solves its own) failed its first direct attempt and went on to gmin
* stepping, so noopiter skips that attempt (CPU record, section 12).
.option klu rshunt=1e12 noopiter

* ---- 32 states in one warm transient ---------------------------------------------
* Codes 0 to 15 at VTUNE 0.2 V, then 0 to 15 at 1.0 V. A code state lasts
* 3.8 ns (1.3 ns to settle, then 20 cycles), the first 6 ns and the VTUNE step
* 8 ns. VTUNE only steps up, because the varactors leave inversion slowly.
* Codes 8 and 24 follow the step in which every bit flips, after which F0
* settles slowly, most at slow (1.3 ns read 1.2% high there, 0.19% at tt).
* Those states last 7.3 ns, which leaves under 0.05% at every corner.
vcode0    c0_s     0        dc 0 pwl(0 0 6n 0 6.1n {vdd} 9.8n {vdd} 9.9n 0 13.6n 0
+ 13.7n {vdd} 17.4n {vdd} 17.5n 0 21.2n 0 21.3n {vdd} 25n {vdd} 25.1n 0 28.8n 0
+ 28.9n {vdd} 32.6n {vdd} 32.7n 0 39.9n 0 40n {vdd} 43.7n {vdd} 43.8n 0 47.5n 0
+ 47.6n {vdd} 51.3n {vdd} 51.4n 0 55.1n 0 55.2n {vdd} 58.9n {vdd} 59n 0 62.7n 0
+ 62.8n {vdd} 66.5n {vdd} 66.6n 0 74.5n 0 74.6n {vdd} 78.3n {vdd} 78.4n 0 82.1n 0
+ 82.2n {vdd} 85.9n {vdd} 86n 0 89.7n 0 89.8n {vdd} 93.5n {vdd} 93.6n 0 97.3n 0
+ 97.4n {vdd} 101.1n {vdd} 101.2n 0 108.4n 0 108.5n {vdd} 112.2n {vdd} 112.3n 0
+ 116n 0 116.1n {vdd} 119.8n {vdd} 119.9n 0 123.6n 0 123.7n {vdd} 127.4n {vdd}
+ 127.5n 0 131.2n 0 131.3n {vdd})
vcode1    c1_s     0        dc 0 pwl(0 0 9.8n 0 9.9n {vdd} 17.4n {vdd} 17.5n 0 25n 0
+ 25.1n {vdd} 32.6n {vdd} 32.7n 0 43.7n 0 43.8n {vdd} 51.3n {vdd} 51.4n 0 58.9n 0
+ 59n {vdd} 66.5n {vdd} 66.6n 0 78.3n 0 78.4n {vdd} 85.9n {vdd} 86n 0 93.5n 0
+ 93.6n {vdd} 101.1n {vdd} 101.2n 0 112.2n 0 112.3n {vdd} 119.8n {vdd} 119.9n 0
+ 127.4n 0 127.5n {vdd})
vcode2    c2_s     0        dc 0 pwl(0 0 17.4n 0 17.5n {vdd} 32.6n {vdd} 32.7n 0
+ 51.3n 0 51.4n {vdd} 66.5n {vdd} 66.6n 0 85.9n 0 86n {vdd} 101.1n {vdd} 101.2n 0
+ 119.8n 0 119.9n {vdd})
vcode3    c3_s     0        dc 0 pwl(0 0 32.6n 0 32.7n {vdd} 66.5n {vdd} 66.6n 0
+ 101.1n 0 101.2n {vdd})
vtuning   vt_s     0        dc 0.2 pwl(0 0.2 66.5n 0.2 66.6n 1.0)

* ---- ramp latch set for the enabled operating points ------------------------------
* The bias block's ramp latch settles either way in a DC solution, and unset it
* leaves the regulation path open with VDDC near 0.3 to 0.5 V. It is tied
* through 1 ohm to the state that its own logic holds: set for the enabled
* operating points, reset with EN low, and let go for the transient.
rlatch    xdut.xbias.done latch_s 1
vlatch    latch_s  0        {vdd}
.save v(xdut.tp) v(xdut.tn) v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.vddc)
.save v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.db0) v(xdut.db1) v(xdut.db2) v(xdut.db3)
.save v(vssm) v(xdut.vddl)

* ---- small-signal probes at the source nodes ------------------------------------
* One side driven at a time. By symmetry Zdm = 2 (Z11 - Z21) and
* Zcm = (Z11 + Z21) / 2.
iprobep   0        xdut.sp1 dc 0 ac 0
iproben   0        xdut.sn1 dc 0 ac 0

* ---- bank lines held at their running levels ----------------------------------------
* The tank is measured with EN low, so that the pairs carry no current. EN low
* takes the DB lines to VSS, so each line is tied through 1 ohm to the level
* read at the enabled operating point. The ties are open (1 Tohm) otherwise.
rhold_d0  xdut.d0  hold_d0  1e12
vhold_d0  hold_d0  0        dc 0
rhold_d1  xdut.d1  hold_d1  1e12
vhold_d1  hold_d1  0        dc 0
rhold_d2  xdut.d2  hold_d2  1e12
vhold_d2  hold_d2  0        dc 0
rhold_d3  xdut.d3  hold_d3  1e12
vhold_d3  hold_d3  0        dc 0
rhold_b0  xdut.db0 hold_b0  1e12
vhold_b0  hold_b0  0        dc 0
rhold_b1  xdut.db1 hold_b1  1e12
vhold_b1  hold_b1  0        dc 0
rhold_b2  xdut.db2 hold_b2  1e12
vhold_b2  hold_b2  0        dc 0
rhold_b3  xdut.db3 hold_b3  1e12
vhold_b3  hold_b3  0        dc 0

* ---- capacitance of the running pairs ----------------------------------------------
* Each capacitor adds, from source to gate, what one pair device adds at its
* source when it is driven hard on: two thirds of the rise of cgg from Vgs = 0
* to VDD (the channel's share at the source in saturation), taken at the fast
* corner, where it is largest (pmos_fast 100 um at L 0.13: 36.3 fF; nmos_fast
* 40 um at L 0.2: 35.2 fF). The PMOS value also holds 7 fF of source junction,
* because VDDC is at 0 V in the measured state and the source junction is
* reverse biased by VDD instead of about 20 mV.
.param cpair_p=44f cpair_n=36f
crunp1    xdut.sp1 xdut.tn  1e-21
crunp2    xdut.sp2 xdut.tp  1e-21
crunn1    xdut.sn1 xdut.tn  1e-21
crunn2    xdut.sn2 xdut.tp  1e-21

.csparam vdd={vdd}
.csparam cpair_p={cpair_p}
.csparam cpair_n={cpair_n}
.tran 2p 135n 0 2p
.control
set num_threads=1

* ---- enabled operating point of every state ----
* The post checks VDDC and the code read back from the bank lines, because a
* failed operating point falls back to a quiet one without an error. Both are
* written with the macro's own rails, because the supply current lifts its VSS
* through the bench's ground wire (8.5 mV at fast), and the code's weighted
* sum would carry that offset 15 times.
let hold_d0 = vector(32)
let hold_d1 = vector(32)
let hold_d2 = vector(32)
let hold_d3 = vector(32)
let hold_b0 = vector(32)
let hold_b1 = vector(32)
let hold_b2 = vector(32)
let hold_b3 = vector(32)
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
  let op_vss = v(vssm)
  let op_vddl = v(xdut.vddl)
  let op_vddc = v(xdut.vddc)
  let op_d0 = v(xdut.d0)
  let op_d1 = v(xdut.d1)
  let op_d2 = v(xdut.d2)
  let op_d3 = v(xdut.d3)
  set fname = "op_{$state}.txt"
  echo "vss=$&op_vss vddl=$&op_vddl vddc=$&op_vddc d0=$&op_d0 d1=$&op_d1 d2=$&op_d2 d3=$&op_d3" > $fname
  let const.hold_d0[$state] = v(xdut.d0)
  let const.hold_d1[$state] = v(xdut.d1)
  let const.hold_d2[$state] = v(xdut.d2)
  let const.hold_d3[$state] = v(xdut.d3)
  let const.hold_b0[$state] = v(xdut.db0)
  let const.hold_b1[$state] = v(xdut.db1)
  let const.hold_b2[$state] = v(xdut.db2)
  let const.hold_b3[$state] = v(xdut.db3)
  alter iprobep acmag = 1
  alter iproben acmag = 0
  ac lin 77 12g 50g
  set fname = "op_p_{$state}.txt"
  wrdata $fname v(xdut.sp1) v(xdut.sp2)
  alter iprobep acmag = 0
  alter iproben acmag = 1
  ac lin 77 12g 50g
  set fname = "op_n_{$state}.txt"
  wrdata $fname v(xdut.sn1) v(xdut.sn2)
end

* ---- tank with the pairs off, then with the running pairs' capacitance ----
alter vlatch dc = 0
alter ven dc = 0
alter iref dc = 0
alter rhold_d0 = 1
alter rhold_d1 = 1
alter rhold_d2 = 1
alter rhold_d3 = 1
alter rhold_b0 = 1
alter rhold_b1 = 1
alter rhold_b2 = 1
alter rhold_b3 = 1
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
  alter vhold_d0 dc = const.hold_d0[$state]
  alter vhold_d1 dc = const.hold_d1[$state]
  alter vhold_d2 dc = const.hold_d2[$state]
  alter vhold_d3 dc = const.hold_d3[$state]
  alter vhold_b0 dc = const.hold_b0[$state]
  alter vhold_b1 dc = const.hold_b1[$state]
  alter vhold_b2 dc = const.hold_b2[$state]
  alter vhold_b3 dc = const.hold_b3[$state]
  op
  let off_vddc = v(xdut.vddc)
  let off_bias = abs(v(xdut.db0) - const.hold_b0[$state]) + abs(v(xdut.db3) - const.hold_b3[$state])
  set fname = "off_{$state}.txt"
  echo "vddc=$&off_vddc bias_error=$&off_bias" > $fname
  alter crunp1 = 1e-21
  alter crunp2 = 1e-21
  alter crunn1 = 1e-21
  alter crunn2 = 1e-21
  foreach load tank loaded
    alter iprobep acmag = 1
    alter iproben acmag = 0
    ac lin 191 12g 50g
    set fname = "{$load}_p_{$state}.txt"
    wrdata $fname v(xdut.sp1) v(xdut.sp2)
    alter iprobep acmag = 0
    alter iproben acmag = 1
    ac lin 191 12g 50g
    set fname = "{$load}_n_{$state}.txt"
    wrdata $fname v(xdut.sn1) v(xdut.sn2)
    alter crunp1 = $&cpair_p
    alter crunp2 = $&cpair_p
    alter crunn1 = $&cpair_n
    alter crunn2 = $&cpair_n
  end
end

* ---- F0 of every state, warm start, EN high throughout ----
alter rlatch = 1e12
alter ven dc = $&vdd
alter iref dc = 50e-6
alter rhold_d0 = 1e12
alter rhold_d1 = 1e12
alter rhold_d2 = 1e12
alter rhold_d3 = 1e12
alter rhold_b0 = 1e12
alter rhold_b1 = 1e12
alter rhold_b2 = 1e12
alter rhold_b3 = 1e12
alter crunp1 = 1e-21
alter crunp2 = 1e-21
alter crunn1 = 1e-21
alter crunn2 = 1e-21
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vtuning dc = 0.2
run
wrdata harmonics.txt v(xdut.tp)-v(xdut.tn)
echo "vdd=$&vdd cpair_p=$&cpair_p cpair_n=$&cpair_n states=32 ends=6e-9,9.8e-9,13.6e-9,17.4e-9,21.2e-9,25e-9,28.8e-9,32.6e-9,39.9e-9,43.7e-9,47.5e-9,51.3e-9,55.1e-9,58.9e-9,62.7e-9,66.5e-9,74.5e-9,78.3e-9,82.1e-9,85.9e-9,89.7e-9,93.5e-9,97.3e-9,101.1e-9,108.4e-9,112.2e-9,116e-9,119.8e-9,123.6e-9,127.4e-9,131.2e-9,135e-9" > bench.txt
.endc
.end
