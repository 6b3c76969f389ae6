.. ==========================================================================
.. model_temperature.rst   the model across temperature at each process corner
.. ==========================================================================

Model across temperature
========================

The model of ``ortank/model.py`` solves F0 and the amplitude of the tank from
block simulations of the same corner (L1 with its loaded secondaries from an
.ac run, the core, bank, varactors and taps from short driven transients).
It was run at codes 0, 8 and 15 at each process corner with that corner's
sign-off supply and passives, from -40 to 105 C in five steps, and the whole
macro was simulated once at 27 C between the ends for each process corner
(configuration ``crossings/model_temperature.toml``, extracted core, no
mismatch). Other codes and temperatures were not run.

The results come from ``make model_temperature`` on 2026-12-24, which ran
the following commands and took 11.9 CPU-minutes.

.. code-block:: none

   signoff sim crossings/model_temperature.toml model --corner tt_27,ss_27,ff_27 --at code=0,8,15 -j 2 --out build/model_temperature/reference
   signoff sim crossings/model_temperature.toml model_only --corner tt_m40,tt_0,tt_65,tt_105,ss_m40,ss_0,ss_65,ss_105,ff_m40,ff_0,ff_65,ff_105 --at code=0,8,15 -j 2 --out build/model_temperature/model

The largest error against the transistors at 27 C is 0.213%, within the
1.5% of the model_frequency row. One of the 45 model points gave no figure:
at ss, -40 C, code 15 the macro's operating point, from which the model takes
its bias, did not converge (failure log, entry 47). That condition is the
slow sign-off corner, where one run of the model bench at code 15 after the
fix gave 8.6526 GHz at VTUNE 0.2 V and 8.4545 GHz at 1.0 V (transistors
8.6464 and 8.4453 GHz). The sweep was not run again.

The model reads 0.1 to 0.25% above the transistors at most points. The
transistor reference integrates the tank with a fixed 2 ps trapezoidal step,
which lowers an LC's frequency by (w h)^2 / 12, 0.11% at 9.3 GHz, while the
model takes L1 from an .ac run, so about 0.1% of the offset is expected from
the reference's step. The reference was not run with a finer step.

1. Frequency
------------

The model's frequency in GHz at VTUNE 0.2 V is given in the following table, with the transistor reference at 27 C.

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - -40 C
     - 0 C
     - 27 C
     - 65 C
     - 105 C
     - Transistors, 27 C
     - Error, 27 C (%)
   * - tt
     - 0
     - 10.0878
     - 10.1063
     - 10.1019
     - 10.1083
     - 10.1097
     - 10.0899
     - 0.119
   * - tt
     - 8
     - 9.3225
     - 9.3334
     - 9.3448
     - 9.3441
     - 9.3455
     - 9.3249
     - 0.213
   * - tt
     - 15
     - 8.7962
     - 8.8053
     - 8.8051
     - 8.8095
     - 8.8111
     - 8.7920
     - 0.149
   * - ss
     - 0
     - 10.0739
     - 10.0687
     - 10.0705
     - 10.0685
     - 10.0616
     - 10.0526
     - 0.177
   * - ss
     - 8
     - 9.2268
     - 9.2314
     - 9.2325
     - 9.2313
     - 9.2266
     - 9.2236
     - 0.097
   * - ss
     - 15
     - failed
     - 8.6563
     - 8.6573
     - 8.6566
     - 8.6533
     - 8.6527
     - 0.053
   * - ff
     - 0
     - 10.1624
     - 10.1775
     - 10.1812
     - 10.1739
     - 10.1696
     - 10.1740
     - 0.071
   * - ff
     - 8
     - 9.4700
     - 9.4719
     - 9.4765
     - 9.4792
     - 9.4810
     - 9.4667
     - 0.103
   * - ff
     - 15
     - 8.9699
     - 8.9789
     - 8.9878
     - 8.9856
     - 8.9833
     - 8.9694
     - 0.205

The model's frequency in GHz at VTUNE 1.0 V is given in the following table, with the transistor reference at 27 C.

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - -40 C
     - 0 C
     - 27 C
     - 65 C
     - 105 C
     - Transistors, 27 C
     - Error, 27 C (%)
   * - tt
     - 0
     - 9.8124
     - 9.8230
     - 9.8313
     - 9.8405
     - 9.8464
     - 9.8217
     - 0.098
   * - tt
     - 8
     - 9.1005
     - 9.1125
     - 9.1197
     - 9.1270
     - 9.1324
     - 9.1040
     - 0.172
   * - tt
     - 15
     - 8.6022
     - 8.6105
     - 8.6176
     - 8.6244
     - 8.6293
     - 8.6023
     - 0.179
   * - ss
     - 0
     - 9.7623
     - 9.7722
     - 9.7768
     - 9.7803
     - 9.7804
     - 9.7608
     - 0.163
   * - ss
     - 8
     - 8.9907
     - 8.9979
     - 9.0014
     - 9.0042
     - 9.0046
     - 8.9900
     - 0.127
   * - ss
     - 15
     - failed
     - 8.4605
     - 8.4634
     - 8.4659
     - 8.4667
     - 8.4554
     - 0.095
   * - ff
     - 0
     - 9.9047
     - 9.9134
     - 9.9197
     - 9.9257
     - 9.9271
     - 9.9197
     - 0.000
   * - ff
     - 8
     - 9.2491
     - 9.2603
     - 9.2663
     - 9.2722
     - 9.2737
     - 9.2543
     - 0.129
   * - ff
     - 15
     - 8.7847
     - 8.7949
     - 8.8006
     - 8.8061
     - 8.8085
     - 8.7848
     - 0.180

2. Amplitude and tuning gain
----------------------------

The model's differential amplitude (peak of the fundamental of TP - TN, V) at VTUNE 0.2 V is given in the following table.

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - -40 C
     - 0 C
     - 27 C
     - 65 C
     - 105 C
   * - tt
     - 0
     - 1.421
     - 1.392
     - 1.367
     - 1.330
     - 1.288
   * - tt
     - 8
     - 1.380
     - 1.346
     - 1.320
     - 1.278
     - 1.231
   * - tt
     - 15
     - 1.352
     - 1.315
     - 1.286
     - 1.242
     - 1.191
   * - ss
     - 0
     - 1.365
     - 1.349
     - 1.339
     - 1.323
     - 1.304
   * - ss
     - 8
     - 1.310
     - 1.291
     - 1.277
     - 1.254
     - 1.227
   * - ss
     - 15
     - failed
     - 1.250
     - 1.232
     - 1.205
     - 1.173
   * - ff
     - 0
     - 1.362
     - 1.333
     - 1.312
     - 1.281
     - 1.251
   * - ff
     - 8
     - 1.329
     - 1.295
     - 1.272
     - 1.238
     - 1.206
   * - ff
     - 15
     - 1.305
     - 1.271
     - 1.247
     - 1.210
     - 1.174

The model's mean Kvco over VTUNE 0.2 to 1.0 V (MHz/V) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - -40 C
     - 0 C
     - 27 C
     - 65 C
     - 105 C
   * - tt
     - 0
     - -344
     - -354
     - -338
     - -335
     - -329
   * - tt
     - 8
     - -277
     - -276
     - -281
     - -271
     - -266
   * - tt
     - 15
     - -242
     - -243
     - -234
     - -231
     - -227
   * - ss
     - 0
     - -390
     - -371
     - -367
     - -360
     - -352
   * - ss
     - 8
     - -295
     - -292
     - -289
     - -284
     - -277
   * - ss
     - 15
     - failed
     - -245
     - -242
     - -238
     - -233
   * - ff
     - 0
     - -322
     - -330
     - -327
     - -310
     - -303
   * - ff
     - 8
     - -276
     - -264
     - -263
     - -259
     - -259
   * - ff
     - 15
     - -232
     - -230
     - -234
     - -224
     - -218
