.. ==========================================================================
.. pn_crosscheck.rst   white phase noise in transient against the ISF
.. ==========================================================================

Phase-noise cross-check
=======================

The pn bench estimates the phase noise from impulse sensitivity functions
(ISFs) found by charge injection and device noise found by .noise at the
operating points of one cycle. This cross-check puts white noise into the
running macro itself and compares the phase diffusion that follows with the
ISF estimate of the same sources. It runs outside CI (``make pn_crosscheck``,
tt, code 8, VTUNE 0.6 V) through ``ortank/pncross.py``.

1. Method
---------

The injected sources are seeded ``trrandom`` currents held for 4 ps, each
with the standard deviation that gives its one-sided PSD S, sqrt(S / 8 ps).
They are placed as follows:

- between drain and source of each pair device, with the device's white
  PSD from .noise averaged over the cycle,
- across each of the seven series resistances of the coils, with 4kT/R.

A noiseless run with the same sources at zero amplitude is the reference.
Each of six seeded runs lasts 40 ns after the 2.5 ns start. The phase of TP -
TN against the reference is read every 0.5 ns, and the diffusion constant D
comes from the mean square of disjoint phase increments over a lag, so that
L(fm) = D / (2 pi fm)^2. The ISF estimate of the same stationary sources uses
the pn bench's node ISFs of the same run, each pair device at its
cycle-averaged PSD, and the coils as the pn bench takes them (each series
resistance as a Norton current across its own inductance).

2. Result
---------

The run was made by ``make pn_crosscheck`` at commit 3c292be on 2026-12-24
(seeds 11 to 16), and its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure at 10 MHz
     - dBc/Hz
   * - ISF estimate of the injected sources (stationary pairs, coils)
     - -131.27
   * - Transient, lag 2 ns (108 increments, D 231 rad^2/s)
     - -132.33
   * - Transient, lag 4 ns (54 increments, D 254 rad^2/s)
     - -131.92
   * - Transient, lag 8 ns (24 increments, D 308 rad^2/s)
     - -131.07
   * - pn bench's white estimate of the same sources with the pairs cyclostationary
     - -133.14

The transient at the 4 ns lag lies 0.65 dB below the ISF estimate. With 54
increments the spread of a mean square is about 19%, or 0.8 dB, so the two
agree. The rise of D with the lag is within the spread of the fewer long
increments. The rms phase after 40 ns was 1.22 mrad.

The cross-check covers the white part of the estimate only, with the pair
noise taken as stationary. The pn bench's own figure weights the pair noise
by its noise modulating function, which at tt, code 8 lowers the white phase
noise of these sources by 1.9 dB, because the pairs are noisiest where the
ISF is small. The flicker part, the bank switches and the feed resistors are
not checked here. The run took 1425 CPU-seconds.
