.. ==========================================================================
.. crossings.rst   block benches at the crossings of the ranges
.. ==========================================================================

Crossings
=========

The sign-off corners pair the slow process with cold, low supply and slow
passives, and the fast process with hot, high supply and fast passives. The
crossings below pair them the other ways. Each block's shortest testbench,
and the harmonics testbench, was run once at each crossing by ``make
crossings`` (configuration ``crossings/ortank_crossings.toml``, extracted
core, no mismatch), outside CI, on 2026-12-25 with the circuit of commit
cc282d3: the bank steps 15% larger, the smaller varactors, the source
resonators trimmed against the macro's VSS, the header as a switch and the
code lines parked in power-down. The mode-change testbench was not run at
the crossings.

1. Crossings
------------

The crossings are listed in the following table. The last two pair the high
supply with cold, where the pairs' device stress is largest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - typical
   * - fast_hot_low
     - ff
     - 1.14 V
     - 105 C
     - typical
   * - slow_passives_fast
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.26 V
     - 105 C
     - wcs
   * - slow_cold_high
     - ss
     - 1.26 V
     - -40 C
     - typical
   * - fast_cold_high
     - ff
     - 1.26 V
     - -40 C
     - typical

2. Results
----------

The following table gives each figure at each crossing, against the limit of
the specification or of the project's own row. Misses are marked. The
alignment rows take the worst code and VTUNE end of one run, and rail_ok_vddc
at code 15 is read from the same start-up runs as the start-up row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - slow_cold_high
     - fast_cold_high
   * - band_top, code 0 (GHz)
     - at least 9.6
     - 10.132
     - 9.912
     - 10.286
     - 9.740
     - 10.076
     - 9.881
   * - band_bottom, code 14 (GHz)
     - at most 8.8
     - 8.524
     - 8.397
     - 8.770
     - 8.153
     - 8.483
     - 8.349
   * - code_overlap, codes 0 and 14 (%)
     - at least 10
     - 97
     - 58
     - 105
     - 46
     - 85
     - 63
   * - device_stress, codes 0 and 14 (V)
     - at most 1.65
     - 1.36
     - 1.39
     - 1.37
     - 1.54
     - 1.54
     - 1.58
   * - dm_peak_3f0, every code (%)
     - at most 6
     - 3.73
     - 2.42
     - 3.20
     - 2.93
     - 3.51
     - 3.05
   * - cm_peak_2f0, every code (%)
     - at most 6
     - 3.00
     - 2.69
     - 3.19
     - 2.87
     - 2.40
     - 2.76
   * - cm_peak_4f0, every code (%)
     - at most 6
     - 3.86
     - 2.71
     - 3.54
     - 3.19
     - 3.79
     - 3.32
   * - output_swing, code 0 (mVppd)
     - at least 400
     - 628
     - 887
     - 569
     - 1027
     - 716
     - 802
   * - wake_time, code 0 (ns)
     - at most 80
     - 30.6
     - 25.6
     - 29.0
     - 26.9
     - 28.8
     - 24.7
   * - wake_settling, code 0 (ppm)
     - at most 2000
     - 64
     - 71
     - 50
     - 91
     - 81
     - 91
   * - startup, code 15 (ns)
     - at most 25
     - 21.7
     - 14.2
     - 20.3
     - 13.3
     - 16.9
     - 11.7
   * - powerdown_current, code 15 (uA)
     - at most 2
     -
     - 1.37
     -
     - 1.42
     -
     -
   * - function, code 8 (GHz)
     - 8.8 to 9.6
     - 9.155
     - 8.970
     - 9.369
     - 8.759 (missed)
     - 9.116
     - 8.942
   * - regulator_phase_margin (degrees)
     - at least 45
     - 180
     - 180
     - 180
     - 180
     - 180
     - 180
   * - rail_ok_vddc, code 0 (mV)
     - at most 20
     - 6.1
     - 2.2
     - 6.0
     - 2.6
     - 1.6
     - 14.5
   * - rail_ok_vddc, code 15 (mV)
     - at most 20
     - 10.2
     - 6.0
     - 9.8
     - 22.8 (missed)
     - 6.0
     - 5.1

The band edges and their margins at each crossing are given in the following
table. The margin of band_top is its frequency over 9.6 GHz, and that of
band_bottom is 8.8 GHz over its frequency.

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

3. Misses
---------

Both band edges are met at every crossing. The bottom edge is closest at
slow_passives_fast, where the fast capacitors raise the whole band, and reads
8.770 GHz (0.3% margin), and the top edge is closest at fast_passives_slow,
where the slow capacitors lower it, and reads 9.740 GHz (1.5% margin). The
alignment rows keep more margin at every crossing than at the slow and fast
corners, because there the process and the capacitors move F0 and the
source resonances the same way.

Two figures are missed, both at fast_passives_slow (ff, 1.26 V, 105 C,
resistors and capacitors wcs), and both are in the pending list.

* The function row reads 8.759 GHz at code 8, VTUNE 0.6 V, against at least
  8.8 GHz. The larger bank step moved code 8 down with the bottom of the
  band (8.909 GHz at this crossing before). The same function point reads
  9.369 GHz at slow_passives_fast, and the bottom edge there reads 8.770 GHz,
  so no shift of the whole band meets both. Code 8 at VTUNE 0.6 V lies about
  7% above code 15 at VTUNE 1.0 V, and the two crossings spread the band by
  about 7%, mostly through the MIM share of the tank capacitance.
* rail_ok_vddc reads 22.8 mV at code 15 against at most 20 mV (2.6 mV at
  code 0). RAIL_OK rose 13.5 ns after EN at both codes, but at code 15 the
  core reached 90% of its amplitude at 13.3 ns against 12.0 ns at code 0,
  so VDDC had not yet dropped to its running level when RAIL_OK rose. That
  reading was not traced further.

The device stress is largest at fast_cold_high (1.577 V, pairs at code 0),
within 1.65 V. Power-down reads 1.371 and 1.416 uA at the two hot fast
crossings at code 15, where every bank switch is now held off.
