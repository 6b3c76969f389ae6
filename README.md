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
 EN ──[driver]──┬── HG ──[header]── VDD to VDDC (a switch, fully on while running)
                └── RAIL_OK ──────────────────────────────────┐
 VDDC ── CT2 ─[ L2 ]─ SP1, SP2 ── PMOS pair ──┐               │
                                              ├── TP, TN ──┬─[buffer]──────────────── OUTP, OUTN
 L1, bank (D, DB), varactors (VTUNE) ────────┤            └─[detector]─[comparator]─ READY
 CODE ──[code drivers]── D, DB (DB divided to 0.55 VDD while EN is high)
 VSS ── CT3 ─[ L3 ]─ SN1, SN2 ── NMOS pair ───┘
 IREF ──[bias]── NBIAS to buffer, detector, comparator, driver; ramp current to driver
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| ortank_core | NMOS and PMOS pairs, 4-bit differential bank with its switches and bias feeds, PMOS varactors AC-coupled to the tank (drawn, `tools/core_layout.py`) |
| ortank_codes | code inverters for the bank's gate lines (D), NOR gates with ENI for the bias lines (DB, at VSS with EN low), and the DB dividers switched by ENI |
| ortank_srcbank | fixed capacitors and a 4-bit bank of single-ended and differential pairs at one pair of source nodes (two instances, each with its own split) |
| ortank_coils | L1, the halves of L2 and L3, their couplings and series resistances (lumped) |
| ortank_header | PMOS pass device of VDDC and the VDDC discharge device |
| ortank_driver | slew-limited header gate driver and RAIL_OK |
| ortank_buffer | AC-coupled CML pair with rsil loads |
| ortank_detector | rectifier, replica and reset timer (ARM) |
| ortank_comparator | continuous-time comparator with a resistor threshold, READY gate |
| ortank_bias | IREF diode, ramp copy, ramp latch and restart precharge |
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
IREF must be flowing when EN rises, or within a few nanoseconds of it, as in
the testbench. The bias block looks for it only during its start window, and a
reference that arrives later leaves the macro off, with READY low, until EN is
taken low and high again.

## 3 Results

The results below come from one `.ci/run` on a clean clone of main (commit
cc282d3) with an empty HOME on 2026-12-25 on 8 cores, the run that CI
repeats. It ran `signoff run` on both configurations, which ended SIGNOFF
PASS, in 1427 s of wall time and 168.8 min of user CPU time. Transistor
figures are from ngspice on the extracted core (its parallel fingers merged)
with the other blocks as schematics, junction areas and estimated wire loads.
Model figures come from the Python model against the transistors of the same
run, and the phase noise is an estimate. Each row gives the limit and the
worst figure over the corners that the row names (tt, slow and fast).

| Row | Limit | Worst | Where | tt | View |
|---|---|---|---|---|---|
| band_top, highest frequency of codes 0 and 1 | at least 9.6 GHz | 9.992 GHz | slow | 10.01 GHz | transistors |
| core_band_top, the same in the core's own configuration | at least 9.6 GHz | 9.992 GHz | slow | 10.01 GHz | transistors |
| band_bottom, lowest frequency of codes 14 and 15 | at most 8.8 GHz | 8.614 GHz | fast | 8.445 GHz | transistors |
| code_overlap, adjacent codes | at least 10% of a step | 40.7% | fast, code 3 | 52.9% | transistors |
| dm_peak_3f0, differential source peak against 3F0 | at most 6% | 5.468% | slow | 2.716% | transistors |
| cm_peak_2f0, PMOS common-mode peak against 2F0 | at most 6% | 5.508% | slow | 1.703% | transistors |
| cm_peak_4f0, NMOS common-mode peak against 4F0 | at most 6% | 5.770% | slow | 2.865% | transistors |
| phase_noise_1m, at codes 0, 8 and 15 | at most -98 dBc/Hz | -111.7 dBc/Hz | fast, code 0 | -112.4 dBc/Hz | estimate |
| phase_noise_10m (stretch) | at most -122 dBc/Hz | -131.9 dBc/Hz | fast, code 0 | -132.8 dBc/Hz | estimate |
| flicker_corner (stretch), 1/f3 corner | at most 1000 kHz | 187 kHz | slow, code 0 | 135 kHz | estimate |
| pn_supply_margin (project row), VDDC term under the rest at 1 MHz | at least 10 dB | 22.1 dB | slow, code 0 | 23.2 dB | estimate |
| pn_varactor_margin (project row), tank and devices over the feeds at the steepest Kvco | at least 3 dB | 9.29 dB | fast, code 8 | 9.72 dB | estimate |
| model_frequency, model against transistors, both VTUNE ends | at most 1.5% | 0.267% | tt, code 13 | 0.267% | model |
| model_function (project row), model alone at code 8, VTUNE 0.6 V | 8.8 to 9.6 GHz | 8.974 GHz | slow | 9.073 GHz | model |
| output_swing, into 50 fF per side | at least 400 mVppd | 679 mVppd | slow, code 0 | 809 mVppd | transistors |
| wake_time, EN to READY | at most 80 ns | 32.3 ns | slow, code 15 | 27.2 ns | transistors |
| wake_settling, frequency error at READY | at most 2000 ppm | 81 ppm | slow, code 0 | 69 ppm | transistors |
| wake_time_mismatch, 10 samples at tt | at most 80 ns | 28.5 ns | | | transistors |
| wake_settling_mismatch, 10 samples at tt | at most 2000 ppm | 4.7 ppm | | | transistors |
| wake_supply_deviation (project row), VDDC at READY against its level at the end | at most 35 mV | 0.04 mV | fast, code 15 | 0.01 mV | transistors |
| wake_supply_deviation_mismatch (project row), 10 samples at tt | at most 35 mV | 0.02 mV | | | transistors |
| mode_rewake_time (project row), EN high 5 ns and low 5 ns, second edge to READY | at most 80 ns | 28.0 ns | slow, code 15 | 24.0 ns | transistors |
| mode_rewake_settling (project row), frequency error at READY after that glitch | at most 2000 ppm | 5.3 ppm | fast, code 15 | 2.5 ppm | transistors |
| mode_abort_current (project row), sleep current after EN fell 15 ns into a wake-up | at most 2 uA | 1.513 uA | fast, code 15 | 0.088 uA | transistors |
| mode_abort_ready (project row), READY through that aborted wake-up | at most 0.1 V | 0.021 V | tt, code 15 | 0.021 V | transistors |
| powerdown_current, VDD and IREF pin, EN low | at most 2 uA | 1.419 uA | fast, code 15 | | transistors |
| powerdown_current_codes (project row), the same at codes 0 and 15 | at most 1.6 uA | 1.448 uA | fast, code 0 | | transistors |
| powerdown_code_lines (project row), highest bank gate line while asleep | at most 10 mV | 0.004 mV | fast, code 0 | | transistors |
| power, total while running | at most 14 mW | | | 7.55 mW | transistors |
| function_typical, code 8, VTUNE 0.6 V | 8.8 to 9.6 GHz | | | 9.050 GHz | transistors |
| function, every corner | 8.8 to 9.6 GHz | 8.960 GHz | slow | 9.050 GHz | transistors |
| startup, EN to 90% amplitude | at most 25 ns | 23.2 ns | slow, code 15 | 15.8 ns | transistors |
| device_stress (project row), peak terminal voltage | at most 1.65 V | 1.561 V | fast, code 0, pairs | 1.458 V | transistors |
| regulator_phase_margin (project row), any loop through the header | at least 45 degrees | 180 degrees | every corner | 180 degrees | transistors |
| rail_ok_vddc (project row), VDDC at RAIL_OK against its oscillating level | at most 20 mV | 10.9 mV | slow, code 15 | 4.5 mV | transistors |
| READY guard rows (project rows), READY low with a dead core or no IREF | at least 100 ns | 100 ns | every corner and sample | | transistors |

The bank's LSB step is 13.8 fF, 15% larger than in main 8c9e5dc, and the
varactors and their coupling MIMs are 23% smaller. The bottom of the band
moved down by 1.2% at fast and the top by 0.5% at slow, so both edges keep at
least 2.1% margin at tt, slow and fast (datasheet, section 5). At the
crossings of the ranges band_bottom reads 8.770 GHz at worst (0.3% margin)
and band_top 9.740 GHz (1.5%), and the function point at code 8 reads
8.759 GHz at ff, 1.26 V, 105 C with slow passives, where VDDC at RAIL_OK
also reads 22.8 mV at code 15. The pending list holds both misses
(`doc/crossings.rst`). At the code with the largest step the fine
range is 1.56 steps at tt, 1.65 at slow and 1.43 at fast, against 2.32, 2.45
and 2.14 in the run of 8c9e5dc. The narrower fine range lowers Kvco and the
varactor feeds' phase noise, as the following table gives for the pn runs of
the two clean-clone runs (Kvco at VTUNE 0.6 V, and the feed term at 1 MHz
at the steepest Kvco of the code).

| Corner, code | Kvco, 8c9e5dc (MHz/V) | Kvco, c41aea9 (MHz/V) | Feed term, 8c9e5dc (dBc/Hz) | Feed term, c41aea9 (dBc/Hz) |
|---|---|---|---|---|
| tt, 0 | -427 | -319 | -120.4 | -123.1 |
| tt, 8 | -348 | -253 | -121.6 | -123.8 |
| tt, 15 | -297 | -212 | -122.1 | -123.8 |
| slow, 0 | -495 | -372 | -120.6 | -123.9 |
| slow, 8 | -395 | -289 | -122.2 | -124.7 |
| slow, 15 | -336 | -242 | -123.1 | -125.4 |
| fast, 0 | -341 | -253 | -119.3 | -121.3 |
| fast, 8 | -279 | -202 | -119.3 | -121.7 |
| fast, 15 | -240 | -171 | -120.8 | -123.5 |

The header is a switch at every corner, so VDDC follows VDD through a few
ohms. A regulator on VDDC had put its reference's and its sense device's
noise on the core's supply, about 6 dB above the tank's own phase noise, and
no filter or sizing reached the budget (`doc/vddc_noise.rst`; design review,
section 6). At code 15 the wake-up runs read 1 to 10 ppm at READY.

The phase-noise estimate takes the ISFs of the tank and source nodes from
charge injection on the running macro and each device's noise from .noise at
16 operating points of a cycle. In the same two transients a current pulse at
VDDC gives the core's pushing, which carries VDDC's noise from .noise, and
charges at the varactor gates give the feeds' term, which is also taken at
the steepest Kvco of the model's curve as a worst case. The estimate assumes a
noiseless VDD and a quiet VTUNE, and the testbench's 5 kohm VTUNE source is
printed beside it. The supply term was cross-checked outside CI by `make
pushing`, which forces VDDC 40 mV apart and multiplies the pushing by VDDC's
noise from `make vddc_noise`. At tt, code 8 it gave -136.2 dBc/Hz at 1 MHz
against the pn bench's -136.1 dBc/Hz (-327.0 against -329.5 MHz/V, runs at
commits 0256d13 and b22e7b1), and on the regulated macro before the header
became a switch -106.6 against -106.7 dBc/Hz (commits a19cb47 and 238f858),
both within the 2 dB asked of it (`doc/vddc_noise.rst`). VDD's
own noise reaches the core with that pushing, so VDD must carry at most about
3 nV/rtHz at 1 MHz for its term to stay 10 dB under the estimate. A
cross-check with seeded white noise in the running macro at tt, code 8, gave
-131.9 dBc/Hz at 10 MHz against -131.3 dBc/Hz from the estimate of the same
sources (`doc/pn_crosscheck.rst`).
The model was also run from -40 to 105 C at each process corner
(`doc/model_temperature.rst`).

The alignment rows are measured on the tank with the pairs off and the bank
lines held at their running levels, seen from the source nodes against the
macro's VSS, and each figure is the measured error plus a bound for the
running pairs' capacitance (design review, section 4). The MIM corners move
the source resonances about 4% either way against F0, so each resonance is
centred between code 0 at slow, VTUNE 0.2 V, and the low codes at fast,
VTUNE 1.0 V, by the centre-tap feeds, and the source banks' splits take out
most of the drift over the codes (failure log, entry 78). The rows keep
0.53% (dm_peak_3f0), 0.49% (cm_peak_2f0) and 0.23% (cm_peak_4f0) of margin
at worst, all at slow, and 0.66, 0.57 and 0.29% at fast. The tuning and
harmonics testbenches read each state after its code step has settled
(failure log, entry 57).

In power-down every bank gate line is held at VSS whatever the code, so no
bank or source-bank switch is on while asleep. The power-down rows read
1.448 uA at code 0 and 1.419 uA at code 15 at fast, of which the header's
leakage is 1.10 uA (datasheet, section 7). Two mode-change runs at each
corner, code 15, check that nothing of a short EN pulse is left set (EN high
for 5 ns, low for 5 ns and high again) and that an aborted wake-up returns to
the sleep current with READY low (EN falling 15 ns after it rose). The three
planted faults (primary coil value, code bus bit order, via space in the
drawn core) were each caught. The drawn core is clean in DRC and LVS.

The run above cost 168.8 CPU-min, against 225.8 for the solo run of c41aea9 on
2026-12-24. Every testbench kept its runs and time steps and took 20 to 30%
less (tuning 53.1 against 65.9 min), so the difference lies in the machine,
and solo figures of different days do not compare. The budget is judged side
by side. The whole `.ci/run` of main 499eec5 and of commit 62c7012 (the
circuit and testbenches of cc282d3) were started together on fresh clones with
an empty HOME and cost 120.0 and 194.6 CPU-min (1981 and 2527 s), 162% of main
499eec5's CPU-min against a budget of at most 80%, which is held in the
pending list (CPU record, section 15). The wall time of each testbench's runs
in the run of cc282d3, summed over its runs, is given in the following table.
That run kept eight single-threaded runs on eight cores, so each sum is close
to the testbench's CPU-min.

| Testbench | Runs | Minutes |
|---|---|---|
| tuning | 45 | 53.1 |
| harmonics | 3 | 25.7 |
| model | 48 | 22.9 |
| wakeup, with guards and samples | 32 | 21.6 |
| pn | 9 | 20.5 |
| modes | 6 | 5.3 |
| startup | 6 | 4.4 |
| buffer | 6 | 3.6 |
| powerdown | 3 | 3.4 |
| top | 3 | 1.9 |
| tuningmodel | 3 | 0.5 |
| loop | 3 | 0.1 |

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
| `make vddc_noise` | runs .noise of VDDC at the balanced operating point at codes 0 and 8 at every corner and prints its density at 1 and 10 MHz with the largest sources (outside CI; results in `doc/vddc_noise.rst`) |
| `make pushing` | measures the core's pushing with VDDC forced 40 mV apart at codes 0, 8 and 15 at tt and fast, and the supply's phase noise from it and VDDC's noise (outside CI; results in `doc/vddc_noise.rst`) |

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
| ortank | measurements (`measure.py`), testbench post-processing (`benchpost.py`), device stress (`stress.py`), the model (`model.py`) and its testbench (`modelbench.py`), the phase-noise estimate (`isf.py`) and its testbench (`pnbench.py`), the phase-noise cross-check (`pncross.py`), VDDC noise (`vddcnoise.py`) and pushing (`pushing.py`), tank and gm/ID routines |
| tools | core layout script, table generator, datasheet generator, the model's temperature sweep and the waveform plot of the main job |
| tables | generated gm/ID and off-current tables |
| signoff | sign-off configurations, the locked limits and the pending list |
| crossings | configuration of the crossings run |
| tests | unit tests; inputs written here are in `tests/cases`, planted faults in `tests/faults` |
| doc | datasheet, design review, failure log, CPU record, crossings, the model across temperature, the phase-noise cross-check, VDDC noise and the plots |
