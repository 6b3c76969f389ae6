.. ==========================================================================
.. design_review.rst   review findings and the runs that cover them
.. ==========================================================================

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked from the requirements and the plan alone. Each
finding below is a failing case that they showed by hand calculation; the
plan was changed as stated, and no requirement was eased. A second reading of
the plan added the cases S1 and S2. The last column names the test or run of
this project that covers each case, and what that run showed.

1. Findings
-----------

The table lists each finding with its severity, its fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 0.1 mV imbalance set while EN is low rings down in about 0.35 ns, so
       the core would start from solver round-off and start-up at slow,
       code 15, would reach 25 to 28 ns.
     - high
     - The bench deposits the imbalance when RAIL_OK rises, as a current
       pulse that follows RAIL_OK's edge.
     - Startup bench at slow, both codes, in CI with the seed at 50 aC and
       outside CI at 5 aC (``signoff sim signoff/ortank.toml startup
       --corner slow --at kick_q=5e-18``): t90 at code 15 moved from 21.0 to
       23.2 ns, about ln(10) growth constants of 0.9 ns, so the seed and not
       round-off starts the core.
   * - R2
     - A 15 ns ramp plus 15 ns of start-up exceeds the 25 ns start-up row.
     - high
     - Ramp at most 10 ns and start-up at most 12 ns at every corner.
     - The startup bench prints the times at which the header gate falls
       through VDD/2 (``hg_half_ns``), VDDC reaches 90% (``vddc_90_ns``) and
       RAIL_OK rises, at every corner.
   * - R3
     - At ss, -40 C and 1.14 V the pairs sit near weak inversion, and a longer
       channel for more headroom adds capacitance roughly as L squared.
     - high
     - Length chosen from the gm/ID tables at the slow corner; AC-coupled
       cross connections as the fallback.
     - The tables (``tables/nmos_slow.csv``, ``tables/pmos_slow.csv``) gave
       the NMOS its best gm per fF at L 0.2 um (83 uS/fF) and the PMOS at
       L 0.13 um, and with those lengths the pairs fit the tank at the top
       of the band, so the fallback was not needed. The tuning bench at
       code 0 and the startup bench at slow, code 15, cover the choice.
   * - R4
     - A varactor on the tank's common mode inverts only for VTUNE above about
       0.5 V, so the fine range at slow falls below one bank step.
     - high
     - Varactor gates AC-coupled and held at VSS through rppd; fine range at
       least 1.25 steps at slow.
     - The tuning bench prints each code's fine range in MHz and in steps
       (``fine_range_steps``) at every corner. The VTUNE sweep in 0.1 V steps
       at codes 7 and 8 was not run.
   * - R5
     - Coupled source resonators split into two humps, so a single peak is no
       measure of the 3F0 alignment.
     - high
     - The peak's frequency is the centre of the band within 3 dB of the
       maximum between 2.4 and 3.6 F0; both humps are printed.
     - ``tests/test_measure.py`` holds the known-answer tests of the band
       centre (two humps of known centre, unequal humps in both orders, a
       single peak, a missing input). The harmonics bench prints the centre
       and humps of every state.
   * - R6
     - A large fixed differential source capacitor lets one code track either
       the 3F0 or the 2F0 and 4F0 resonances, not both.
     - medium
     - Fixed share at most 0.3; alignment budgeted at both VTUNE ends.
     - The fixed differential capacitors are 1.5 fF on the PMOS side and
       12.8 fF on the NMOS side, against 757 and 508 fF of fixed
       single-ended capacitance, so the fixed share stays under 0.3 before
       the pairs' own capacitance is counted. The harmonics bench covers every code at both
       VTUNE ends at every corner.
   * - R7
     - The tank's common-mode step at wake-up reads as amplitude, so READY
       could rise with a core that never starts.
     - high
     - Replica coupled through matched capacitors; detector held in reset
       after RAIL_OK; READY needs amplitude and RAIL_OK.
     - Project rows ``ready_guard_dead_core`` (no imbalance and 20 ohm
       across the tank, every corner) and ``ready_guard_dead_core_mismatch``
       (the same with 10 mismatch samples at tt): READY must stay low for the
       whole 100 ns. The wake-up bench prints DET minus REF at RAIL_OK.
   * - R8
     - Switching the bias off in power-down delays wake-up, or returns 50 uA
       through VDD when the IREF path opens.
     - high
     - IREF diode always connected; only the copies are switched; the ramp
       current comes from the live diode.
     - Project row ``ready_guard_no_iref`` (IREF at 0 A, every corner). The
       wake-up bench prints when the header gate starts to fall
       (``hg_start_ns``); the power-down bench prints the IREF pin voltage
       and current.
   * - R9
     - A single header of the width that the slow corner needs leaks past the
       2 uA power-down row at the fast corner and 105 C.
     - high
     - Stacked header and tail switch from an off-current sweep.
     - ``tables/off_pmos_fast.csv`` showed that a stack gives no less leakage
       than a single device of equal on-resistance from L 0.3 um up, so the
       header is one PMOS at L 0.2 um (see the failure log). The power-down
       bench prints the VDD current, the IREF pin current, VDDC and each
       branch's current (header, buffer, code inverters, detector,
       comparator, bias and driver), read through the supply straps of the
       top level.
   * - R10
     - The CPU budget was too small and single runs too long.
     - medium
     - Tuning split into one run a code pair; model and phase noise into one
       run a code.
     - The README records each bench's CPU time at typical and the CI wall
       time.
   * - S1
     - The 2 uA power-down row left out the 50 uA that the macro sinks from
       IREF, and a reference that sleeps with the macro was not in the
       wake-up budget.
     - high
     - The wake-up and power-down benches start and stop IREF with EN; the
       power-down figure counts the pin current; the bias cell precharges
       NBIAS at EN and the wake-up time includes the restart.
     - ``powerdown.idd_ua`` is VDD current plus IREF pin current; every
       wake-up run starts with IREF off.
   * - S2
     - With no defined threshold between rectifier and replica, READY could
       rise with a dead core on a few millivolts of offset.
     - high
     - The comparator threshold is an IREF-derived current through a kit
       resistor, about 6 sigma above the combined offset; READY is also
       gated by the detector's reset.
     - Project rows ``ready_guard_dead_core``,
       ``ready_guard_dead_core_mismatch`` and ``ready_guard_no_iref``.

2. Second round
---------------

The first cut's netlists, benches and waveforms were read at a second review,
and the plan's revisions were read once more by one reviewer who had no part
in them. The table lists each finding with its severity, its fix and its
coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The alignment was measured at the balanced operating point, where the
       pairs' full transconductance loads the source resonators to a loaded
       Q near 2, so the 3F0 band was undefined and the 2F0 peak at fast was
       flat (12.3%).
     - high
     - Alignment measured on the tank with the pairs off, with the pairs'
       running capacitance bounded and counted against the 6% limit
       (section 4).
     - Harmonics bench at every code, both VTUNE ends and every corner;
       ``tests/test_alignment.py`` holds the known-answer tests of the
       bounded measurement (a known peak pair, targets on either side, the
       farther peak as the total, the worst in both orders, missing and
       garbled sweeps, pairs not off). The probes and readings refer to
       the macro's VSS (section 4), and with the source resonators trimmed
       against it (failure log, entry 78) the clean-clone run of cc282d3
       meets the rows at every corner, 5.77% at worst (cm_peak_4f0, slow).
   * - T2
     - Gate stress past the kit's 1.65 V: the pair sees the differential
       swing, an off bank switch held at VDD sees VDD plus the coupled swing,
       and a varactor at VTUNE 1.0 V nears 1.7 V.
     - high
     - Peak terminal voltages printed and held at 1.65 V at every corner;
       switches and varactors mended by bias, the pair by its amplitude.
     - Project row ``device_stress`` on the tuning bench at codes 0 and 14
       (codes 0, 1, 14 and 15 at both VTUNE ends), every corner, with each
       group's worst printed. The bank lines are now divided to about
       0.55 VDD (failure log, entry 19): bank switches 1.31 V and source-bank
       switches 1.27 V at fast. The varactors read 1.40 V at every corner, so
       their gate level stays at VSS. The pairs read 1.81 V at fast and
       1.69 V at tt (entry 23). With VDDC regulated (section 5) they read
       1.58 V at slow and tt and 1.44 V at fast, and with the resized source
       resonators 1.36, 1.37 and 1.28 V (code 0, tuning runs while sizing).
   * - T3
     - The READY guard's figure took the first rising crossing after EN, so
       a READY stuck high read 100 ns low and passed.
     - high
     - The figure is the time READY stays low from EN's edge, and it is
       zero unless READY is low at that edge.
     - ``tests/test_benchpost.py``: READY high throughout, high then falling
       (both 0 ns), rising at 30 ns (30 ns) and a missing column (the post
       fails).
   * - T4
     - The first cut's sign-off cost about 218 CPU-min on one machine and
       574 on another, too much for CI on two cores.
     - high
     - Benches that do not judge start-up start near the final amplitude,
       read 20 cycles a state and save only the nodes read; the wake-up
       bench takes a fixed 5 ps step, which only its frequency ratio reads,
       and the start-up bench a fixed 4 ps step, since it reads no frequency;
       the macro's benches simulate the drawn core with its parallel
       fingers merged and solve with KLU; faults aim at rows of three runs
       or fewer.
     - Each bench's CPU time and the ratio against the first cut, measured
       side by side on one machine, are recorded in the README. With the
       model bench (48 runs, about 27 CPU-s each at tt) and the pn bench
       (9 runs, about 95 to 116 CPU-s each) the whole run costs more than
       the last budget allows; the CPU-min of each testbench and the ratio
       side by side are in the CPU record (doc/cpu.rst), and the budget is
       listed in the pending list.
   * - T5
     - A model built from small-signal capacitance cannot hold 1.5% of
       frequency.
     - high
     - Nonlinear parts take a large-signal capacitance from driven block
       transients.
     - Model bench (``python3 -m ortank.modelbench``), row
       ``model_frequency`` at every code and corner. The pairs, bank,
       varactors, buffer and detector taps are driven at the model's
       amplitude and frequency and each part's capacitance is the
       fundamental of its current over jwV; L1's effective inductance comes
       from .ac with the secondaries loaded. Against the transistors at both
       VTUNE ends the model read 0.254% or less at every code and corner in
       the clean-clone run of 9600792, about 0.1% of it from the reference's
       2 ps trapezoidal step.
   * - T6
     - An amplitude limit can break start-up or wake-up at slow, and a
       regulated VDDC is a loop whose RAIL_OK must follow VDDC.
     - medium
     - A tail must be a triode switch at slow with loop gain 1.5 shown; a
       regulator's stability shown at every corner.
     - VDDC is now regulated where it can reach its level (tt, fast) and the
       header is fully on at slow, so the limit is no tail at slow (section
       5). Loop gain at every corner (row ``regulator_phase_margin``), VDDC
       when RAIL_OK rises (row ``rail_ok_vddc``), start-up and wake-up rows
       at every corner, power-down at fast.

3. Loops and self-biased blocks
-------------------------------

The header is a switch at every corner (section 6, U1), so the macro holds
no linear loop; the loop bench still takes the loop gain through the
header's Miller capacitor at the driver's VDDC pin. The blocks that bias
themselves or hold a loop, and the runs that show their stability, start-up
or behaviour, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Loop or self-bias
     - Where it is shown
   * - Core (ortank_core)
     - Cross-coupled pairs with no tail, biased by VDDC alone
     - Startup bench at every corner, codes 0 and 15, from a 50 aC seed
       (row ``startup``); the seed study of R1; dead-core guard rows
   * - Bias (ortank_bias)
     - Restart comparator and latch that precharge NBIAS at EN and detect
       IREF
     - Every wake-up run starts with IREF off (rows ``wake_time``,
       ``wake_time_mismatch``); row ``ready_guard_no_iref`` with IREF at 0 A
   * - Driver (ortank_driver)
     - Header gate ramp with the 1.5 pF Miller capacitor, and the settled
       detect that raises RAIL_OK once the header is fully on
     - Loop bench at every corner, loop gain by double injection at the
       driver's VDDC pin (row ``regulator_phase_margin``); startup bench
       prints ``rail_ok_ns`` and ``rail_ok_vddc_mv`` (row ``rail_ok_vddc``);
       every wake-up run
   * - Detector (ortank_detector)
     - Reset timer charged from the detector's own bias
     - Wake-up bench prints DET minus REF at RAIL_OK; dead-core guard rows
   * - Comparator (ortank_comparator)
     - Hysteresis by a steered threshold current, and a bias check that
       holds READY low without NBIAS
     - Dead-core and no-IREF guard rows at every corner and with mismatch

4. Alignment on the tank
------------------------

The source resonances are measured on the macro's own network, seen from the
source nodes with the pairs off, because the running core does not load the
source resonators with the pairs' full transconductance as the enabled
operating point does. For each state the harmonics bench first finds the
enabled operating point, records the levels of the bank lines D0 to D3 and
DB0 to DB3 there, and checks that the core is powered (VDDC more than 0.7 V
above the macro's VSS) and that the code read back from D0 to D3 is within
0.1 of the intended code. Each line is read as a share of the code
inverters' supply above the macro's VSS, because the supply current lifts
the macro's VSS through the bench's ground wire (8.5 mV at fast) and the
weighted sum would carry that offset 15 times. It then sets EN low, so that VDDC falls to about 2 mV and the pairs carry no
current, and ties each bank line through 1 ohm to its recorded running level,
since EN low takes the DB lines to VSS. The post-processor fails the run if
VDDC in this state is above 5% of VDD or the eight held lines are more than
10 mV off in sum.

Two .ac sweeps are made at every state, each driving one source node with a
probe current from the macro's VSS and reading both source nodes against it,
with the bank lines also held against the macro's VSS. The first sees the
network with the pairs off. The second adds, from each source node to its
device's gate, the capacitance that one pair device adds at its source when
driven hard on. The running pairs' capacitance lies between the two, so the
peak is taken midway between the two peak frequencies and half their spread
is the bound. The judged figure is the measured error plus the bound, which
equals the distance of the farther peak from its target, worst over codes,
both VTUNE ends and both sides. The target is F0 of the same macro at the
same state and corner, from the bench's own transient. The enabled operating
point's response is printed beside it for information
(``dm3_op_peak_err_pct``, ``cm2_op_err_pct``, ``cm4_op_err_pct``).

The added capacitances and the known errors of the method are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Remark
   * - PMOS pair, per source node
     - 44 fF
     - 2/3 of the cgg rise from Vgs = 0 to VDD (pmos_fast, 100 um, L 0.13 um:
       36.3 fF), plus 7 fF of source junction
   * - NMOS pair, per source node
     - 36 fF
     - 2/3 of the cgg rise (nmos_fast, 40 um, L 0.2 um: 35.2 fF)
   * - Check by a device .ac
     - PMOS 38.5 to 40.2 fF, NMOS 28.1 to 29.3 fF
     - on minus off source capacitance at tt, slow and fast, inside both
       added values
   * - VDDC at 0 V with the pairs off
     - 6 to 7 fF per PMOS source
     - source junction reverse biased by VDD instead of about 20 mV, within
       the 44 fF
   * - Held bank lines
     - within 10 mV
     - checked by the post-processor
   * - Probe reference
     - macro's VSS
     - against bench ground the ground and supply wires added about 15 ohm
       at 12 GHz and lifted the common-mode peaks about 2.4% at slow
       (failure log, entry 78)
   * - Not modelled
     -
     - Cgd and transcapacitances of the running devices
   * - F0 reference
     - about 0.1% low
     - trapezoidal method at a 2 ps step
   * - F0 settling, states 8 and 24
     - under 0.05%
     - these follow the step in which every bit flips and last 7.3 ns
       instead of 3.8 ns, at which they read 1.2% high at slow and 0.19%
       at tt (7 to 8 step held 16 ns at tt, slow and fast)

With the low-impedance secondaries the bound is 0.35 to 1.2% (clean-clone
run of cc282d3). Most of the 6% goes to two effects that the source banks
cannot follow. The banks are MIM, whose corners move them by 10% either way
while F0 at code 0 barely moves, so the source resonances move about 4%
either way against F0 between slow and fast. VTUNE moves F0 at code 0 by
1.7 to 2.3% and leaves the source resonances where they are. The worst
states are therefore code 0 at VTUNE 0.2 V at slow (low) and the low codes
at VTUNE 1.0 V at fast (high). The centre-tap feeds place these two either
side of the target, and the source banks' splits keep the other codes inside
them. The figures of that run, each the measured error plus the bound, are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - dm_peak_3f0
     - 2.72% (2.08 + 0.64)
     - 5.47% (4.69 + 0.77)
     - 5.34% (4.30 + 1.04)
   * - cm_peak_2f0
     - 1.70% (1.31 + 0.39)
     - 5.51% (5.02 + 0.49)
     - 5.43% (4.80 + 0.64)
   * - cm_peak_4f0
     - 2.87% (2.07 + 0.79)
     - 5.77% (4.82 + 0.95)
     - 5.71% (4.49 + 1.22)

5. Regulated VDDC
-----------------

The regulation of this section was removed in the third round (section 6,
U1), and the header is a switch at every corner. With the resized source
resonators the pairs read 1.565 V at fast, code 0, with VDDC at VDD (tuning
bench on the changed circuit). The section is kept as the record of the
second round.

With VDDC taken from VDD through a fully-on header, the pairs' peak |Vgs| at
code 0 was 1.59 V at slow, 1.70 V at tt and 1.81 V at fast, and it falls by
about 1.75 V per volt of VDDC. The header therefore stays the pass device of
a regulation loop. XFB, a PMOS from VDDC to HG with its gate on NBIAS, takes
the ramp current from HG once VDDC reaches NBIAS plus one PMOS Vsg, and the
header settles at the current that holds VDDC there. The level follows the
NMOS and PMOS thresholds. At slow it lies above what the header can deliver,
so XFB stays off and the header is fully on, as before. A 1.5 pF Miller
capacitor from HG to VDDC compensates the loop. XFB's series switch follows
the bias block's ramp enable (RAMPB), because XFB conducts backwards while HG
is above VDDC. RAIL_OK rises once HG is below about 0.3 V (fully-on header)
or once a copy of XFB carries 65% of its share of the ramp current.

The loop gain is taken by the loop bench at the balanced operating point
(EN high, code 0), by voltage and then current injection at the driver's
VDDC pin, combined so that the impedance ratio at the break drops out. The
figures of the runs made while sizing, before the source resonators were
resized, are given in the following table (loop and start-up benches,
extracted core). The sign-off run's figures are in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDC at the operating point
     - DC loop gain
     - Crossover
     - Phase margin
     - VDDC at RAIL_OK against its oscillating level
   * - slow
     - 1.132 V
     - -42 dB
     - none
     - 180 degrees (header fully on)
     - 7.1 mV (code 0), 11.8 mV (code 15)
   * - tt
     - 1.124 V
     - 17.8 dB
     - 103 MHz
     - 99 degrees
     - 15.6 mV, 13.5 mV
   * - fast
     - 1.039 V
     - 17.1 dB
     - 282 MHz
     - 87 degrees
     - 18.8 mV, 15.5 mV

The revision was read by one reviewer who had no part in it and got the
requirements and the revision alone. The findings, their fixes and their
coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In regulation VDDC follows NBIAS and XFB's Vsg up to the loop's
       crossover, so their noise reaches VDDC, and the VCO's pushing turns
       it into phase noise near the -98 dBc/Hz row.
     - high
     - None yet. The phase-noise estimate must carry a supply term (noise
       at VDDC from .noise with the loop closed, times dF/dVDDC from the
       transistors). A filtered NBIAS for XFB is the fix if the term is
       large.
     - Third round, U1 (section 6).
   * - R2
     - The level rises in the cold, so at ss, 1.26 V and -40 C the header
       can reach it and the pairs' stress may pass 1.65 V.
     - high
     - A flat reference (IREF into rppd against a small pair) would remove
       the temperature and threshold dependence.
     - Crossings ``slow_cold_high`` and ``fast_cold_high``. At ss, 1.26 V
       and -40 C the pairs read 1.76 V with the first source resonators and
       1.52 V with the resized ones, whose lower impedance cuts the sources'
       swing (doc/crossings.rst).
   * - R3
     - When RAMPB closes the path, XFB conducts backwards from HG at VDD
       into VDDC at 0 V and pulls HG down faster than the ramp, which raises
       the inrush.
     - medium
     - Accepted. The header reaches the ramp's level within about 1.5 ns at
       tt; the inrush current is not a row.
     - Startup and wake-up benches (HG and VDDC saved).
   * - R4
     - A header replica against a weak sink trips early in the ramp, so
       RAIL_OK can rise with VDDC far below its level.
     - medium
     - The replica now trips only below about 0.3 V on HG, and the sink is
       an IREF copy.
     - Row ``rail_ok_vddc`` at every corner, codes 0 and 15.
   * - R5
     - Fast becomes the corner with the smallest swing, which reduces the
       detector's margin, the buffer swing and the phase noise there.
     - medium
     - Accepted for now; the flat reference of R2 would also remove it.
     - Rows ``output_swing``, ``wake_time`` and ``wake_settling`` at fast;
       the phase noise comes with the estimate.
   * - R6
     - The off series switch is the only block between HG at VDD and VDDC
       in power-down and adds leakage at fast and 105 C.
     - low
     - The switch uses L 0.2 um.
     - Row ``powerdown_current``: 1.68 uA at fast with the first source
       banks, 1.91 uA with the resized ones, whose three times wider switches
       add gate leakage on the code lines (driver 148 nA in both).

6. Third round
--------------

The drawn core's netlists and its tuning and wake-up waveforms were read at
a third review, with the supply's noise and the core's pushing measured on
the schematic, and the revised plan was read against the whole plan by one
reviewer who had no part in it. The table lists each finding with its
severity, its fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The regulated VDDC carried 19 nV/rtHz at 1 MHz at tt from NBIAS and
       XFB, which through the core's pushing put the supply term about
       6 dB above the tank's own at tt, code 8.
     - high
     - The regulation devices are removed and the header is a switch at
       every corner, as it was at slow (failure log, entries 61 to 68). A
       filter on XFB's reference stopped the start-up, and the one-device
       regulator's floor lay near 2.3 nV/rtHz against about 3.3 needed.
       VDD's own noise reaches the core through the pushing, which the
       datasheet gives.
     - The pn bench injects at VDDC in its ISF transients and takes VDDC's
       noise from .noise of the macro at the balanced operating point; row
       ``pn_supply_margin`` (at least 10 dB) at codes 0, 8 and 15 at every
       corner. ``make vddc_noise`` and ``make pushing`` cross-check the term
       outside CI (VDDC noise record; README, section 3).
   * - U2
     - The band sits off centre: band_bottom has 0.03% of margin at fast and
       misses at its worst crossing, while band_top keeps 4.6%.
     - high
     - The bank's step grows so that the bottom moves down about 2%, with
       the source banks re-trimmed.
     - Built: the bank's LSB step is 13.8 fF (15% larger) and the varactors
       23% smaller, with both source resonators' fixed MIMs re-trimmed
       (failure log, entries 75 and 76). The tuning bench at every code
       and corner reads band_bottom 8.623 GHz at fast (2.1% margin) and
       band_top 9.992 GHz at slow (4.1%), the harmonics bench the
       alignment rows as in section 4, and the crossings band_bottom
       8.770 GHz at ss, 1.14 V, -40 C with fast passives and band_top
       9.740 GHz at ff, 1.26 V, 105 C with slow passives (README, section 3;
       Crossings). The function point at code 8 now misses at the latter
       crossing (8.759 GHz), which the pending list holds.
   * - U3
     - A warm start imposed TP at 1.2 V and TN at 0 V on an operating point
       in which L1 is a short, so each run began with 0.41 A in L1.
     - medium
     - Every warm testbench keeps its own operating point with TP equal to
       TN and puts the running charge on the tank with a 20 ps bench current
       pulse.
     - Every warm testbench (``warm_q`` in ``benches/ports.inc``, the model
       and pn benches' own pulses); the old and new figures at tt are in the
       CPU record, section 3.
   * - U4
     - A reference filter with a time constant of microseconds would hold a
       wake-up error that the 100 ns bench cannot see.
     - high
     - No filtered reference is left once the header is a switch (U1).
     - Rows ``wake_supply_deviation`` and
       ``wake_supply_deviation_mismatch``: VDDC at READY within 35 mV of its
       level at the end of the run, codes 0 and 15 at every corner and ten
       mismatch samples.
   * - U5
     - A warm start with uic would leave slow nodes at a guess during a 3 ns
       frequency read.
     - high
     - No frequency run uses uic.
     - Covered with U3; no testbench or command bench passes uic.
   * - U6
     - The sign-off with the model and pn benches would not finish on two
       cores of a slower machine.
     - high
     - The supply and varactor terms add no run (further injections in the
       pn bench's two transients), and the cross-checks are make targets.
     - The CPU-min of every testbench is in the README. The budget of 80% of
       main 499eec5's CPU-min stays unmet after three recorded attempts
       (CPU record, sections 11 and 12; pending list, ``cpu_budget``).
   * - U7
     - At the measured pushing 2000 ppm is about 40 mV of VDDC, not 90 mV.
     - medium
     - VDDC must be within 35 mV of its final level at READY.
     - Rows ``wake_supply_deviation`` and
       ``wake_supply_deviation_mismatch`` (U4).
   * - U8
     - A move of the whole band by a larger L1 has a window of 1.5% to 2.7%
       only.
     - medium
     - The bottom-only move of U2 is preferred.
     - Not needed: the bottom-only move of U2 was built, and L1 is
       unchanged.
   * - U9
     - Each varactor gate held through 6 kohm of rppd put the resistor's
       whole noise on the gate, about -115 dBc/Hz at 1 MHz at code 0, which
       injection at TP, TN, SP and SN does not see.
     - high
     - The gate feeds are 1.5 kohm; the estimate injects at VGP and VGN and
       takes the worst case at the steepest Kvco of the model's curve; the
       5 kohm VTUNE source's term is printed beside the estimate; the
       datasheet gives Kvco at every code and corner.
     - Row ``pn_varactor_margin`` (at least 3 dB) at codes 0, 8 and 15 at
       every corner; ``tests/test_pnsupply.py`` holds the known-answer
       tests of the terms, and ``tests/test_isf.py`` shows that the feed's
       rppd gives 4kTR in .noise. The tuning bench at tt read Kvco as 332.5,
       275.1 and 233.3 MHz/V at codes 0, 8 and 15 with the 6 kohm feeds
       (commit 87f1cdd) and 335.8, 276.9 and 235.6 MHz/V with 1.5 kohm
       (commit 1869ab1), as averages over 0.2 to 1.0 V, and the model's tank
       loss rose by 2.6 to 7.8%. The pn bench read the margin as 0.79 dB at
       tt, code 0 with 6 kohm (full sign-off run at commit e654d1e) and
       7.62 dB with 1.5 kohm (commit cd933e9), and 6.97 dB at worst in the
       clean-clone run of 8c9e5dc. With the varactors 23% smaller (U2) the
       clean-clone run of c41aea9 reads it as 9.43 dB at worst, and Kvco at
       VTUNE 0.6 V at tt as 319, 253 and 212 MHz/V in magnitude at codes 0,
       8 and 15, against 427, 348 and 297 MHz/V (README, section 3).
