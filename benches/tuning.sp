* ortank tuning: codes k and k+1 at both ends of VTUNE
* ==========================================================================
* tuning.sp   band edges, fine range, overlap and device stress
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=0 sequence=1 warm=1 t1=6n t2=16n t3=23n t4=32n

* ---- four states in one run --------------------------------------------------
* Code k at VTUNE 0.2 V, code k+1 from t1, VTUNE 1.0 V from t2, code k again
* from t3 to t4. VTUNE only ever steps up, because the varactors leave
* inversion slowly and a falling step settles to 0.1% only after some 15 ns.
* Each state ends with its 20 cycles. A code step settles slowly, most at
* slow, where code 7 to 8 still read 161 ppm high after 10 ns and the step
* back 185 ppm low after 8 ns (failure log, entry 57), so the states after a
* code step last 10 and 9 ns.
vcode0    c0_s     0        pwl(0 {vdd*(floor((code)/1)-2*floor((code)/2))} {t1} {vdd*(floor((code)/1)-2*floor((code)/2))} {t1+100p} {vdd*(floor((code+1)/1)-2*floor((code+1)/2))}
+                           {t3} {vdd*(floor((code+1)/1)-2*floor((code+1)/2))} {t3+100p} {vdd*(floor((code)/1)-2*floor((code)/2))})
vcode1    c1_s     0        pwl(0 {vdd*(floor((code)/2)-2*floor((code)/4))} {t1} {vdd*(floor((code)/2)-2*floor((code)/4))} {t1+100p} {vdd*(floor((code+1)/2)-2*floor((code+1)/4))}
+                           {t3} {vdd*(floor((code+1)/2)-2*floor((code+1)/4))} {t3+100p} {vdd*(floor((code)/2)-2*floor((code)/4))})
vcode2    c2_s     0        pwl(0 {vdd*(floor((code)/4)-2*floor((code)/8))} {t1} {vdd*(floor((code)/4)-2*floor((code)/8))} {t1+100p} {vdd*(floor((code+1)/4)-2*floor((code+1)/8))}
+                           {t3} {vdd*(floor((code+1)/4)-2*floor((code+1)/8))} {t3+100p} {vdd*(floor((code)/4)-2*floor((code)/8))})
vcode3    c3_s     0        pwl(0 {vdd*(floor((code)/8)-2*floor((code)/16))} {t1} {vdd*(floor((code)/8)-2*floor((code)/16))} {t1+100p} {vdd*(floor((code+1)/8)-2*floor((code+1)/16))}
+                           {t3} {vdd*(floor((code+1)/8)-2*floor((code+1)/16))} {t3+100p} {vdd*(floor((code)/8)-2*floor((code)/16))})
vtuning   vt_s     0        pwl(0 0.2 {t2} 0.2 {t2+100p} 1.0)

* At slow, code 13, the transient's operating point failed every gmin and
* source stepping and went to NaN, though the same circuit solves in an op
* alone; 1 Tohm from every node to ground lets it converge (failure log,
* entry 79), as in the harmonics bench.
.option rshunt=1e12

.include $ROOT/benches/stress.inc
.csparam code={code}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.tran 2p {t4} 0 2p
.control
set num_threads=1
run
* states in the order code k low, k high, k+1 high, k+1 low
echo "code=$&code ends=$&t1,$&t4,$&t3,$&t2 vtune=0.2,1.0,1.0,0.2" > bench.txt
wrdata tuning.txt v(xdut.tp)-v(xdut.tn)
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
.endc
.end
