* ortank vddc_noise: closed-loop noise of the regulated core supply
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
* regulation loop closed. As in the loop bench, the ramp latch starts set and
* 1 Tohm to ground holds the nodes that the off devices leave all but floating
* at -40 C.
.option rshunt=1e12
.nodeset v(xdut.vddc)=1.1 v(xdut.hg)=0.1 v(xdut.xbias.done)={vdd} v(xdut.xbias.done_b)=0

.csparam vdd={vdd}
.control
set num_threads=1

* ---- operating point, with the ramp latch set ----
* At fast, code 8, gmin stepping dropped the latch's nodeset and found the
* header off (VDDC 0.27 V), while source stepping failed at slow and at fast,
* code 0. Source stepping is taken only where gmin stepping lost the latch.
op
if v(xdut.xbias.done) < 0.5*$&vdd
  option gminsteps=0
  op
end
echo "vdd=$&vdd vddc=$&v(xdut.vddc) hg=$&v(xdut.hg) nbias=$&v(xdut.nbias) done=$&v(xdut.xbias.done)" > bench.txt

* ---- noise analysis ----
* It needs an AC magnitude on its input source, and without one it also
* stopped with no convergence. The input noise is not read.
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
