* ortank buffer: output swing into 50 fF per side at both ends of VTUNE
* ==========================================================================
* buffer.sp   CML output swing at a code's band edges
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=0 sequence=1 warm=1

vcode0    c0_s     0        {vdd*(code-2*floor(code/2))}
vcode1    c1_s     0        {vdd*(floor(code/2)-2*floor(code/4))}
vcode2    c2_s     0        {vdd*(floor(code/4)-2*floor(code/8))}
vcode3    c3_s     0        {vdd*(floor(code/8)-2*floor(code/16))}
vtuning   vt_s     0        pwl(0 0.2 12n 0.2 12.1n 1.0)

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn)

.tran 2p 19n 0 2p
.control
set num_threads=1
run
echo "ends=12e-9,19e-9" > bench.txt
wrdata buffer.txt v(outp)-v(outn) v(xdut.tp)-v(xdut.tn)
.endc
.end
