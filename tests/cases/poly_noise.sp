* kit poly resistors in .noise: open-circuit noise against 4kTR
* ==========================================================================
* poly_noise.sp   rppd and rsil make thermal noise in .noise
* ==========================================================================
* header.spice (written by the test) holds the kit's resistor models.
.include header.spice
ia   0 a dc 1u
xra  a 0 0 rppd w=0.5u l=40u
ib   0 b dc 1u
xrb  b 0 0 rsil w=0.5u l=10u
ic   0 c dc 1u
rc   c 0 10k
vin  in 0 dc 0 ac 1
rin  in 0 1
* KLU breaks .noise
.option sparse
.control
set num_threads=1
op
let r_rppd = v(a)/1u
let r_rsil = v(b)/1u
let r_ideal = v(c)/1u
noise v(a) vin lin 1 1e6 1e6
let ratio_rppd = onoise_spectrum^2/(4*1.380649e-23*300.15*op1.r_rppd)
print ratio_rppd
noise v(b) vin lin 1 1e6 1e6
let ratio_rsil = onoise_spectrum^2/(4*1.380649e-23*300.15*op1.r_rsil)
print ratio_rsil
noise v(c) vin lin 1 1e6 1e6
let ratio_ideal = onoise_spectrum^2/(4*1.380649e-23*300.15*op1.r_ideal)
print ratio_ideal
.endc
.end
