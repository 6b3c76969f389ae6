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
* Codes 0 to 15 at VTUNE 0.2 V, then 0 to 15 at 1.0 V. A code step settles
* slowly, most at slow, because each bank bit's channel follows its DB line
* through the bit's feed resistor (failure log, entry 57): one step read
* 1900 to 2900 ppm high after 3.8 ns there and about 140 ppm after 6.5 ns.
* A code state therefore lasts 7 ns, the first 6 ns, the states after the
* step in which every bit flips (codes 8 and 24) 11 ns and the VTUNE step
* 12 ns. VTUNE only steps up, because the varactors leave inversion slowly.
vcode0    c0_s     0        dc 0 pwl(0 0 6n 0 6.1n {vdd} 13n {vdd} 13.1n 0 20n 0 20.1n
+ {vdd} 27n {vdd} 27.1n 0 34n 0 34.1n {vdd} 41n {vdd} 41.1n 0 48n 0 48.1n {vdd} 55n
+ {vdd} 55.1n 0 66n 0 66.1n {vdd} 73n {vdd} 73.1n 0 80n 0 80.1n {vdd} 87n {vdd} 87.1n 0
+ 94n 0 94.1n {vdd} 101n {vdd} 101.1n 0 108n 0 108.1n {vdd} 115n {vdd} 115.1n 0 127n 0
+ 127.1n {vdd} 134n {vdd} 134.1n 0 141n 0 141.1n {vdd} 148n {vdd} 148.1n 0 155n 0 155.1n
+ {vdd} 162n {vdd} 162.1n 0 169n 0 169.1n {vdd} 176n {vdd} 176.1n 0 187n 0 187.1n {vdd}
+ 194n {vdd} 194.1n 0 201n 0 201.1n {vdd} 208n {vdd} 208.1n 0 215n 0 215.1n {vdd} 222n
+ {vdd} 222.1n 0 229n 0 229.1n {vdd})
vcode1    c1_s     0        dc 0 pwl(0 0 13n 0 13.1n {vdd} 27n {vdd} 27.1n 0 41n 0 41.1n
+ {vdd} 55n {vdd} 55.1n 0 73n 0 73.1n {vdd} 87n {vdd} 87.1n 0 101n 0 101.1n {vdd} 115n
+ {vdd} 115.1n 0 134n 0 134.1n {vdd} 148n {vdd} 148.1n 0 162n 0 162.1n {vdd} 176n {vdd}
+ 176.1n 0 194n 0 194.1n {vdd} 208n {vdd} 208.1n 0 222n 0 222.1n {vdd})
vcode2    c2_s     0        dc 0 pwl(0 0 27n 0 27.1n {vdd} 55n {vdd} 55.1n 0 87n 0 87.1n
+ {vdd} 115n {vdd} 115.1n 0 148n 0 148.1n {vdd} 176n {vdd} 176.1n 0 208n 0 208.1n {vdd})
vcode3    c3_s     0        dc 0 pwl(0 0 55n 0 55.1n {vdd} 115n {vdd} 115.1n 0 176n 0
+ 176.1n {vdd})
vtuning   vt_s     0        dc 0.2 pwl(0 0.2 115n 0.2 115.1n 1.0)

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
* Zcm = (Z11 + Z21) / 2. The probes drive from the macro's VSS and every
* source node is read against it, because the bench's ground and supply wires
* are not in the oscillator's loop. Read against bench ground, they added
* about 15 ohm to the common-mode impedance at 12 GHz and lifted the peaks.
iprobep   vssm     xdut.sp1 dc 0 ac 0
iproben   vssm     xdut.sn1 dc 0 ac 0

* ---- bank lines held at their running levels ----------------------------------------
* The tank is measured with EN low, so that the pairs carry no current. EN low
* takes the DB lines to VSS, so each line is tied through 1 ohm to the level
* read at the enabled operating point, against the macro's VSS. The ties are
* open (1 Tohm) otherwise.
rhold_d0  xdut.d0  hold_d0  1e12
vhold_d0  hold_d0  vssm     dc 0
rhold_d1  xdut.d1  hold_d1  1e12
vhold_d1  hold_d1  vssm     dc 0
rhold_d2  xdut.d2  hold_d2  1e12
vhold_d2  hold_d2  vssm     dc 0
rhold_d3  xdut.d3  hold_d3  1e12
vhold_d3  hold_d3  vssm     dc 0
rhold_b0  xdut.db0 hold_b0  1e12
vhold_b0  hold_b0  vssm     dc 0
rhold_b1  xdut.db1 hold_b1  1e12
vhold_b1  hold_b1  vssm     dc 0
rhold_b2  xdut.db2 hold_b2  1e12
vhold_b2  hold_b2  vssm     dc 0
rhold_b3  xdut.db3 hold_b3  1e12
vhold_b3  hold_b3  vssm     dc 0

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
.tran 2p 236n 0 2p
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
  let const.hold_d0[$state] = v(xdut.d0) - v(vssm)
  let const.hold_d1[$state] = v(xdut.d1) - v(vssm)
  let const.hold_d2[$state] = v(xdut.d2) - v(vssm)
  let const.hold_d3[$state] = v(xdut.d3) - v(vssm)
  let const.hold_b0[$state] = v(xdut.db0) - v(vssm)
  let const.hold_b1[$state] = v(xdut.db1) - v(vssm)
  let const.hold_b2[$state] = v(xdut.db2) - v(vssm)
  let const.hold_b3[$state] = v(xdut.db3) - v(vssm)
  alter iprobep acmag = 1
  alter iproben acmag = 0
  ac lin 77 12g 50g
  set fname = "op_p_{$state}.txt"
  wrdata $fname v(xdut.sp1)-v(vssm) v(xdut.sp2)-v(vssm)
  alter iprobep acmag = 0
  alter iproben acmag = 1
  ac lin 77 12g 50g
  set fname = "op_n_{$state}.txt"
  wrdata $fname v(xdut.sn1)-v(vssm) v(xdut.sn2)-v(vssm)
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
  let off_bias = abs(v(xdut.d0) - v(vssm) - const.hold_d0[$state])
  let off_bias = off_bias + abs(v(xdut.d1) - v(vssm) - const.hold_d1[$state])
  let off_bias = off_bias + abs(v(xdut.d2) - v(vssm) - const.hold_d2[$state])
  let off_bias = off_bias + abs(v(xdut.d3) - v(vssm) - const.hold_d3[$state])
  let off_bias = off_bias + abs(v(xdut.db0) - v(vssm) - const.hold_b0[$state])
  let off_bias = off_bias + abs(v(xdut.db1) - v(vssm) - const.hold_b1[$state])
  let off_bias = off_bias + abs(v(xdut.db2) - v(vssm) - const.hold_b2[$state])
  let off_bias = off_bias + abs(v(xdut.db3) - v(vssm) - const.hold_b3[$state])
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
    wrdata $fname v(xdut.sp1)-v(vssm) v(xdut.sp2)-v(vssm)
    alter iprobep acmag = 0
    alter iproben acmag = 1
    ac lin 191 12g 50g
    set fname = "{$load}_n_{$state}.txt"
    wrdata $fname v(xdut.sn1)-v(vssm) v(xdut.sn2)-v(vssm)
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
echo "vdd=$&vdd cpair_p=$&cpair_p cpair_n=$&cpair_n states=32 ends=6e-9,13e-9,20e-9,27e-9,34e-9,41e-9,48e-9,55e-9,66e-9,73e-9,80e-9,87e-9,94e-9,101e-9,108e-9,115e-9,127e-9,134e-9,141e-9,148e-9,155e-9,162e-9,169e-9,176e-9,187e-9,194e-9,201e-9,208e-9,215e-9,222e-9,229e-9,236e-9" > bench.txt
.endc
.end
