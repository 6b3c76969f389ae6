.. ==========================================================================
.. datasheet.rst   ortank 9 GHz LC VCO macro datasheet
.. ==========================================================================

ortank datasheet
================

1. Description
--------------

ortank is a 9 GHz LC VCO hard macro in IHP SG13G2 for an X-band FMCW
level-radar chip. It is built from sg13_lv devices only and runs from 1.14 to
1.26 V over -40 to 105 C. A complementary cross-coupled core drives a
triple-coil transformer tank. The primary coil L1 resonates at F0 with a
4-bit differential MIM bank and AC-coupled PMOS varactors. Two coupled
source-side resonators, L2 under the PMOS pair and L3 under the NMOS pair,
give a widened differential impedance peak near 3F0 and common-mode
resonances near 2F0 and 4F0, which shape the impulse sensitivity function
and cut flicker upconversion. Two source banks on the main bank's code keep
these resonances aligned with F0.

The macro powers down fully between chirp bursts. At EN's rising edge a
slew-limited driver turns the header switch fully on, so the core supply
VDDC follows VDD, the core starts, and READY rises once a detector has seen
the amplitude settle. A CML buffer drives OUTP and OUTN.

Every figure in this datasheet names its view. Transistor figures come from
ngspice on the extracted core (pairs, bank and varactors) with the other
blocks as schematics. Model figures come from the Python model, whose
parameters are taken from block simulations at the same corner. Phase noise
is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

2. Ports
--------

The macro's ports are listed in the following table, with the source and load
that every testbench uses.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Testbench source and load
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - through 1 ohm and 0.5 nH
   * - EN
     - input
     - CMOS, high = on
     - 1 kohm, 100 ps edges
   * - CODE0 to CODE3
     - input
     - CMOS, binary, static while EN is high
     - 1 kohm
   * - VTUNE
     - input
     - 0.2 to 1.0 V
     - 5 kohm, as a loop filter
   * - IREF
     - input
     - 50 uA into the pin
     - current source with 1 Mohm and 1 pF across it, started with EN
   * - OUTP, OUTN
     - output
     - at least 400 mVppd
     - 50 fF each
   * - READY
     - output
     - CMOS
     - 10 fF

CODE = 0 selects the highest band and CODE = 15 the lowest. The reference
current is expected to sleep with the macro, so every wake-up includes the
bias restart. With IREF absent the macro stays off and READY stays low. IREF
must be flowing when EN rises, or within a few nanoseconds of it, as in the
testbench. The bias block looks for it only during its start window, and a
reference that arrives later leaves the macro off, with READY low, until EN is
taken low and high again. VTUNE must be driven from a source of 5 kohm or
less, and its own noise adds to the phase noise by the Kvco of section 5.

3. Operating conditions
-----------------------

The corners at which every row is judged are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 105 C
     - bcs

4. Electrical characteristics
-----------------------------

The sign-off run judges every row at the three corners. Transistor rows are
simulated on the extracted core, the model rows compare the Python model
with the transistors of the same run, and the phase-noise rows are
estimates. The READY guard rows, device stress, the phase margin of any
loop through the header, VDDC at RAIL_OK and at READY, the phase-noise
estimate's supply and varactor-feed margins, the model's function point,
the power-down current and code lines at codes 0 and 15, and the two
mode-change runs (an EN glitch before a wake-up and EN falling during one)
are rows of the project's own.

.. include:: datasheet_characteristics.rst

5. Tuning
---------

The band is covered by 16 codes of the differential bank and the varactors'
fine range. The bank's LSB step is 13.8 fF, and the varactors are sized for
a fine range of about 1.6 steps at tt at the code with the largest step.
Each curve below is the model at five VTUNE points, with the transistors of
the same run at both ends. The model takes L1's effective
inductance from an .ac run of the coils with the source banks on the
secondaries, and each nonlinear part's capacitance and conductance from a
short transient that drives it at the model's amplitude and frequency, so
the pairs' and varactors' large-signal capacitance is in it. It agrees with
the transistors within the model_frequency row at every code and corner of
section 4.

.. image:: datasheet_tuning.png

Kvco is negative, because a higher VTUNE inverts more of each varactor's
channel. The loop's designer adds the loop filter's noise through it, since
VTUNE is an input and the estimate of section 6 is stated with a quiet
VTUNE.

.. include:: datasheet_tuning.rst

The band edges at the crossings of the ranges, from the crossing run of
commit cc282d3 outside CI (``doc/crossings.rst``), are given in the following
table with the same margins. Both edges are met at every crossing, with the
least margin where the passives' corner opposes the process corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - band_top (GHz)
     - Margin
     - band_bottom (GHz)
     - Margin
   * - slow_cold
     - 10.132
     - 5.5%
     - 8.524
     - 3.2%
   * - fast_hot_low
     - 9.912
     - 3.3%
     - 8.397
     - 4.8%
   * - slow_passives_fast
     - 10.286
     - 7.1%
     - 8.770
     - 0.3%
   * - fast_passives_slow
     - 9.740
     - 1.5%
     - 8.153
     - 7.9%
   * - slow_cold_high
     - 10.076
     - 5.0%
     - 8.483
     - 3.7%
   * - fast_cold_high
     - 9.881
     - 2.9%
     - 8.349
     - 5.4%

The model across temperature at codes 0, 8 and 15 is in the model's
temperature record (``doc/model_temperature.rst``).

6. Phase noise
--------------

Phase noise is an estimate. The impulse sensitivity functions (ISFs) of TP,
SP1 and SN1 are found by charge injection at 16 phases of a cycle on the
running macro, against an unperturbed run on the same time grid, and TN, SP2
and SN2 take their partner's ISF half a cycle later. Each pair device's
white and flicker current noise comes from .noise at 16 operating points of
the cycle, which gives its noise-modulating function. The coils' series
resistances, the bank switches and the kit's poly feed resistors are
included. Two slow paths are read in the same transients: a current pulse
at VDDC gives the core's pushing, which carries VDDC's noise from .noise of
the macro at its balanced operating point, and charges at the varactor
gates VGP and VGN give each gate's total phase shift once its feed has
returned it, which carries the feed resistors' thermal noise. The varactor
feeds are also given at the steepest Kvco of the code's tuning curve from
the model, as a worst case. The estimate is stated with a quiet VTUNE and a
noiseless VDD. The 5 kohm VTUNE source of the testbench is printed beside it
through the tuning gain, and VDD's noise adds K^2 Sv / (2 fm^2) with the
pushing K of about -330 MHz/V at tt, code 8 (-357 at code 0), so VDD must
carry at most about 3 nV/rtHz at 1 MHz for that term to stay 10 dB under the
estimate (``doc/vddc_noise.rst``). The varactor channels and the buffer and
detector are not included.

.. image:: datasheet_phase_noise.png

.. include:: datasheet_phase_noise.rst

FoM and FoM_T follow the figure-of-merit reference, Section II (equations 1
and 8), in which a lower FoM is better: FoM = L(foffset) - 20 log(f0 /
foffset) + 10 log(PDC / 1 mW) and FoM_T = FoM - 20 log(FTR / 10%). The
reference's text gives FTR as (fmax + fmin) / fcenter, which is 2 for every
oscillator, so FTR is taken here as (fmax - fmin) / fcenter. The
triple-coil reference (Section IV, Table I) states its figures with the
opposite sign: -PN + 20 log(fLO / foffset) - 10 log(PDC / 1 mW), 192 to
189.3 dBc/Hz at 1 MHz and 194.7 to 191.3 dBc/Hz at 10 MHz, FoM_T 200.6 to
197.9 and 203.3 to 199.9 dBc/Hz, with 1.2 mW of core power and a 27% range
(7.7 to 10.1 GHz) in 65 nm CMOS, measured. ortank's power includes the CML
buffer (about 2 to 3 mW of the total), which that reference's core power does
not.

A cross-check outside CI put seeded white noise into the running macro at
tt, code 8, and the phase diffusion gave -131.9 dBc/Hz at 10 MHz against
-131.3 dBc/Hz from the ISF estimate of the same sources
(``doc/pn_crosscheck.rst``).

7. Wake-up and power-down
-------------------------

The wake-up at tt, code 15 is shown below. EN rises at 0 ns, the header gate
ramps down, RAIL_OK rises once VDDC has settled, the bench's 0.1 mV seed
starts the core, and READY rises once the detector has seen the amplitude
settle.

.. image:: datasheet_wakeup.png

In power-down every bank gate line (D0 to D3) is held at VSS whatever the
code, so no bank or source-bank switch is on while asleep, and the current
hardly depends on the code. The lines return to the code within 14 ns of EN
rising, ahead of RAIL_OK.

.. include:: datasheet_powerdown.rst

8. Layout
---------

The drawn core (pairs, differential bank and varactors) is shown below. It is
clean in KLayout DRC and LVS, and its extraction is simulated in every row.
The coils are lumped elements outside the core, and the other blocks are
schematics.

.. image:: core_layout.png

9. Open items
-------------

The items not yet met are listed in the pending list (``signoff/pending``),
which CI prints. At one crossing of the ranges (ff, 1.26 V, 105 C with slow
passives) the function point at code 8 reads 8.759 GHz against at least
8.8 GHz and VDDC at RAIL_OK is 2.8 mV outside its row at code 15, and the
sign-off's CPU time is over its budget. The crossings are recorded in
``doc/crossings.rst``.
