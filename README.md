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

## 1 Block diagram

The macro's blocks and signals are shown below. Each block is one
hand-written SPICE subcircuit in `cells/`.

```
 EN ──[driver]──┬── HG ──[header]── VDD to VDDC
                └── RAIL_OK ──────────────────────────────────┐
 VDDC ── CT2 ─[ L2 ]─ SP1, SP2 ── PMOS pair ──┐               │
                                              ├── TP, TN ──┬─[buffer]──────────────── OUTP, OUTN
 L1, bank (CODE), varactors (VTUNE) ──────────┤            └─[detector]─[comparator]─ READY
 VSS ── CT3 ─[ L3 ]─ SN1, SN2 ── NMOS pair ───┘
 IREF ──[bias]── NBIAS to buffer, detector, comparator; ramp current to driver
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| ortank_core | NMOS and PMOS pairs, 4-bit differential bank with its switch bias inverters, PMOS varactors AC-coupled to the tank |
| ortank_srcbank | fixed capacitors and a 4-bit bank of single-ended and differential pairs at one pair of source nodes (two instances, each with its own split) |
| ortank_coils | L1, the halves of L2 and L3, their couplings and series resistances (lumped) |
| ortank_header | PMOS power switch and the VDDC discharge device |
| ortank_driver | slew-limited header gate driver and RAIL_OK |
| ortank_buffer | AC-coupled CML pair with rsil loads |
| ortank_detector | rectifier, replica and reset timer (ARM) |
| ortank_comparator | continuous-time comparator with a resistor threshold, READY gate |
| ortank_bias | IREF diode, ramp copy and restart precharge |
| ortank | top level, VDDC decoupling, supply straps and estimated wire loads |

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

The results below come from one `signoff run signoff/ortank.toml` on
2026-12-23 on 8 cores, the run that CI repeats. Every figure is from the
schematic netlists with junction areas and estimated wire loads, simulated in
ngspice; no figure comes from a model or an extracted layout yet. Each row
gives the limit of the specification and the worst figure over the corners
that the row names (tt, slow and fast).

| Row | Limit | Worst | Where | tt |
|---|---|---|---|---|
| band_top, highest frequency of codes 0 and 1 | at least 9.6 GHz | 10.03 GHz | fast | 10.10 GHz |
| band_bottom, lowest frequency of codes 14 and 15 | at most 8.8 GHz | 8.55 GHz | fast | 8.44 GHz |
| code_overlap, adjacent codes | at least 10% of a step | 95% | fast, code 7 | 111% |
| dm_peak_3f0, differential source peak against 3F0 | at most 6% | not measured (band undefined) | | peak 3.5% |
| cm_peak_2f0, common-mode peak against 2F0 | at most 6% | 12.3% (missed) | fast | 2.6% |
| cm_peak_4f0, common-mode peak against 4F0 | at most 6% | 4.9% | slow | 2.7% |
| output_swing, into 50 fF per side | at least 400 mVppd | 687 mVppd | slow, code 0 | 812 mVppd |
| wake_time, EN to READY | at most 80 ns | 26.6 ns | slow, code 15 | 22.4 ns |
| wake_settling, frequency error at READY | at most 2000 ppm | 230 ppm | slow, code 15 | 65 ppm |
| wake_time_mismatch, 10 samples at tt | at most 80 ns | 23.3 ns | | |
| wake_settling_mismatch, 10 samples at tt | at most 2000 ppm | 63 ppm | | |
| powerdown_current, VDD and IREF pin, EN low | at most 2 uA | 1.56 uA | fast | |
| power, total while running | at most 14 mW | | | 7.86 mW |
| function_typical, code 8, VTUNE 0.6 V | 8.8 to 9.6 GHz | | | 9.08 GHz |
| function, every corner | 8.8 to 9.6 GHz | 9.05 GHz | slow | 9.08 GHz |
| startup, EN to 90% amplitude | at most 25 ns | 21.0 ns | slow, code 15 | 11.6 ns |
| phase_noise_1m, model estimate | at most -98 dBc/Hz | not built yet | | |
| model_frequency, model against transistors | at most 1.5% | not built yet | | |

The project's own rows hold READY low for the whole 100 ns wake-up with the
core held off and no start-up imbalance (every corner, and 10 mismatch samples
at tt) and with IREF at 0 A (every corner). All three were met. The main job
at tt prints a 9.08 GHz output, 839 mVppd at the buffer, 7.86 mW and READY at
22.3 ns after EN. The fine range of VTUNE covers 2.0 to 2.7 bank steps over
every code and corner.

The verdict of that run is SIGNOFF OPEN. The rows that fail are listed, with
their reasons and best figures, in `signoff/pending`, together with the parts
not built yet (the model and its phase-noise estimate, the drawn core and the
planted faults).

The following table gives each testbench's CPU time at tt. Each run is one
ngspice thread, and the figure is its wall time during the 8-way parallel CI
run, which is close to its CPU time. `.ci/run` on a clean clone with an empty
HOME took 1687 s (28 minutes) of wall time on 8 cores, 1662 s of it in the
sign-off run. A sign-off run uses about 218 minutes of CPU time.

| Testbench | Runs at tt | CPU time a run | Analyses |
|---|---|---|---|
| top | 1 | 1.8 min | 60 ns transient |
| tuning | 15 | 2.2 min | 66 ns transient, 4 states |
| startup | 2 | 1.5 min | 50 ns transient |
| wakeup | 2, and 22 guard and mismatch runs | 1.9 to 3.1 min | 101 ns transient |
| buffer | 2 | 1.4 min | 42 ns transient, 2 states |
| powerdown | 1, at fast only | 2.6 min | 1041 ns transient |
| harmonics | 1 | 7.7 min | 64 operating points and .ac sweeps, 222 ns transient |

## 4 Use

The sign-off command `signoff` is a tool the project needs. It is installed
on the build machine and is not part of this repository. Only its verdict
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine (a Python virtual
environment under `build/` with the packages of `requirements.txt`).

| Command | What it does |
|---|---|
| `make main` | runs the whole macro at typical (top testbench), prints frequency, output swing, power and READY time, and writes `build/main/top_waveform.png` |
| `make check` | rebuilds the sizing tables and compares them with `tables/`, runs the Python tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`; it fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs the system packages it needs and calls `make check`.

The sizing tables in `tables/` are generated files, written by
`tools/gmid_tables.py` from sg13_lv sweeps in ngspice and committed with it.
Each size in the netlists cites the table it comes from.

## 5 Layout of the repository

The repository's folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells | the macro's subcircuits |
| benches | ngspice testbenches and their shared port sources (`ports.inc`) |
| ortank | measurements (`measure.py`), testbench post-processing (`benchpost.py`), tank and gm/ID routines |
| tools | table generator and the waveform plot of the main job |
| tables | generated gm/ID and off-current tables |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests; inputs written here are in `tests/cases` |
| doc | design review (`design_review.rst`) and failure log (`failures.rst`) |
