# ortank

ortank is a 9 GHz LC VCO hard macro in IHP SG13G2 for an X-band FMCW
level-radar chip. It is built from sg13_lv devices only, runs from 1.14 to
1.26 V over -40 to 105 C, powers down fully between chirp bursts and raises
READY once its amplitude has settled after a wake-up.

A complementary cross-coupled core drives a triple-coil transformer tank. The
primary coil L1 across the drain and gate nodes (TP, TN) resonates at F0 with a
4-bit differential cap_cmim bank and AC-coupled PMOS varactors. The secondary
L2, centre-tapped to the switched supply VDDC, carries the PMOS sources, and
L3, centre-tapped to VSS, the NMOS sources. These source resonators give a
widened differential impedance peak near 3F0 and common-mode peaks near 2F0
and 4F0, which shape the impulse sensitivity function and cut flicker
upconversion. Two 4-bit source banks on the main bank's code keep those
resonances aligned with F0. CODE = 0 selects the highest band and CODE = 15
the lowest.

The core (pairs, bank and varactors) is drawn by a gdstk script and simulated
as extracted in every row; the other blocks are schematics. A Python model
gives frequency and amplitude against code, corner and temperature from block
simulations of the same run, and the phase noise is an estimate from impulse
sensitivity functions found by charge injection and device noise from
.noise. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The macro's blocks and signals are shown below. Each block is one
hand-written SPICE subcircuit in `cells/`, and the core also has a layout.

```
 EN ──[driver]──┬── HG ──[header]── VDD to VDDC (regulated near NBIAS plus one PMOS Vsg)
                └── RAIL_OK ──────────────────────────────────┐
 VDDC ── CT2 ─[ L2 ]─ SP1, SP2 ── PMOS pair ──┐               │
                                              ├── TP, TN ──┬─[buffer]──────────────── OUTP, OUTN
 L1, bank (D, DB), varactors (VTUNE) ────────┤            └─[detector]─[comparator]─ READY
 CODE ──[code drivers]── D, DB (DB divided to 0.55 VDD while EN is high)
 VSS ── CT3 ─[ L3 ]─ SN1, SN2 ── NMOS pair ───┘
 IREF ──[bias]── NBIAS to buffer, detector, comparator, driver; ramp current and RAMPB to driver
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| ortank_core | NMOS and PMOS pairs, 4-bit differential bank with its switches and bias feeds, PMOS varactors AC-coupled to the tank (drawn, `tools/core_layout.py`) |
| ortank_codes | code inverters for the bank's gate lines (D), NOR gates with ENI for the bias lines (DB, at VSS with EN low), and the DB dividers switched by ENI |
| ortank_srcbank | fixed capacitors and a 4-bit bank of single-ended and differential pairs at one pair of source nodes (two instances, each with its own split) |
| ortank_coils | L1, the halves of L2 and L3, their couplings and series resistances (lumped) |
| ortank_header | PMOS pass device of VDDC and the VDDC discharge device |
| ortank_driver | slew-limited header gate driver, VDDC regulation (fully on at slow) and RAIL_OK |
| ortank_buffer | AC-coupled CML pair with rsil loads |
| ortank_detector | rectifier, replica and reset timer (ARM) |
| ortank_comparator | continuous-time comparator with a resistor threshold, READY gate |
| ortank_bias | IREF diode, ramp copy, ramp latch (RAMPB) and restart precharge |
| ortank | top level, VDDC decoupling, supply straps and estimated wire loads outside the core |

## 2 Ports

The macro's ports are listed in the following table, with the source and
load that every testbench uses.

| Port | Direction | Range | Testbench source and load |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | through 1 ohm and 0.5 nH |
| EN | input | CMOS, high = on | 1 kohm, 100 ps edges |
| CODE0 to CODE3 | input | CMOS, binary, static | 1 kohm |
| VTUNE | input | 0.2 to 1.0 V | 5 kohm, as a loop filter |
| IREF | input | 50 uA into the pin | current source with 1 Mohm and 1 pF across it, started and stopped with EN |
| OUTP, OUTN | output | at least 400 mVppd | 50 fF each |
| READY | output | CMOS | 10 fF |

The reference is expected to sleep with the macro, so every wake-up includes
the bias restart. With IREF absent the macro stays off and READY stays low.

## 3 Results

The results below come from one `.ci/run` on a clean clone of main (commit
8ff56b6) with an empty HOME on 2026-12-24 on 8 cores (the run that CI
repeats), which ran `signoff run` on both configurations and took 1132 s of
wall time and 123.3 min of user CPU time with the machine to itself. Every
figure is from ngspice on the extracted core (its parallel fingers merged)
with the other blocks as schematics, junction areas and estimated wire loads;
no figure comes from a model yet. Each row gives the limit and the worst
figure over the corners that the row names (tt, slow and fast).

| Row | Limit | Worst | Where | tt |
|---|---|---|---|---|
| band_top, highest frequency of codes 0 and 1 | at least 9.6 GHz | 10.045 GHz | slow | 10.11 GHz |
| core_band_top, the same in the core's own configuration | at least 9.6 GHz | 10.045 GHz | slow | |
| band_bottom, lowest frequency of codes 14 and 15 | at most 8.8 GHz | 8.797 GHz | fast | 8.60 GHz |
| code_overlap, adjacent codes | at least 10% of a step | 129% | tt, code 3 | |
| dm_peak_3f0, differential source peak against 3F0 | at most 6% | 5.99% | slow | 3.28% |
| cm_peak_2f0, PMOS common-mode peak against 2F0 | at most 6% | 5.99% | slow | 2.68% |
| cm_peak_4f0, NMOS common-mode peak against 4F0 | at most 6% | 5.94% | slow | 3.06% |
| output_swing, into 50 fF per side | at least 400 mVppd | 676 mVppd | slow, code 0 | 795 mVppd |
| wake_time, EN to READY | at most 80 ns | 32.3 ns | slow, code 15 | |
| wake_settling, frequency error at READY | at most 2000 ppm | 108 ppm | slow, code 0 | |
| wake_time_mismatch, 10 samples at tt | at most 80 ns | 27.0 ns | | |
| wake_settling_mismatch, 10 samples at tt | at most 2000 ppm | 79 ppm | | |
| powerdown_current, VDD and IREF pin, EN low | at most 2 uA | 1.90 uA | fast | |
| power, total while running | at most 14 mW | | | 7.73 mW |
| function_typical, code 8, VTUNE 0.6 V | 8.8 to 9.6 GHz | | | 9.170 GHz |
| function, every corner | 8.8 to 9.6 GHz | 9.073 GHz (9.299 at fast) | slow | 9.170 GHz |
| startup, EN to 90% amplitude | at most 25 ns | 22.5 ns | slow, code 15 | |
| device_stress (project row), peak terminal voltage | at most 1.65 V | 1.375 V | tt, code 0, pairs | 1.375 V |
| regulator_phase_margin (project row) | at least 45 degrees | 86.5 degrees | fast | 98.5 degrees |
| rail_ok_vddc (project row), VDDC at RAIL_OK against its oscillating level | at most 20 mV | 8.6 mV | slow, code 15 | |
| READY guard rows (project rows), READY low with a dead core or no IREF | at least 100 ns | 100 ns | every corner and sample | |
| phase_noise_1m, model estimate | at most -98 dBc/Hz | not built yet | | |
| model_frequency, model against transistors | at most 1.5% | not built yet | | |

The alignment rows are measured on the tank with the pairs off and the bank
lines held at their running levels, and each figure is the measured error plus
a bound for the running pairs' capacitance (design review, section 4). They
are met at every corner with little margin at slow, where cm_peak_2f0 read
5.958% before the code drivers' power-down change and 5.994% after it. The
power-down row runs at code 15, where every bank switch is on and the code
lines' gate leakage is largest. At code 0 a single run of the same testbench
gave 1.56 uA at fast (failure log, entry 41), and other codes were not run. VDDC is regulated at tt
and fast and the header is fully on at slow (design review, section 5); the
pairs' peak terminal voltage, which read 1.81 V at fast with an unregulated
VDDC and the first source resonators, now stays below 1.38 V. The READY guard
rows (dead core, dead core with mismatch, IREF at 0 A) held READY low for the
whole 100 ns. The drawn core is clean in DRC and LVS, and its configuration
ended SIGNOFF PASS. Both planted faults were caught. The verdict of the
macro's configuration is SIGNOFF OPEN, with every open row in
`signoff/pending`.

The running amplitude at code 0, VTUNE 0.2 V, from the buffer and top
benches of the same run, is given in the following table, because the phase
noise that it buys is the next figure.

| Corner | VDDC (top bench, code 8) | Peak of TP - TN (tuning bench, code 0) | Buffer output (code 0) |
|---|---|---|---|
| tt | 1.120 V | 1.31 V | 795 mVppd |
| slow | 1.118 V | 1.32 V | 676 mVppd |
| fast | 1.035 V | 1.21 V | 850 mVppd |

The drawn core's extraction gave 60 fF on TP and 56 fF on TN (18.5 and
16.1 fF of it to VSS, 4.1 fF between them). It moved the top of the band at
tt from 10.05 GHz (schematic) to 9.83 GHz with the first source resonators,
about 5% more tank capacitance, inside the 8% that band_top allowed.

The CPU time was measured side by side: `.ci/run` on a clean clone of this
main (commit abce805, before the start-up bench's 4 ps step and the code
drivers' power-down level) and `.ci/run` on a clean clone of the first cut,
whose sign-off the budget refers to, were started together on this 8-core
machine on 2026-12-24, each under `time`. For the first 40 minutes single
testbench runs (about 15 CPU-min) shared the machine with them. This main's
run includes both configurations, DRC, LVS, extraction, both fault reruns,
the tables and the tests.

| Run (side by side) | User CPU (min) | Wall time (s) |
|---|---|---|
| first cut, `.ci/run` (its lock check failed, every testbench ran) | 295.4 | 3387 |
| this main at abce805, `.ci/run` | 119.8 | 2108 |

This main's sign-off costs 40.6% of the first cut's, against a target of
45%. The first cut's run cost 261.9 CPU-min in the previous side-by-side
pair, so the same run moves by about 13% between occasions, and only each
pair's ratio compares. Earlier pairs gave 75% and then 50%. The start-up
bench's 4 ps step, which came after this pair, takes about 5 CPU-min more
off this main's run.

Against the last landed main (commit 726c020), the two `.ci/run` on clean
clones were started together in the same way at commit c517dfd: 155.5
CPU-min for the last landed main (2325 s) and 138.9 CPU-min for this one
(2262 s), 89%. Both were slower than alone, because the pair took 16 threads
on 8 cores (this main alone: 119.7 CPU-min).

Single testbench runs of the two mains side by side at tt (power-down at
fast), ngspice alone, gave the user CPU seconds per run in the following
table, with the run counts of each sign-off and their product in CPU-min.
The harmonics and guard figures come from the previous pair and were not
run again.

| Testbench | Runs, first cut | Runs, this main | First cut (s per run) | This main (s per run) | First cut (CPU-min) | This main (CPU-min) |
|---|---|---|---|---|---|---|
| tuning | 45 | 45 (and 3 in the core's configuration) | 134 | 58 | 100.4 | 46.4 |
| wakeup, main and mismatch samples | 16 | 16 | 206 | 95 | 54.8 | 25.3 |
| wakeup, guard runs | 16 | 16 | 144 to 174 | 4 to 5 | 39.8 | 1.3 |
| startup | 6 | 6 | 108 | 50 | 10.8 | 5.0 |
| top | 3 | 6 (3 for the fault) | 133 | 50 | 6.6 | 5.0 |
| buffer | 6 | 6 | 91 | 49 | 9.1 | 4.9 |
| powerdown | 1 | 1 | 186 | 208 | 3.1 | 3.5 |
| harmonics | 3 | 3 | 554 | 377 | 27.7 | 18.9 |
| loop | | 3 | | 5 | | 0.3 |

Most of the saving comes from warm starts, fixed steps where no absolute
frequency is read (5 ps in the wake-up bench, whose settle figure is a ratio
of two frequencies of one run, 4 ps in the start-up bench, which reads times
and amplitudes, and 200 ps in the guard runs, which read only READY), the
core's parallel fingers merged into one device each
(`tools/merge_fingers.py`), which made each time step about 45% cheaper with
the same figures, and the KLU solver in every macro testbench, which took
10 to 15% off each run with the same figures. Each change was shown by
running the old and the new testbench once on the same circuit, with the
figures in the following table.

| Change | Corner | Old testbench | New testbench |
|---|---|---|---|
| power-down, 1 ns maximum step (taken back, failure log entry 40) | fast | 1.5828 uA | 1.5827 uA |
| top, warm start and 22 ns instead of 45 ns from EN | tt | 8.9862 GHz, 8.5644 mW, 839.97 mVppd | 8.9861 GHz, 8.5641 mW, 839.79 mVppd |
| wake-up guards, 200 ps maximum step | tt and slow | READY low 100 ns | READY low 100 ns |
| core fingers merged | tt, code 0 | 9.8292 GHz, overlap 177.39%, stress 1.6985 V | 9.8292 GHz, overlap 177.37%, stress 1.6985 V |
| wake-up, fixed 4 ps step instead of at most 5 ps | tt, code 0 | READY 22.293 ns, 11.7 ppm | READY 22.292 ns, 35.5 ppm |
| the same | slow, code 15 | READY 26.605 ns, 98.5 ppm | READY 26.610 ns, 98.1 ppm |
| KLU instead of the default solver (47.8 and 43.2 s) | tt, code 7 | 9.4444 and 9.1035 GHz, overlap 229.97%, stress 1.3436 V | the same to the last digit |
| KLU (112.1 and 95.4 s), then a fixed 5 ps step (81.4 s) | slow, code 15 | READY 32.258 ns, 64.7 ppm | READY 32.258 ns, 64.5 ppm; at 5 ps 32.260 ns, 65.0 ppm |
| start-up, fixed 4 ps step instead of 2 ps (108.4 and 60.6 s) | slow, code 15 | t90 22.482 ns, VDDC at RAIL_OK 8.58 mV | t90 22.528 ns, 8.59 mV |
| the same (109.3 and 65.4 s) | fast, code 0 | t90 10.773 ns, 4.49 mV | t90 10.768 ns, 4.52 mV |

The wake-up bench's settle figure moved at tt because a 5 ps limit let the
step wander between 2.5 and 5 ps, which spread the 20-cycle frequency by about
55 ppm; with the fixed step the spread is about 14 ppm. The start-up, wake-up
and KLU rows were run singly on this machine, four to six at a time.

## 4 Use

The sign-off command `signoff` is a tool the project needs. It is installed
on the build machine and is not part of this repository. Only its verdict
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`, which CI prints.

The make targets are listed in the following table. Each one sets up a Python
virtual environment under `build/` with the packages of `requirements.txt`
first.

| Command | What it does |
|---|---|
| `make main` | runs the whole macro at typical (top testbench), prints frequency, output swing, power and VDDC from a warm start, and writes `build/main/top_waveform.png` |
| `make layout` | draws the core into `build/gds/ortank_core.gds` |
| `make layout_png` | redraws `doc/core_layout.png` from that GDS |
| `make check` | rebuilds the sizing tables and compares them with `tables/`, runs the Python tests, draws the core, runs `signoff run` on `signoff/ortank.toml` and `signoff/ortank_core.toml` and prints `signoff/pending`; it fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make model CORNER=tt` | runs the model at every code at one corner, with the transistors at both VTUNE ends beside it, and prints the model's tuning curve, its parts and its error |
| `make pn CORNER=tt` | runs the phase-noise estimate at codes 0, 8 and 15 at one corner and prints it with each source's share |
| `make datasheet RUN="..."` | writes the datasheet's generated tables and plots (`doc/datasheet_*`) from the last `make check` run, labelled with RUN |
| `make crossings` | runs each block's shortest testbench once at the crossings of the supply, temperature and passive ranges (outside CI; results in `doc/crossings.rst`) |
| `make model_temperature` | runs the model from -40 to 105 C at each process corner with one transistor point at 27 C (outside CI; results in `doc/model_temperature.rst`) |
| `make pn_crosscheck` | puts seeded white noise into the running macro at tt, code 8, and compares the phase diffusion with the estimate (outside CI; results in `doc/pn_crosscheck.rst`) |

`.ci/run` installs the system packages it needs and calls `make check`.

The sizing tables in `tables/` are generated files, written by
`tools/gmid_tables.py` from sg13_lv sweeps in ngspice and committed with it.
Each size in the netlists cites the table it comes from. `doc/core_layout.png`
is generated by `tools/core_layout.py`, and the datasheet's tables and plots
`doc/datasheet_*` by `tools/datasheet.py`.

## 5 Layout of the repository

The repository's folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells | the macro's subcircuits |
| benches | ngspice testbenches, their shared port sources (`ports.inc`) and the nodes read for device stress (`stress.inc`) |
| ortank | measurements (`measure.py`), testbench post-processing (`benchpost.py`), device stress (`stress.py`), the model (`model.py`) and its testbench (`modelbench.py`), the phase-noise estimate (`isf.py`) and its testbench (`pnbench.py`), the phase-noise cross-check (`pncross.py`), tank and gm/ID routines |
| tools | core layout script, table generator, datasheet generator, the model's temperature sweep and the waveform plot of the main job |
| tables | generated gm/ID and off-current tables |
| signoff | sign-off configurations, the locked limits and the pending list |
| crossings | configuration of the crossings run |
| tests | unit tests; inputs written here are in `tests/cases`, planted faults in `tests/faults` |
| doc | datasheet, design review, failure log, CPU record, crossings, the model across temperature, the phase-noise cross-check and the plots |
