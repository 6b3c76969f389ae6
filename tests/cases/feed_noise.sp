* varactor gate feed in .noise: rppd into the gate's capacitance against 4kTR
* ==========================================================================
* feed_noise.sp   rppd feed of ortank_core's varactor gates in .noise
* ==========================================================================
* header.spice (written by the test) holds the kit's resistor models.
.include header.spice

* ---- feed and gate -----------------------------------------------------------
* The DC current reads the feed's resistance, because the capacitor is open at DC.
idc       0        gate     dc 1u
xfeed     gate     0        0    rppd w=0.5u l=2.65u
cgate     gate     0        340f

* ---- noise input ---------------------------------------------------------------
vin       in       0        dc 0 ac 1
rin       in       0        1

* KLU breaks .noise
.option sparse
.control
set num_threads=1
op
let r_feed = v(gate)/1u
let f_corner = 1/(2*pi*r_feed*340e-15)
print r_feed f_corner
set corner = $&f_corner

* ---- well below the corner, then at it ------------------------------------------
noise v(gate) vin lin 1 1e6 1e6
let low_ratio = onoise_spectrum^2/(4*1.380649e-23*300.15*op1.r_feed)
print low_ratio
noise v(gate) vin lin 1 $corner $corner
let corner_ratio = onoise_spectrum^2/(2*1.380649e-23*300.15*op1.r_feed)
print corner_ratio
.endc
.end
