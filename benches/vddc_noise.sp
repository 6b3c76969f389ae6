* ortank vddc_noise: noise of the core supply VDDC
* ==========================================================================
* vddc_noise.sp   VDDC noise spectrum and its device sources
* ==========================================================================
.include $ROOT/cells/ortank.sp
.include $ROOT/benches/ports.inc
.param code=8 vtune=0.6 warm=1 warm_q=0

* KLU breaks .noise
.option sparse

* ---- operating point -----------------------------------------------------------
* The balanced point of a warm deck, TP equal to TN and no kick, with the
* header on. The bias block's ramp latch settles either way in a
* DC solution, and reset it leaves the header off (VDDC 0.27 V at fast, code
* 8), so it is tied through 1 ohm to the state that its logic holds while the
* macro runs, as in the harmonics and model benches. 1 Tohm to ground holds
* the nodes that the off devices leave all but floating at -40 C.
rlatch    xdut.xbias.done latch_s 1
vlatch    latch_s  0        {vdd}
.option rshunt=1e12

.csparam vdd={vdd}
.control
set num_threads=1

* ---- operating point ----
op
echo "vdd=$&vdd vddc=$&v(xdut.vddc) hg=$&v(xdut.hg) nbias=$&v(xdut.nbias) done=$&v(xdut.xbias.done)" > bench.txt

* ---- noise analysis ----
* It needs an AC magnitude on its input source, and without one it also
* stopped with no convergence. The input noise is not read. A summary count
* of 1 keeps each device's part in the spectra plot, the one before the
* integrated noise.
alter @vsupply[acmag]=1
noise v(xdut.vddc) vsupply dec 10 1k 10g 1
setplot previous
set filetype=ascii
write vddc_noise.raw

* The noise analysis solves its own operating point; the same solve again
* must give the same VDDC.
op
echo "vddc_again=$&v(xdut.vddc)" >> bench.txt
.endc
.end
