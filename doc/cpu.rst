.. ==========================================================================
.. cpu.rst   CPU time of the sign-off testbenches
.. ==========================================================================

CPU time of the sign-off testbenches
====================================

Every warm testbench (tuning, top, buffer, harmonics) starts from its own
operating point with TP equal to TN. A bench current pulse of 20 ps between
TN and TP (``iwarm`` in ``benches/ports.inc``, charge ``warm_q`` = 0.6 pC)
then puts the running differential charge on the tank. The earlier warm start
imposed TP at 1.2 V and TN at 0 V on a solved operating point, in which L1 is
a short, so each run began with about 0.41 A in L1 and TP - TN rang to
-4.6 V. With the pulse the first cycle of TP - TN reads 1.19 V at tt, code 8,
against 1.27 V once settled.

The CPU seconds below are the user time of the ngspice process of one
``signoff sim`` run (``-j 1``), with at most two such runs on the 8-core
machine at a time and other work sharing it. Runs of the same deck differed
by up to 20% between occasions, so a change of less than that is not shown
by these figures.

1. Settling from the warm start
-------------------------------

The top testbench's figures with a 6 ns window ending at time e are given in
the following table, against the same testbench stretched to 40 ns (tt,
code 8, VTUNE 0.6 V). The frequency error and the powers come from the same
run.

.. list-table::
   :header-rows: 1

   * - Window end
     - Frequency error
     - Power
     - Output swing
     - VDDC
   * - 12.4 ns
     - 50 ppm
     - 7.7316 mW
     - 821.97 mVppd
     - 1.1194 V
   * - 16.4 ns
     - 14 ppm
     - 7.7342 mW
     - 822.32 mVppd
     - 1.1196 V
   * - 40 ns (reference)
     - 0
     - 7.7354 mW
     - 822.43 mVppd
     - 1.1197 V

The slowest part is VDDC, which moves from its operating point without
oscillation (1.1164 V in the first window) to its running level with a time
constant of about 3 ns. The old top testbench, with the old warm start and a
window of 16 to 22 ns, read 16 ppm, 7.7315 mW and 822.08 mVppd at tt. The new
window, 10 to 16 ns, is no less accurate.

The buffer testbench at slow, code 15, stretched to 24 ns at VTUNE 0.2 V and
20 ns at 1.0 V, gave the settling in the following table. The output swing
settles slowly at VTUNE 0.2 V and the frequency after the VTUNE step.

.. list-table::
   :header-rows: 1

   * - State
     - Length
     - Swing error
     - Frequency error
   * - VTUNE 0.2 V
     - 12 ns
     - -0.09%
     - 1 ppm
   * - VTUNE 0.2 V
     - 14 ns (old)
     - -0.04%
     - 0 ppm
   * - VTUNE 1.0 V
     - 7 ns
     - -0.002%
     - 198 ppm
   * - VTUNE 1.0 V
     - 8 ns (old)
     - -0.004%
     - 92 ppm

The tolerance set for these testbenches is 0.02% in frequency and 0.1% in
swing and power.

2. Tuning testbench
-------------------

The tuning testbench keeps its four states (6, 4.5, 7 and 4.5 ns) in one
stepped transient. A tuning run at slow, code 7, with each state stretched to
12 ns (14 ns for the VTUNE step) showed that a code step and a VTUNE step
settle far more slowly than those lengths allow, as listed in the following
table (error against the frequency at the end of the stretched state).

.. list-table::
   :header-rows: 1

   * - State
     - Error at the testbench's length
     - Time to 200 ppm
     - Time to 20 ppm
   * - code 7, VTUNE 0.2 V, from the warm start
     - 33 ppm at 6 ns
     - under 2.6 ns
     - 7.1 ns
   * - code 8, VTUNE 0.2 V, after the code step
     - about 2% at 4.5 ns
     - 9.6 ns
     - over 12 ns
   * - code 7, VTUNE 1.0 V, after a VTUNE step alone
     - 225 ppm at 7 ns
     - 7.3 ns
     - 13.6 ns
   * - code 7, VTUNE 1.0 V, after the code step back
     - 515 ppm at 4.5 ns
     - 4.6 ns, then 290 ppm low
     - over 12 ns

The states were therefore not shortened (failure log, entries 43 and 44). At
tt, code 0 the new warm start moved the first state's frequency, which
follows the start, from 10.109 to 10.086 GHz.

3. Old and new figures
----------------------

Each change was shown by running the old and the new testbench once on the
same circuit, with the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Old testbench
     - New testbench
   * - top, pulse start and 16 ns instead of 22 ns
     - tt
     - 9.1697 GHz, 7.7315 mW, 822.08 mVppd, VDDC 1.1195 V
     - 9.1697 GHz, 7.7343 mW, 822.31 mVppd, VDDC 1.1196 V
   * - tuning, pulse start
     - tt, code 0
     - 10.109 / 9.820 / 9.7293 / 9.9902 GHz, overlap 162.8%, stress 1.3745 V
     - 10.086 / 9.820 / 9.7291 / 9.9866 GHz, overlap 174.58%, stress 1.3752 V
   * - harmonics, pulse start
     - tt
     - dm3 3.2785%, cm2 2.6779%, cm4 3.0613%
     - dm3 3.279%, cm2 2.5246%, cm4 3.0603%
   * - harmonics, pulse start
     - slow
     - dm3 5.99%, cm2 5.994%, cm4 5.94% (last clean-clone run)
     - dm3 5.9491%, cm2 5.997%, cm4 5.9607%

4. CPU time per run
-------------------

The CPU seconds per run at tt are given in the following table, with the run
counts of the macro's configuration.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Old (s per run)
     - New (s per run)
   * - top
     - 6
     - 42
     - 34
   * - tuning, code 0
     - 45 and 3
     - 41
     - 50
   * - harmonics
     - 3
     - 367
     - 357
   * - buffer, code 0
     - 6
     - not run
     - 36

The figures above give about 110 CPU-min for the macro's testbenches before
and after these changes (runs times seconds, with the README's figures for
the testbenches that were not changed). Top gains about 0.8 CPU-min and the
buffer about 0.6 CPU-min; the tuning and harmonics changes are within the
spread of the measurement. The drawn core's checks cost little: DRC, LVS and
extraction took 16 CPU-s together (``signoff run signoff/ortank_core.toml
--only drc,lvs,pex,lef``) and a second extraction 1.9 CPU-s, so nothing
there is worth cutting.

5. Rows at every corner
-----------------------

The changed testbenches were run at the corners in the following table
(``signoff sim signoff/ortank.toml BENCH``), and every row they carry was met.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Figures
   * - top
     - tt, slow, fast
     - 9.1697, 9.0731 and 9.2989 GHz; 7.7343 mW at tt
   * - harmonics
     - tt
     - dm3 3.279%, cm2 2.5246%, cm4 3.0603%
   * - harmonics
     - slow
     - dm3 5.9491%, cm2 5.997%, cm4 5.9607%
   * - buffer
     - tt, slow, fast, codes 0 and 15
     - worst 678.19 mVppd at slow, code 0 (tt 800.64, fast 855.90 at code 0)
   * - tuning
     - tt, code 0
     - band_top 10.086 GHz, stress 1.3752 V

Harmonics at fast and tuning at slow and fast were not run with the pulse
start.
