* ortank tuning: codes k and k+1 at both ends of VTUNE
* ==========================================================================
* tuning.sp   band edges, fine range and overlap of a code pair
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=0 sequence=1 kick_q=5e-15

* ---- four states in one run --------------------------------------------------
* code k at VTUNE 0.2 until 30 ns, then 1.0; code k+1 from 42 ns, VTUNE back
* to 0.2 at 54 ns. Each state settles 10 ns before its 20 cycles are taken.
vcode0    c0_s     0        pwl(0 {vdd*(code-2*floor(code/2))} 42n {vdd*(code-2*floor(code/2))}
+                           42.1n {vdd*(code+1-2*floor((code+1)/2))})
vcode1    c1_s     0        pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} 42n {vdd*(floor(code/2)-2*floor(code/4))}
+                           42.1n {vdd*(floor((code+1)/2)-2*floor((code+1)/4))})
vcode2    c2_s     0        pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} 42n {vdd*(floor(code/4)-2*floor(code/8))}
+                           42.1n {vdd*(floor((code+1)/4)-2*floor((code+1)/8))})
vcode3    c3_s     0        pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} 42n {vdd*(floor(code/8)-2*floor(code/16))}
+                           42.1n {vdd*(floor((code+1)/8)-2*floor((code+1)/16))})
vtuning   vt_s     0        pwl(0 0.2 30n 0.2 30.1n 1.0 54n 1.0 54.1n 0.2)

.csparam code={code}
.tran 2p 66n 0 2p
.control
set num_threads=1
run
echo "code=$&code ends=30e-9,42e-9,54e-9,66e-9 vtune=0.2,1.0,1.0,0.2" > bench.txt
wrdata tuning.txt v(xdut.tp)-v(xdut.tn)
.endc
.end
