* van der Pol LC oscillator, f0 = 1 GHz, Q = 62.8, amplitude 1 V
* ==========================================================================
* isf_lc.sp   charge injection into an ideal tank, known ISF cos(x)
* ==========================================================================
* g - 1/r = 1 mS of negative conductance against b v^3 holds the amplitude at
* sqrt(4 (g - 1/r) / (3 b)) = 1 V. The reference and the perturbed run share
* every breakpoint; scale sets the charge.
.param r=1k c=10p l={1/((6.283185307179586*1e9)**2*c)} g=2m b={4m/3} q=0.1p scale=0
c1   v 0 {c}
l1   v 0 {l}
r1   v 0 {r}
bneg 0 v i={g}*v(v)-{b}*v(v)*v(v)*v(v)
iinj 0 v pwl(
+ 0 0 4.9900e-09 0 5.0000e-09 {1*scale*q/10p} 5.0100e-09 0
+ 8.0550e-09 0 8.0650e-09 {-1*scale*q/10p} 8.0750e-09 0 1.1115e-08 0
+ 1.1125e-08 {1*scale*q/10p} 1.1135e-08 0 1.4180e-08 0 1.4190e-08 {-1*scale*q/10p}
+ 1.4200e-08 0 1.7240e-08 0 1.7250e-08 {1*scale*q/10p} 1.7260e-08 0
+ 2.0305e-08 0 2.0315e-08 {-1*scale*q/10p} 2.0325e-08 0 2.3365e-08 0
+ 2.3375e-08 {1*scale*q/10p} 2.3385e-08 0 2.6430e-08 0 2.6440e-08 {-1*scale*q/10p}
+ 2.6450e-08 0 2.9490e-08 0 2.9500e-08 {1*scale*q/10p} 2.9510e-08 0
+ 3.2555e-08 0 3.2565e-08 {-1*scale*q/10p} 3.2575e-08 0 3.5615e-08 0
+ 3.5625e-08 {1*scale*q/10p} 3.5635e-08 0 3.8680e-08 0 3.8690e-08 {-1*scale*q/10p}
+ 3.8700e-08 0 4.1740e-08 0 4.1750e-08 {1*scale*q/10p} 4.1760e-08 0
+ 4.4805e-08 0 4.4815e-08 {-1*scale*q/10p} 4.4825e-08 0 4.7865e-08 0
+ 4.7875e-08 {1*scale*q/10p} 4.7885e-08 0 5.0930e-08 0 5.0940e-08 {-1*scale*q/10p}
+ 5.0950e-08 0 )
.ic v(v)=1
.option trtol=1000
.tran 5p 58n 0 5p uic
.control
set num_threads=1
run
set wr_singlescale
wrdata isf_lc_ref.txt v(v)
alterparam scale=1
reset
run
wrdata isf_lc_pert.txt v(v)
echo isf-lc-done
.endc
.end
