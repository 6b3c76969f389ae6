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

The states were therefore not shortened (failure log, entries 51 and 52). At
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

Harmonics at fast and tuning at slow and fast are given in section 9.

6. Wake-up step
---------------

The wake-up bench's settle figure is the ratio of two 20-cycle frequencies of
one run, so the truncation shift of a coarser fixed step is common to both.
Raising the step from 5 ps showed that the figure also carried the error of
its linearly interpolated crossings, which move with the phase of the samples
on the distorted swing of TP - TN and moved the figure by up to 77 ppm
between steps (failure log, entry 54). The post-processor now places the
wake-up bench's crossings on the cubic spline through the samples
(``spline=True`` of ``measure.average_frequency``), and the bench takes a
fixed step of 6 ps.

The settle figure in ppm of the runs in the following table (``signoff sim
signoff/ortank.toml wakeup --corner C --at code=K``, with ``--samples 2`` at
tt, code 15) is read on the spline except in the first column, which is the
old testbench's figure. The guard runs of every one of these runs held READY
low for the whole 100 ns.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - READY, 5 and 6 ps (ns)
     - 5 ps, linear (old)
     - 5 ps
     - 6 ps
     - 7 ps
     - 8 ps
   * - slow, 0
     - 32.081 and 32.089
     - 107.6
     - 99.7
     - 95.9
     - 80.0
     - 79.0
   * - slow, 15
     - 32.268 and 32.269
     - 66.1
     - 61.2
     - 61.1
     - 60.7
     - 77.5
   * - tt, 0
     - 25.278 and 25.280
     - 94.8
     - 97.8
     - 99.0
     - 90.3
     - 76.4
   * - tt, 15
     - 25.350 and 25.351
     - 53.6
     - 50.8
     - 52.7
     - 44.1
     - 46.6
   * - tt, 15, sample 1
     - 26.599 and 26.600
     - 23.8
     - 32.1
     - 30.4
     - 29.2
     - 29.4
   * - tt, 15, sample 2
     - 24.607 and 24.607
     - 78.5
     - 62.0
     - 62.8
     - 65.6
     - 82.1
   * - fast, 0
     - 20.340 and 20.339
     - 64.2
     - 81.3
     - 81.0
     - 86.4
     - 74.5

At 6 ps every point stayed within 4 ppm of the 5 ps figure on the spline and
within 17 ppm of the old testbench's figure, and READY moved by at most 8 ps.
The 7 and 8 ps runs moved the figure by up to 20 and 21 ppm at slow, code 0,
where a 4 ps run read 102.8 ppm, and READY by up to 19 and 31 ps there. At
8 ps the last time step also repeated the stop time (failure log, entry 53),
which the post-processor now drops. The final frequency, which no row reads,
falls with the step by the common truncation shift (slow, code 0: 9.7865 GHz
at 5 ps, 9.7485 GHz at 6 ps).

The main runs took 83.6 CPU-s on average at 5 ps (seven runs, 77 to 91 s),
70.0 s at 6 ps, 58.1 s at 7 ps and 52.6 s at 8 ps.

The whole wake-up testbench at 6 ps on the spline (``signoff sim
signoff/ortank.toml wakeup -j 2``) met every row it carries, with the
figures in the following table against the last clean-clone run (README,
section 3). Its 16 main runs took 70.9 CPU-s on average and its 16 guard
runs 2.4 s.

.. list-table::
   :header-rows: 1

   * - Row
     - This testbench
     - Last clean-clone run
   * - wake_time
     - 32.269 ns (slow, code 15)
     - 32.3 ns (slow, code 15)
   * - wake_settling
     - 99.0 ppm (tt, code 0), slow, code 0 95.9 ppm
     - 108 ppm (slow, code 0)
   * - wake_time_mismatch
     - 27.045 ns
     - 27.0 ns
   * - wake_settling_mismatch
     - 73.1 ppm
     - 79 ppm
   * - READY guard rows
     - 100 ns in every run and sample
     - 100 ns

7. Power-down step
------------------

The power-down bench reads the sleep current in two 200 ns windows from
641 ns, long after the burst, but its maximum step of 20 ps held the whole
1041 ns run to some 57 700 points. A larger limit alone let the core start
late or not at all (failure log, entry 55). ngspice has no maximum step that
follows a time table, so a bench node apart from the macro (``bpace`` into
1 pF) carries a 9 GHz sine until 61 ns, 20 ns after EN falls. Its truncation
error holds the step near 15 ps (at most 22 ps) through the burst and its
edges, and after 61 ns the step may grow to 200 ps. The run then has 14 000
points and the core starts at 12.6 ns, against 12.5 ns before. The runs at
fast, code 15 (``signoff sim signoff/ortank.toml powerdown``) are given in the
following table, with the currents in nA except idd_ua.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps (old)
     - Pacer, 200 ps
     - Pacer, 1 ns
   * - idd_ua
     - 1.8992 uA
     - 1.8992 uA
     - 1.8992 uA
   * - IREF pin
     - 1.7132
     - 1.7143
     - 1.7123
   * - header
     - 1099.4
     - 1099.4
     - 1099.4
   * - buffer
     - 44.119
     - 44.121
     - 44.116
   * - logic
     - 458.71
     - 458.71
     - 458.69
   * - detector
     - 29.205
     - 29.197
     - 29.226
   * - comparator
     - 65.721
     - 65.722
     - 65.720
   * - bias
     - 52.234
     - 52.235
     - 52.233
   * - driver
     - 148.11
     - 148.11
     - 148.11
   * - CPU (s)
     - 185.3
     - 62.4
     - 55.0

Every branch stayed within 0.1%. The bench takes the 200 ps limit, which
keeps most of the saving with a smaller step than the 1 ns that once failed.

8. Start-up step
----------------

The start-up bench reads times and amplitudes only, and its fixed step was
raised from 4 to 5 ps, with the runs in the following table (``signoff sim
signoff/ortank.toml startup``).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - t90, 4 ps
     - t90, 5 ps
     - VDDC at RAIL_OK, 4 ps
     - VDDC at RAIL_OK, 5 ps
     - CPU (s), 4 and 5 ps
   * - slow, 15
     - 22.528 ns
     - 22.560 ns
     - 8.587 mV
     - 8.594 mV
     - 42.9 and 40.0
   * - fast, 0
     - 10.768 ns
     - 10.789 ns
     - 4.521 mV
     - 4.290 mV
     - 45.3 and 40.4

The seed figure (largest TP - TN in the 250 ps after RAIL_OK), which no row
reads, fell from 0.498 to 0.403 mV at fast. The kick is a current that
follows the derivative of RAIL_OK, so its charge depends on how the step
samples that edge, and t90 moved by 21 ps with it.

9. Corner checks of the pulse start
-----------------------------------

The tuning and harmonics testbenches with the pulse start (sections 1 to 5)
were run at the corners that had not been run, with the figures in the
following table against the rows and the figures of the last clean-clone run
(README, section 3).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow, code 0
     - slow, code 14
     - fast, code 0
     - fast, code 14
     - Last clean-clone run
   * - band_top (at least 9.6 GHz, code 0)
     - 10.047 GHz
     -
     - 10.166 GHz
     -
     - 10.045 GHz at slow
   * - band_bottom (at most 8.8 GHz, code 14)
     -
     - 8.4471 GHz
     -
     - 8.7966 GHz
     - 8.797 GHz at fast
   * - code_overlap (at least 10%)
     - 184.43%
     - 195.81%
     - 171.7%
     - 190.83%
     - 129% at tt, code 3
   * - device_stress (at most 1.65 V)
     - 1.3564 V
     - 1.3167 V
     - 1.2822 V
     - 1.2777 V
     - 1.375 V at tt, code 0

Every row was met. band_bottom at fast, code 14 keeps 3.4 MHz of margin, as
in the last clean-clone run. The harmonics testbench at fast (``signoff sim
signoff/ortank.toml harmonics --corner fast``, 320 CPU-s) read dm3 5.087%,
cm2 4.7554% and cm4 5.191% against the rows' 6%, where the last clean-clone
run's worst figures were 5.99%, 5.99% and 5.94%, all at slow. The tuning runs
took 39 to 42 CPU-s each.

10. CPU time after these changes
--------------------------------

The per-run CPU seconds of sections 6 to 8, with the old and new testbenches
run on the same occasion, give the saving in the following table for the
whole sign-off (runs times seconds).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Old (s per run)
     - New (s per run)
     - Saving (CPU-min)
   * - wakeup, main and mismatch samples
     - 16
     - 83.6 (5 ps)
     - 70.0 (6 ps)
     - 3.6
   * - powerdown
     - 1
     - 185.3
     - 62.4
     - 2.0
   * - startup
     - 6
     - 44.1 (4 ps)
     - 40.2 (5 ps)
     - 0.4

Together they take about 6 CPU-min off the 110 CPU-min of the macro's
testbenches, to about 104 CPU-min (95%). With the two new testbenches (about
40 CPU-min) the run would cost about 144 CPU-min, so the target of 80% of
today's run (about 88 CPU-min) is not reached by these changes. The wake-up
runs before RAIL_OK (10 to 17 ns of each 101 ns run) were not given a
coarser step of their own, which would take at most a further 15% off them.

11. Whole run side by side
--------------------------

The whole ``.ci/run`` of main 499eec5 and of this main with the model and pn
testbenches (commit 99927e9) were started together on clean clones, each with
an empty HOME, on the 8-core machine on 2026-12-24, each under ``time``. The
two took 16 threads on 8 cores, so each ran slower than alone. The results
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run (side by side)
     - User CPU (min)
     - Wall time (s)
   * - main 499eec5
     - 109.0
     - 1806
   * - this main at 99927e9
     - 143.9
     - 2010

This main cost 132% of main 499eec5's CPU-min, against a budget of at most
80%. Three of its 48 model runs stopped early in that run (failure log,
entry 56), which left about 1 CPU-min out. The model testbench (48 runs) and
the pn testbench (9 runs) are the difference, and the savings of sections 1
to 10 (about 7.5 CPU-min) cover only a fifth of their cost.

The wall time of each testbench's runs, summed over its runs from the same
pair, is given in the following table. The pair shared the cores, so these
sums are about twice the CPU time and only compare with each other.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - 499eec5 (min)
     - 99927e9 (min)
   * - tuning
     - 45
     - 75.1
     - 76.7
   * - wakeup, with guards and samples
     - 32
     - 55.1
     - 39.3
   * - harmonics
     - 3
     - 44.5
     - 44.7
   * - pn
     - 9
     -
     - 39.9
   * - model
     - 48
     -
     - 27.4
   * - buffer
     - 6
     - 9.7
     - 9.4
   * - startup
     - 6
     - 9.1
     - 5.1
   * - top
     - 3
     - 5.2
     - 2.0
   * - powerdown
     - 1
     - 5.3
     - 1.3
   * - tuningmodel
     - 3
     -
     - 0.5
   * - loop
     - 3
     - 0.3
     - 0.2

Run alone on a clean clone after the model bench's fix (commit 9600792), the
whole ``.ci/run`` took 136.3 CPU-min and 1137 s on the same machine. The
wall time of each testbench's runs, summed over its runs, was then 43.6 min
for tuning, 21.5 for model, 19.6 for wakeup, 18.9 for harmonics, 17.0 for
pn, 3.9 for buffer, 3.2 for startup, 1.6 for top, 1.1 for powerdown, 0.5 for
tuningmodel and 0.2 for loop.

12. Where the time goes
-----------------------

One time step of the macro costs about 4 ms of CPU, whatever the testbench.
A tuning run at tt, code 8, cut to 4 ns (``rusage everything``) solved 1326
equations at 2022 time points with 3.3 Newton iterations a point, and the
device load took 7.3 s of its 8.3 s of transient analysis, against 0.54 s
for the factorisation and 0.14 s for the solve. The whole 22 ns run took 3.23
iterations a point at reltol 1e-3 and 3.19 at reltol 2e-3, with 47.9 and
48.4 CPU-s, so a looser tolerance buys nothing. The per-step cost is set by
the kit's device models (PSP103, r3_cmc and the MIM subcircuit) on some 230
transistors and 90 passives, and the benches differ only in how many steps
they take.

The harmonics testbench is the exception. Each ac analysis solves its own
operating point, so its 32 states take 256 operating points (with the 64 of
the op lines), and every one of them failed its first direct Newton attempt
and went on to dynamic gmin stepping. At tt these took 98 307 iterations
and 138 CPU-s of a run of about 430 s. With ``noopiter`` the operating
points go straight to gmin stepping and took 72 350 iterations and 114
CPU-s, and every operating point and every ac response came out identical
to the last digit written. The full testbench (``signoff sim
signoff/ortank.toml harmonics``) read dm3 5.087%, cm2 4.7554% and cm4 5.191%
at fast, the figures of section 9, and dm3 5.9491%, cm2 5.997% and cm4
5.9607% at slow, the figures of section 3. This saves about 1.2 CPU-min in
the whole run. In the other testbenches the operating point is under 3% of
the run, and the option was not added there.

The least CPU that the rows and the measurements allow is estimated in the
following table, at 1.9 CPU-s for each ns of macro transient at a 2 ps step
and 2.5 CPU-s for each ngspice start and operating point. A frequency state
is taken as 1.3 ns of settling and 20 cycles (3.5 ns), less than the
measured settling after a code step (section 2) allows.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Least transient per run
     - CPU-min
   * - tuning
     - 45
     - 4 states of 3.5 ns
     - 21.8
   * - model
     - 48
     - 2 references of 2.8 ns, blocks 8 s
     - 18.9
   * - pn
     - 9
     - 2 runs of 18.2 ns (48 injections of 3 cycles)
     - 11.3
   * - harmonics
     - 3
     - 32 states of 3.5 ns, 114 s of operating points
     - 16.3
   * - wakeup with guards and samples
     - 32
     - 100 ns at 6 ps
     - 19.3
   * - startup, buffer, top, powerdown, loop, tuningmodel
     - 22
     - as run today
     - 11.3
   * - core configuration and fault reruns
     - 9
     - as run today
     - 4.8
   * - tests, tables, layout and extraction
     -
     -
     - 0.5

The sum is about 104 CPU-min, against the budget of 87 CPU-min (80% of the
109.0 CPU-min of main 499eec5, section 11). The run counts are fixed by the
rows (a tuning run for each code pair, a model run for each code, ten
mismatch samples), the reference and ISF transients by their measurements,
and the per-step cost by the kit's models. The budget is therefore out of
reach without coarser steps or shorter reads, which would move the band
edges (the trapezoidal step of 2 ps already reads about 0.1% low at 9 GHz)
and the alignments, whose worst margins are 0.03% and 0.003%. Three attempts
are recorded (sections 1 to 5, sections 6 to 10 and this section), and the
best whole run measured side by side stays at 132%.

13. Whole run after the settled reads and the supply terms
----------------------------------------------------------

The settled code states (failure log, entry 57), the pn bench's slow-node
segment, its VDDC .noise and its model run, and the header switch changed the
whole run's cost. The whole ``.ci/run`` of main 499eec5 and of commit
cd933e9 were started together on clean clones, each with an empty HOME, on
the 8-core machine, each under ``time``, with the results in the following
table. The run of 499eec5 ended first, and the other ran alone for its last
8 minutes.

.. list-table::
   :header-rows: 1

   * - Run (side by side)
     - User CPU (min)
     - Wall time (s)
   * - main 499eec5
     - 140.0
     - 2337
   * - commit cd933e9
     - 217.0
     - 2846

The new main cost 155% of main 499eec5's CPU-min, against a budget of at
most 80% and 132% in section 11. The run of 499eec5 cost 109.0 CPU-min in
section 11 and 140.0 here, so the figures of one machine moved by 28% between
the two occasions, and only the ratio of each pair compares. The run of
cd933e9 ended with SIGNOFF FAIL on the wake-up settling of one mismatch
sample (1.8 ppm, which the sign-off tool took for a figure in the wrong
unit), and it was repeated alone on commit 8c9e5dc with that figure taken as
printed (README, section 3).

14. Whole run after the bank change
-----------------------------------

The larger bank steps and smaller varactors change no testbench's length, and
the run gained the mode-change testbench (six runs) and the power-down rows at
codes 0 and 15 (two more power-down runs, since the locked row keeps its own
run at the bench's default code). The clean-clone run of commit c41aea9, alone
on the 8-core machine apart from one phase-noise run in its first minutes,
cost 225.8 CPU-min in 1911 s, against 203.2 CPU-min in 1674 s for the run of
8c9e5dc. The mode-change runs took 7.1 min and the power-down runs 3.1 min
more than before, and the other testbenches moved by -1.3 to +4.1 min each,
within the 28% by which one machine's figures moved between occasions in
section 13.

The whole ``.ci/run`` of main 499eec5 and of commit e3e3c90 (the circuit and
benches of c41aea9, whose figures it repeated to the last digit) were then
started together on clean clones, each with an empty HOME, on the 8-core
machine, each under ``time``, with the results in the following table. The
run of 499eec5 ended first, and the other ran alone for its last 9 minutes.

.. list-table::
   :header-rows: 1

   * - Run (side by side)
     - User CPU (min)
     - Wall time (s)
   * - main 499eec5
     - 141.2
     - 2342
   * - commit e3e3c90
     - 220.5
     - 2889

This main costs 156% of main 499eec5's CPU-min, against a budget of at most
80%, 155% in section 13 and 132% in section 11.

15. Whole run after the source resonators' re-trim
--------------------------------------------------

The harmonics testbench's new reference and the re-trimmed source resonators
change no testbench's length, and the tuning testbench's 1 Tohm shunt adds
no time step. The clean-clone run of commit cc282d3, alone on the 8-core
machine, cost 168.8 CPU-min in 1427 s, and its testbenches took 20 to 30%
less than in the run of c41aea9, on another occasion.

The whole ``.ci/run`` of main 499eec5 and of commit 62c7012 (the circuit and
benches of cc282d3, with documents changed) were then started together on
fresh clones, each with a copy of the shared folder beside it and an empty
HOME, on the 8-core machine, each under ``time``, with the results in the
following table. The run of 499eec5 ended first, and the other ran alone for
its last 9 minutes.

.. list-table::
   :header-rows: 1

   * - Run (side by side)
     - User CPU (min)
     - Wall time (s)
   * - main 499eec5
     - 120.0
     - 1981
   * - commit 62c7012
     - 194.6
     - 2527

This main costs 162% of main 499eec5's CPU-min, against a budget of at most
80%, 156% in section 14.
