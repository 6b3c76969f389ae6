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
as extracted in every row; the other blocks are schematics.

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
| ortank_codes | code inverters for the bank's gate lines (D) and bias lines (DB), and the DB dividers switched by ENI |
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

The results below come from one `.ci/run` on a clean clone of main with an
empty HOME on 2026-12-23 on 8 cores (the run that CI repeats), which ran
`signoff run` on both configurations. Every figure is from ngspice on the
extracted core with the other blocks as schematics, junction areas and
estimated wire loads; no figure comes from a model yet. Each row gives the
limit of the specification and the worst figure over the corners that the row
names (tt, slow and fast).

| Row | Limit | Worst | Where | tt |
|---|---|---|---|---|
| band_top, highest frequency of codes 0 and 1 | at least 9.6 GHz | 9.828 GHz | slow | 9.83 GHz |
| core_band_top, the same in the core's own configuration | at least 9.6 GHz | 9.828 GHz | slow | |
| band_bottom, lowest frequency of codes 14 and 15 | at most 8.8 GHz | 8.592 GHz | fast | |
| code_overlap, adjacent codes | at least 10% of a step | 116% | fast, code 3 | |
| dm_peak_3f0, differential source peak against 3F0 | at most 6% | not measured (band undefined) | | |
| cm_peak_2f0, common-mode peak against 2F0 | at most 6% | 12.2% (missed), fast not measured | tt | 12.2% |
| cm_peak_4f0, common-mode peak against 4F0 | at most 6% | 10.2% (missed), fast not measured | slow | 7.8% |
| output_swing, into 50 fF per side | at least 400 mVppd | 698 mVppd | slow, code 0 | |
| wake_time, EN to READY | at most 80 ns | 26.6 ns | slow, code 15 | |
| wake_settling, frequency error at READY | at most 2000 ppm | 98 ppm | slow, code 15 | |
| wake_time_mismatch, 10 samples at tt | at most 80 ns | 23.7 ns | | |
| wake_settling_mismatch, 10 samples at tt | at most 2000 ppm | 96 ppm | | |
| powerdown_current, VDD and IREF pin, EN low | at most 2 uA | 1.58 uA | fast | |
| power, total while running | at most 14 mW | | | 8.56 mW |
| function_typical, code 8, VTUNE 0.6 V | 8.8 to 9.6 GHz | | | 8.986 GHz |
| function, every corner | 8.8 to 9.6 GHz | 8.913 GHz | slow | 8.986 GHz |
| startup, EN to 90% amplitude | at most 25 ns | 18.7 ns | slow, code 15 | |
| device_stress (project row), peak terminal voltage | at most 1.65 V | 1.814 V (missed) | fast, code 0, NMOS pair | |
| phase_noise_1m, model estimate | at most -98 dBc/Hz | not built yet | | |
| model_frequency, model against transistors | at most 1.5% | not built yet | | |

The alignment rows are measured on the tank with the pairs off and the bank
lines held at their running levels, and each figure is the measured error plus
a bound for the running pairs' capacitance (design review, section 4). At the
fast corner the harmonics bench stopped at its first operating-point check
(the code read back from the bank lines was 0.10 off), so no alignment figure
was made there. The device stress row is met by the bank and source-bank
switches (1.31 and 1.27 V at fast), the varactors (1.40 V) and the buffer pair;
the pairs exceed it at tt and fast. The READY guard rows (dead core, dead core
with mismatch, IREF at 0 A) held READY low for the whole 100 ns. The drawn
core is clean in DRC and LVS, and its configuration ended SIGNOFF PASS. Both
planted faults were caught. The verdict of the macro's configuration is
SIGNOFF OPEN, with every open row in `signoff/pending`.

The drawn core's extraction gave 60 fF on TP and 56 fF on TN (18.5 and
16.1 fF of it to VSS, 4.1 fF between them). It moved the top of the band at
tt from 10.05 GHz (schematic) to 9.83 GHz, about 5% more tank capacitance,
inside the 8% that band_top allowed.

The CPU time of the whole CI run was measured side by side with a full
`signoff run signoff/ortank.toml` of the previous main, both started together
on this 8-core machine, each under `time`. The table below gives the user CPU
time of each run and the sum of each testbench's run times in the same two
runs. The two runs shared the cores, so the testbench sums are wall times
under contention and only their totals compare well.

| Testbench | Runs | Previous main (min) | This main (min) |
|---|---|---|---|
| tuning | 45 | 261.9 | 145.5 |
| wakeup | 32 | 156.8 | 140.9 |
| harmonics | 3 | 70.9 | 61.0 |
| buffer | 6 | 23.3 | 16.9 |
| startup | 6 | 10.4 | 33.2 |
| top | 3 | 8.1 | 18.1 |
| powerdown | 1 | 4.4 | 13.0 |
| core_band_top (core configuration) | 3 | | 5.2 |
| user CPU time of the whole run | | 305.7 | 228.0 |

This main's run includes both configurations, DRC, LVS, extraction, both
fault reruns, the tables and the tests, and costs 75% of the previous main's
sign-off, against a target of 45%. It took 3685 s of wall time while sharing
the machine. Single testbenches run side by side at tt (each pair started
together) gave these user CPU times, previous against this main: tuning 147
against 68 s (a 28 ns bench; the committed one is 22 ns), wake-up 497
against 203 s for one run and its two guard runs, buffer 95 against 44 s,
top 132 against 106 s. The same circuit run with the previous and the new
testbenches gave these figures at tt: tuning at code 0, 9.9936, 9.7189,
9.6181 and 9.8852 GHz (previous, 66 ns) against 9.9930, 9.7188, 9.6206 and
9.8864 GHz (this bench, 22 ns); wake-up settle_ppm 51.2 ppm at 2 ps against
50.5 ppm at 5 ps, READY 22.385 against 22.384 ns; buffer swing at code 0,
815 against 813 mVppd.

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
| `make main` | runs the whole macro at typical (top testbench), prints frequency, output swing, power and READY time, and writes `build/main/top_waveform.png` |
| `make layout` | draws the core into `build/gds/ortank_core.gds` |
| `make layout_png` | redraws `doc/core_layout.png` from that GDS |
| `make check` | rebuilds the sizing tables and compares them with `tables/`, runs the Python tests, draws the core, runs `signoff run` on `signoff/ortank.toml` and `signoff/ortank_core.toml` and prints `signoff/pending`; it fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make crossings` | runs each block's shortest testbench once at the crossings of the supply, temperature and passive ranges (outside CI; results in `doc/crossings.rst`) |

`.ci/run` installs the system packages it needs and calls `make check`.

The sizing tables in `tables/` are generated files, written by
`tools/gmid_tables.py` from sg13_lv sweeps in ngspice and committed with it.
Each size in the netlists cites the table it comes from. `doc/core_layout.png`
is generated by `tools/core_layout.py`.

## 5 Layout of the repository

The repository's folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells | the macro's subcircuits |
| benches | ngspice testbenches, their shared port sources (`ports.inc`) and the nodes read for device stress (`stress.inc`) |
| ortank | measurements (`measure.py`), testbench post-processing (`benchpost.py`), device stress (`stress.py`), tank and gm/ID routines |
| tools | core layout script, table generator and the waveform plot of the main job |
| tables | generated gm/ID and off-current tables |
| signoff | sign-off configurations, the locked limits and the pending list |
| crossings | configuration of the crossings run |
| tests | unit tests; inputs written here are in `tests/cases`, planted faults in `tests/faults` |
| doc | design review, failure log, crossings and the core layout plot |
