.. ==========================================================================
.. vddc_noise.rst   core supply noise and core pushing
.. ==========================================================================

VDDC noise and pushing
======================

The core supply VDDC is VDD through the header switch, and the core turns
its noise into phase noise through its pushing K, as L(fm) = K^2 Sv /
(2 fm^2). Until the change of section 5 the driver regulated VDDC at NBIAS
plus XFB's Vsg plus the drop of XFS, and up to the loop's crossover (100 to
270 MHz) VDDC followed the noise of NBIAS and of the regulation devices.
Sections 2 and 3 give that regulated macro's figures. Two benches
outside CI measure both parts: ``make vddc_noise`` (``benches/vddc_noise.sp``,
read by ``ortank/vddcnoise.py``) and ``make pushing`` (``ortank/pushing.py``).
The design target is at most 1.5 nV/rtHz at 1 MHz at code 0 and 1.8 nV/rtHz
at code 8, at tt and fast.

1. Method
---------

The noise bench runs .noise from VDDC to the supply source on the whole macro
at the balanced operating point of a warm deck (TP equal to TN, no kick),
with the regulation loop closed, from 1 kHz to 10 GHz at 10 points a decade.
The bias block's ramp latch is tied to its running state through 1 ohm. The
bench reads each device's total output noise from the ASCII raw file, checks
that they add up to the analysis' own sum within 1%, and prints the density
at 1 and 10 MHz with the five largest devices. Before the runs, the target
shows with ``tests/cases/poly_noise.sp`` that the kit's rppd and rsil give
4kTR of open-circuit noise in .noise within 1%.

The pushing bench takes VDDC's level and noise from the same deck at the
same code and corner. It then forces VDDC 20 mV below and above that level
with an ideal source, as a measurement, in two warm runs of 10 ns at a fixed
2 ps step with the trapezoidal method, and reads the frequency over the last
20 cycles. K is the difference of the two frequencies over 40 mV. In the
run at tt, code 8, the difference read over windows ending at 4 to 10 ns
moved by 0.17 MHz of its 13.7 MHz, while both frequencies drifted alike by
8 MHz.

2. VDDC noise
-------------

The runs were made by ``make vddc_noise`` at commit a19cb47. Their figures
are given in the following table, with each largest source's part of the
noise power at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VDDC (V)
     - 1 MHz (nV/rtHz)
     - 10 MHz (nV/rtHz)
     - Largest sources at 1 MHz
   * - tt, 0
     - 1.1236
     - 19.26
     - 10.82
     - XDIO 70.9%, XFB 25.5%, XCOPY 2.6%
   * - tt, 8
     - 1.1235
     - 19.28
     - 10.83
     - XDIO 70.9%, XFB 25.5%, XCOPY 2.6%
   * - slow, 0
     - 1.1318
     - 0.570
     - 0.430
     - header 34.8%, XFB 18.9%, buffer bias 27.7%
   * - slow, 8
     - 1.1319
     - 0.570
     - 0.430
     - header 34.7%, XFB 19.0%, buffer bias 27.7%
   * - fast, 0
     - 1.0379
     - 17.55
     - 10.41
     - XDIO 71.1%, XFB 24.1%, XCOPY 2.9%
   * - fast, 8
     - 1.0378
     - 17.54
     - 10.41
     - XDIO 71.1%, XFB 24.1%, XCOPY 2.9%

At slow the header is fully on and VDDC is not regulated. At tt and fast,
NBIAS's diode XDIO reaches VDDC twice, through XFB's gate and through the
ramp copy XCOPY, whose current sets XFB's Vsg. XFB's part is mostly its
flicker noise.

3. Pushing and the supply's phase noise
---------------------------------------

The runs were made by ``make pushing`` at commit a19cb47, and their figures
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - K (MHz/V)
     - Supply's L at 1 MHz (dBc/Hz)
     - Supply's L at 10 MHz (dBc/Hz)
   * - tt, 0
     - -368.3
     - -106.0
     - -131.0
   * - tt, 8
     - -342.0
     - -106.6
     - -131.6
   * - tt, 15
     - -314.1
     - -107.4
     - -132.4
   * - fast, 0
     - -295.4
     - -108.7
     - -133.3
   * - fast, 8
     - -287.4
     - -109.0
     - -133.5
   * - fast, 15
     - -274.3
     - -109.4
     - -133.9

A run of the noise bench costs 5.5 CPU-seconds and a run of the pushing bench
48 CPU-seconds (tt, code 8).

4. Regulator attempts
---------------------

A low-pass filter on XFB's gate was tried and withdrawn (failure log,
entries 62 to 66). NBIAS reaches VDDC mostly through the ramp copy, so the
copy's gate must be filtered as well. A capacitor large enough to hold the
filter resistor's own noise under NBIAS's (some 20 pF with 2 Mohm of rppd)
stopped the start-up when joined to NBIAS through the bypass, and even 3 pF
did. With both gates filtered ideally, the regulator's own devices still left
10.4 nV/rtHz, and 2.3 nV/rtHz with XFB resized and its gate level shifted,
because XFB's gm at 0.65 mA and a Vsg of 0.68 V is 4.7 mS. Three times the
ramp current left 2.5 nV/rtHz, against about 3.3 nV/rtHz for the supply term
to sit 10 dB under the rest of the estimate at tt.

5. Header as a switch
---------------------

The regulation devices were then removed, and the header is a switch at
every corner, as it was at slow (failure log, entry 68). VDDC follows VDD
through the header's few ohms, and the macro adds only the header's and its
neighbours' own noise. The runs of ``make vddc_noise`` and ``make pushing``
at commit 0256d13 (the header switch with the 6 kohm varactor feeds, before
the settled detect's change of entry 70) gave the figures in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VDDC (V)
     - 1 MHz (nV/rtHz)
     - 10 MHz (nV/rtHz)
     - K (MHz/V)
     - Supply's L at 1 MHz (dBc/Hz)
   * - tt, 0
     - 1.1830
     - 0.672
     - 0.485
     - -356.8
     - -135.4
   * - tt, 8
     - 1.1832
     - 0.672
     - 0.485
     - -327.0
     - -136.2
   * - tt, 15
     - 1.1836
     - 0.673
     - 0.485
     - -300.0
     - -136.9
   * - slow, 0 and 8
     - 1.1339
     - 0.529
     - 0.424
     -
     -
   * - fast, 0
     - 1.2279
     - 0.881
     - 0.571
     - -219.3
     - -137.3
   * - fast, 8
     - 1.2281
     - 0.881
     - 0.571
     - -216.2
     - -137.4
   * - fast, 15
     - 1.2286
     - 0.882
     - 0.572
     - -205.9
     - -137.8

The largest sources at 1 MHz are the header switch (26 to 38% of the power),
the buffer's bias diode and the core's pairs. The pn bench at commit b22e7b1,
the same circuit, read the pushing from a current pulse at VDDC in its own
transient as -329.5 MHz/V with a standard error of 6.4 MHz/V at tt, code 8,
and its supply term as -136.1 dBc/Hz, 0.06 dB from the figure above. In the
clean-clone run of 8c9e5dc, with the 1.5 kohm feeds, it read -319 MHz/V and
-136.4 dBc/Hz there (datasheet, section 6).

VDD's noise now reaches the core with this pushing. For the supply term to
stay 10 dB under the tank's own noise at 1 MHz (about -113 dBc/Hz at tt,
code 8), VDD must carry at most about 3 nV/rtHz at 1 MHz at the macro's
pin.
