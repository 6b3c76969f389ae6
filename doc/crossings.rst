.. ==========================================================================
.. crossings.rst   block benches at the crossings of the ranges
.. ==========================================================================

Crossings
=========

The sign-off corners pair the slow process with cold, low supply and slow
passives, and the fast process with hot, high supply and fast passives. The
crossings below pair them the other ways. Each block's shortest bench was run
once at each crossing by ``make crossings`` (configuration
``crossings/ortank_crossings.toml``, extracted core, no mismatch), outside CI,
on 2026-12-23 with the regulated VDDC and the resized source resonators (main
at the commit that recorded these results). The harmonics bench was not part
of that run. The crossings were not run again after the later changes (the
KLU solver, the wake-up bench's 5 ps and the start-up bench's 4 ps steps,
and the DB lines held at VSS in power-down).

1. Crossings
------------

The crossings are listed in the following table. The last two were added
because the regulated VDDC follows the thresholds, so it is highest in the
cold, where at 1.26 V the header can reach it.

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
the specification or of the project's own row. Misses are marked.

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
     - 10.186
     - 10.023
     - 10.342
     - 9.873
     - 10.140
     - 10.008
   * - band_bottom, code 14 (GHz)
     - at most 8.8
     - 8.665
     - 8.572
     - 8.905 (missed)
     - 8.349
     - 8.628
     - 8.531
   * - code_overlap, codes 0 and 14 (%)
     - at least 10
     - 199
     - 160
     - 212
     - 151
     - 182
     - 167
   * - device_stress, codes 0 and 14 (V)
     - at most 1.65
     - 1.37
     - 1.27
     - 1.37
     - 1.34
     - 1.52
     - 1.36
   * - output_swing, code 0 (mVppd)
     - at least 400
     - 625
     - 835
     - 567
     - 939
     - 709
     - 784
   * - wake_time, code 0 (ns)
     - at most 80
     - 30.1
     - 22.5
     - 28.5
     - 22.7
     - 27.4
     - 22.0
   * - wake_settling, code 0 (ppm)
     - at most 2000
     - 146
     - 281
     - 113
     - 342
     - 221
     - 277
   * - startup, code 15 (ns)
     - at most 25
     - 20.7
     - 12.9
     - 19.6
     - 11.9
     - 16.0
     - 11.6
   * - powerdown_current (uA)
     - at most 2
     -
     - 1.68
     -
     - 1.91
     -
     -
   * - function, code 8 (GHz)
     - 8.8 to 9.6
     - 9.263
     - 9.097
     - 9.472
     - 8.909
     - 9.229
     - 9.087
   * - regulator_phase_margin (degrees)
     - at least 45
     - 180
     - 87.0
     - 180
     - 86.5
     - 180
     - 77.4
   * - rail_ok_vddc, code 0 (mV)
     - at most 20
     - 0.05
     - 10.8 (35.4)
     - 0.21
     - 13.9 (45.3)
     - 18.0
     - 10.1

3. Misses
---------

Every block works at every crossing, and the pairs' stress stays within
1.65 V at all six (1.52 V at ss, 1.26 V and -40 C, where the regulation loop
takes part). One row is missed, and it is in the pending list: at
slow_passives_fast the low-corner capacitors raise the whole band, and the
resized source resonators load L1 less than the first ones, so the bottom of
code 14 reads 8.905 GHz against at most 8.8 GHz.

In this run RAIL_OK rose 35 and 45 mV below VDDC's oscillating level at the
two hot fast crossings (figures in parentheses). The settled detect's sink
was then raised (failure log, entry 39), and the start-up bench was repeated
at those two crossings, code 0, alone: 10.8 and 13.9 mV. The other figures
are from the run before that change.

The device stress at ss, 1.26 V and -40 C read 1.76 V with the first source
resonators and the regulated VDDC, and 1.52 V with the resized ones.
