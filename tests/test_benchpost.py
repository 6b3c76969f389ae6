# ==========================================================================
# test_benchpost.py   known-answer tests of the bench post-processors
# ==========================================================================

import contextlib
import io
import math
import os
import shutil
import tempfile
import unittest

import numpy as np

from ortank import benchpost
from tests import test_stress

VDD = 1.2     # V
TEN = 1e-9    # s
DT  = 1e-12   # s
GHZ = 1e9
NS  = 1e-9

CASES = os.path.join(os.path.dirname(__file__), "cases")


# --------------------------------------------------------------------------
# synthetic waveforms


def grid(*pieces):
    """Time points from 0 of consecutive (stop, step) pieces, each ending on its stop."""
    parts, start = [], 0.0
    for stop, step in pieces:
        count = round((stop - start) / step)
        parts.append(start + (stop - start) * np.arange(count) / count)
        start = stop
    parts.append([start])
    return np.concatenate(parts)


def tone(t, ends, freqs, amps=1.0, phase=0.3):
    """Sine of frequency freqs[k] and amplitude amps[k] up to ends[k].

    The phase is carried across every step, so each state holds an exact
    period of 1/freqs[k].
    """
    ends = np.asarray(ends, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    amps = np.broadcast_to(np.asarray(amps, dtype=float), freqs.shape)
    starts = np.concatenate(([0.0], ends[:-1]))
    cycles_before = np.concatenate(([0.0], np.cumsum(freqs[:-1] * np.diff(starts))))
    state = np.minimum(np.searchsorted(ends, t, side="left"), ends.size - 1)
    cycles = cycles_before[state] + freqs[state] * (t - starts[state])
    return amps[state] * np.sin(2 * np.pi * cycles + phase)


def ramp(t, *points):
    """Piecewise-linear waveform through (time, value) points, flat outside."""
    times, values = zip(*points)
    return np.interp(t, times, values)


# --------------------------------------------------------------------------
# run folder files


def write_params(folder, name="bench.txt", **words):
    def text(value):
        if isinstance(value, (list, tuple)):
            return ",".join(repr(float(v)) for v in value)
        return repr(float(value))

    with open(os.path.join(folder, name), "w", encoding="utf-8") as fh:
        fh.write(" ".join(f"{key}={text(value)}" for key, value in words.items()) + "\n")


def write_waves(folder, name, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, np.broadcast_to(vector, t.shape)]
    np.savetxt(os.path.join(folder, name), np.column_stack(columns), fmt="%.15e")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line or line.startswith("#"):
            continue
        name, sep, number = line.partition(" = ")
        if not sep or name in figures:
            raise AssertionError(f"bad figure line {line!r}")
        figures[name] = float(number)
    return figures


class BenchCase(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def run_bench(self, bench):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            getattr(benchpost, bench)(self.folder)
        self.printed = out.getvalue()
        return parse_figures(self.printed)

    def run_main(self, bench):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return benchpost.main([bench, self.folder])

    def assertFigure(self, figures, name, want, delta):
        self.assertIn(name, figures)
        self.assertAlmostEqual(figures[name], want, delta=delta, msg=name)


# --------------------------------------------------------------------------
# run folder access


class ReadParams(BenchCase):
    def write(self, text):
        with open(os.path.join(self.folder, "bench.txt"), "w", encoding="utf-8") as fh:
            fh.write(text)

    def test_good_file(self):
        self.write("ten=1e-09 vdd=1.2\nwindow=50e-9,60e-9 states=32\n")
        params = benchpost.read_params(self.folder)
        self.assertEqual(params, {"ten": 1e-9, "vdd": 1.2, "window": [50e-9, 60e-9], "states": 32.0})

    def test_other_name(self):
        with open(os.path.join(self.folder, "op_3.txt"), "w", encoding="utf-8") as fh:
            fh.write("vddc=1.15 code=3.002\n")
        self.assertEqual(benchpost.read_params(self.folder, "op_3.txt"), {"vddc": 1.15, "code": 3.002})

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            benchpost.read_params(self.folder)

    def test_empty_file(self):
        self.write(" \n\n")
        with self.assertRaises(ValueError):
            benchpost.read_params(self.folder)

    def test_garbled_words(self):
        for word in ("vdd1.2", "vdd=", "=1.2", "vdd=1.2V", "ends=30e-9,,42e-9", "vdd=nan", "vdd=1.2=3"):
            with self.subTest(word=word), self.assertRaises(ValueError):
                self.write(f"ten=1e-09 {word}\n")
                benchpost.read_params(self.folder)


class Waves(BenchCase):
    def write(self, t):
        write_waves(self.folder, "run.txt", t, 2.0 * t, -t)

    def test_stop_time_repeated(self):
        t = np.array([0.0, 1e-12, 2e-12, 3e-12, 3e-12, 3e-12, 3e-12])
        self.write(t)
        times, (double, negative) = benchpost.waves(self.folder, "run.txt", 2)
        np.testing.assert_array_equal(times, t[:4])
        np.testing.assert_array_equal(double, 2.0 * t[:4])
        np.testing.assert_array_equal(negative, -t[:4])

    def test_time_repeated_inside(self):
        self.write(np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12]))
        with self.assertRaises(ValueError):
            benchpost.waves(self.folder, "run.txt", 2)

    def test_time_falling_at_the_end(self):
        self.write(np.array([0.0, 1e-12, 2e-12, 3e-12, 2.5e-12]))
        with self.assertRaises(ValueError):
            benchpost.waves(self.folder, "run.txt", 2)


class MeanOver(unittest.TestCase):
    def test_linear_on_unequal_steps(self):
        # 2 + 3e9 t averages to 2 + 3e9 (start + end) / 2 over any window
        t = np.array([0.0, 0.1, 0.15, 0.6, 0.65, 1.7, 2.0, 3.3, 4.0]) * NS
        y = 2.0 + 3e9 * t
        for start, end in ((0.12, 3.1), (0.0, 4.0), (0.62, 0.64), (1.7, 3.3)):
            with self.subTest(start=start, end=end):
                want = 2.0 + 3e9 * 0.5 * (start + end) * NS
                self.assertAlmostEqual(benchpost.mean_over(t, y, start * NS, end * NS), want, delta=1e-12)

    def test_step_weighted_by_time(self):
        # 1 for 0.9 ns and 5 for 0.1 ns, where a plain sample mean would give 3
        t = np.array([0.0, 0.9, 0.9001, 1.0]) * NS
        y = np.array([1.0, 1.0, 5.0, 5.0])
        self.assertAlmostEqual(benchpost.mean_over(t, y, 0.0, 1.0 * NS), 1.3998, delta=1e-9)

    def test_window_outside_record(self):
        t = np.linspace(1.0, 4.0, 7) * NS
        y = np.ones_like(t)
        for start, end in ((0.5, 2.0), (2.0, 4.5), (3.0, 2.0), (2.0, 2.0)):
            with self.subTest(start=start, end=end), self.assertRaises(ValueError):
                benchpost.mean_over(t, y, start * NS, end * NS)


class CrossingTime(unittest.TestCase):
    # triangle 0 -> 1 -> 0 -> 1 -> 0 over 4 ns
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])

    def test_rising_and_falling(self):
        cases = ((0.0, False, 0.25), (0.0, True, 1.75), (0.5, False, 2.25),
                 (0.5, True, 1.75), (2.0, True, 3.75), (2.5, False, None))
        for after, falling, want in cases:
            with self.subTest(after=after, falling=falling):
                got = benchpost.crossing_time(self.t, self.v, 0.25, after * NS, falling=falling)
                if want is None:
                    self.assertIsNone(got)
                else:
                    self.assertAlmostEqual(got, want * NS, delta=1e-21)

    def test_level(self):
        self.assertAlmostEqual(benchpost.crossing_time(self.t, self.v, 0.8, 0.0), 0.8 * NS, delta=1e-21)
        self.assertAlmostEqual(benchpost.crossing_time(self.t, self.v, 0.8, 0.0, falling=True), 1.2 * NS,
                               delta=1e-21)


# --------------------------------------------------------------------------
# benches


class Tuning(BenchCase):
    ENDS = [30e-9, 42e-9, 54e-9, 66e-9]

    def write_run(self, freqs):
        write_params(self.folder, code=4, ends=self.ENDS, vtune=[0.2, 1.0, 1.0, 0.2])
        t = grid((66e-9, DT))
        write_waves(self.folder, "tuning.txt", t, tone(t, self.ENDS, freqs, 0.6))
        vectors = test_stress.quiet(0.3)
        vectors["xdut.xcore.ba2"] = np.full_like(t[:1], 1.25)
        tq = np.linspace(0.0, 66e-9, 67)
        test_stress.write_named(self.folder, tq, {k: np.broadcast_to(v[:1], tq.shape) for k, v in vectors.items()})

    def test_both_vtune_orders(self):
        # code k spans 9.00 to 9.30 GHz and code k+1 8.75 to 9.15 GHz, so the
        # centres are 200 MHz apart and the bands overlap by 150 MHz
        for freqs in ([9.30, 9.00, 8.75, 9.15], [9.00, 9.30, 9.15, 8.75],
                      [9.30, 9.00, 9.15, 8.75], [9.00, 9.30, 8.75, 9.15]):
            with self.subTest(freqs=freqs):
                self.write_run(np.array(freqs) * GHZ)
                figures = self.run_bench("tuning")
                self.assertFigure(figures, "f_high_ghz", 9.30, 1e-4)
                self.assertFigure(figures, "f_low_ghz", 8.75, 1e-4)
                self.assertFigure(figures, "overlap_pct", 75.0, 0.01)
                self.assertFigure(figures, "fine_range_mhz", 300.0, 0.1)
                self.assertFigure(figures, "fine_range_steps", 1.5, 1e-4)
                self.assertFigure(figures, "step_mhz", 200.0, 0.1)
                for label, f in zip(("f_k_lo_vt", "f_k_hi_vt", "f_k1_hi_vt", "f_k1_lo_vt"), freqs):
                    self.assertFigure(figures, label + "_ghz", f, 1e-4)
                self.assertFigure(figures, "stress_v", 0.95, 1e-9)
                self.assertFigure(figures, "stress_bank_v", 0.95, 1e-9)

    def test_gap_is_negative(self):
        # 9.20 to 9.40 and 8.90 to 9.10 GHz: 100 MHz gap over a 300 MHz step
        self.write_run(np.array([9.40, 9.20, 8.90, 9.10]) * GHZ)
        figures = self.run_bench("tuning")
        self.assertFigure(figures, "overlap_pct", -100.0 / 3.0, 0.01)
        self.assertFigure(figures, "fine_range_steps", 2.0 / 3.0, 1e-4)

    def test_codes_out_of_order(self):
        self.write_run(np.array([8.75, 9.15, 9.30, 9.00]) * GHZ)
        self.assertEqual(self.run_main("tuning"), 1)

    def test_missing_waveform(self):
        write_params(self.folder, code=4, ends=self.ENDS, vtune=[0.2, 1.0, 1.0, 0.2])
        self.assertEqual(self.run_main("tuning"), 1)

    def test_three_ends(self):
        self.write_run(np.array([9.30, 9.00, 8.75, 9.15]) * GHZ)
        write_params(self.folder, code=4, ends=self.ENDS[:3], vtune=[0.2, 1.0, 1.0])
        self.assertEqual(self.run_main("tuning"), 1)


class Top(BenchCase):
    def write_run(self, ready_rises=True, warm=False):
        if warm:
            write_params(self.folder, vdd=VDD, window=[50e-9, 60e-9])
        else:
            write_params(self.folder, ten=TEN, vdd=VDD, window=[50e-9, 60e-9])
        t = grid((49e-9, 10e-12), (60e-9, DT))
        vd = 0.8 * np.sin(2 * np.pi * 9 * GHZ * t + 0.3)
        vout = 0.25 * np.sin(2 * np.pi * 9 * GHZ * t + 1.1)

        # READY has a power-up glitch before EN and rises through VDD/2 at 5.1 ns
        glitch = [(0.2e-9, 0.0), (0.25e-9, VDD), (0.45e-9, VDD), (0.5e-9, 0.0)]
        edge = [(5.0e-9, 0.0), (5.2e-9, VDD)] if ready_rises else []
        ready = ramp(t, *glitch, *edge)

        # ngspice counts the current that vsupply delivers as negative
        isupply = ramp(t, (47e-9, -8e-3), (48e-9, -5e-3))
        ipin = np.full_like(t, 50e-6)
        vddc = np.full_like(t, 1.15)
        write_waves(self.folder, "top.txt", t, vd, vout, ready, isupply, ipin, vddc)

    def test_figures(self):
        self.write_run()
        figures = self.run_bench("top")
        self.assertFigure(figures, "f_ghz", 9.0, 1e-4)
        self.assertFigure(figures, "p_mw", 1.2 * (5.0 + 0.05), 1e-4)
        self.assertFigure(figures, "idd_ma", 5.0, 1e-4)
        self.assertFigure(figures, "swing_mvppd", 500.0, 0.5)
        self.assertFigure(figures, "vddc_v", 1.15, 1e-5)
        self.assertFigure(figures, "ready_ns", 4.1, 1e-4)

    def test_ready_never_rises(self):
        self.write_run(ready_rises=False)
        figures = self.run_bench("top")
        self.assertNotIn("ready_ns", figures)
        self.assertFigure(figures, "p_mw", 6.06, 1e-4)

    def test_warm_run(self):
        self.write_run(warm=True)
        figures = self.run_bench("top")
        self.assertNotIn("ready_ns", figures)
        self.assertFigure(figures, "f_ghz", 9.0, 1e-4)
        self.assertFigure(figures, "p_mw", 6.06, 1e-4)


class Startup(BenchCase):
    SEED   = 1e-4     # V
    FINAL  = 0.6      # V
    TAU    = 0.8e-9   # s
    T_RAIL = 2.5e-9   # s
    F      = 9 * GHZ

    def envelope(self, t):
        """Self-limiting growth, SEED at T_RAIL and FINAL at the end."""
        growth = (self.FINAL / self.SEED) ** 2 - 1.0
        x = np.maximum(t - self.T_RAIL, 0.0)
        return self.FINAL / np.sqrt(1.0 + growth * np.exp(-2.0 * x / self.TAU))

    def t90(self):
        # FINAL / sqrt(1 + G exp(-2 x / TAU)) = 0.9 FINAL at x = TAU/2 ln(G 0.81/0.19)
        growth = (self.FINAL / self.SEED) ** 2 - 1.0
        return self.T_RAIL + 0.5 * self.TAU * math.log(growth * 0.81 / 0.19)

    def write_run(self):
        write_params(self.folder, ten=TEN, vdd=VDD)
        t = grid((2.4e-9, 10e-12), (50e-9, DT))
        vd = np.where(t >= self.T_RAIL, self.envelope(t) * np.sin(2 * np.pi * self.F * (t - self.T_RAIL)), 0.0)
        hg = ramp(t, (1.1e-9, 0.0), (1.3e-9, VDD), (11.9e-9, VDD), (12.1e-9, 0.0))
        vddc = ramp(t, (1.2e-9, 0.0), (3.2e-9, VDD))
        rail_ok = ramp(t, (2.4e-9, 0.0), (2.6e-9, VDD))
        write_waves(self.folder, "startup.txt", t, vd, hg, vddc, rail_ok)

    def test_figures(self):
        self.write_run()
        figures = self.run_bench("startup")
        self.assertFigure(figures, "t90_ns", (self.t90() - TEN) / NS, 0.01)
        self.assertFigure(figures, "rail_ok_ns", 1.5, 1e-4)
        self.assertFigure(figures, "hg_half_ns", 11.0, 1e-4)
        self.assertFigure(figures, "vddc_90_ns", 2.0, 1e-4)
        # VDDC is 0.65 of its final level when RAIL_OK crosses half VDD at 2.5 ns
        self.assertFigure(figures, "rail_ok_vddc_mv", 0.35 * VDD * 1e3, 1e-3)

        # the largest sample in the 250 ps after RAIL_OK lies in its last cycle
        self.assertIn("seed_mv", figures)
        low = float(self.envelope(self.T_RAIL + 250e-12 - 1.0 / self.F)) / 1e-3
        high = float(self.envelope(self.T_RAIL + 250e-12)) / 1e-3
        self.assertGreaterEqual(figures["seed_mv"], low)
        self.assertLessEqual(figures["seed_mv"], high * 1.0001)

    def test_start_before_rail_ok(self):
        # the core starts by itself 1 ns before RAIL_OK: t90 still counts from EN
        write_params(self.folder, ten=TEN, vdd=VDD)
        t = grid((2.4e-9, 10e-12), (50e-9, DT))
        early = 1e-9
        vd = np.where(t >= self.T_RAIL - early,
                      self.envelope(t + early) * np.sin(2 * np.pi * self.F * (t - self.T_RAIL + early)), 0.0)
        hg = ramp(t, (1.1e-9, 0.0), (1.3e-9, VDD), (11.9e-9, VDD), (12.1e-9, 0.0))
        vddc = ramp(t, (1.2e-9, 0.0), (3.2e-9, VDD))
        rail_ok = ramp(t, (2.4e-9, 0.0), (2.6e-9, VDD))
        write_waves(self.folder, "startup.txt", t, vd, hg, vddc, rail_ok)
        figures = self.run_bench("startup")
        self.assertFigure(figures, "t90_ns", (self.t90() - early - TEN) / NS, 0.01)

    def test_rail_ok_vddc_above_final(self):
        # VDDC overshoots to 1.1 VDD at RAIL_OK and settles to VDD
        write_params(self.folder, ten=TEN, vdd=VDD)
        t = grid((2.4e-9, 10e-12), (50e-9, DT))
        vd = np.where(t >= self.T_RAIL, self.envelope(t) * np.sin(2 * np.pi * self.F * (t - self.T_RAIL)), 0.0)
        vddc = ramp(t, (1.2e-9, 0.0), (2.0e-9, 1.1 * VDD), (2.6e-9, 1.1 * VDD), (4.0e-9, VDD))
        rail_ok = ramp(t, (2.4e-9, 0.0), (2.6e-9, VDD))
        write_waves(self.folder, "startup.txt", t, vd, np.zeros_like(t), vddc, rail_ok)
        figures = self.run_bench("startup")
        self.assertFigure(figures, "rail_ok_vddc_mv", 0.1 * VDD * 1e3, 1e-3)

    def test_rail_ok_never_rises(self):
        write_params(self.folder, ten=TEN, vdd=VDD)
        t = grid((20e-9, DT))
        vd = 0.6 * np.sin(2 * np.pi * self.F * t)
        write_waves(self.folder, "startup.txt", t, vd, np.zeros_like(t), np.full_like(t, VDD), np.zeros_like(t))
        self.assertEqual(self.run_main("startup"), 1)


class Wakeup(BenchCase):
    F_FINAL = 9 * GHZ
    STOP    = 101e-9

    def write_run(self, ready_rises=True, ready=None):
        write_params(self.folder, ten=TEN, vdd=VDD, guard=0)
        t = grid((29.5e-9, 10e-12), (34e-9, DT), (97e-9, 10e-12), (self.STOP, DT))

        # 800 ppm high before READY, 250 ppm high for 10 ns after it, then settled
        ends = [30e-9, 40e-9, self.STOP]
        freqs = self.F_FINAL * np.array([1 + 800e-6, 1 + 250e-6, 1.0])
        vd = tone(t, ends, freqs, 0.6)

        if ready is None:
            ready = ramp(t, (29.9e-9, 0.0), (30.1e-9, VDD)) if ready_rises else np.zeros_like(t)
        else:
            ready = ready(t)
        hg = ramp(t, (1.1e-9, 0.0), (1.3e-9, VDD), (20e-9, VDD), (21e-9, 0.0))
        rail_ok = ramp(t, (2.9e-9, 0.0), (3.1e-9, VDD))
        detref = ramp(t, (0.0, 30e-3), (5e-9, -70e-3))
        # VDDC 22 mV low at READY, 1.1 V from 36 ns
        vddc = ramp(t, (0.0, 1.078), (35e-9, 1.078), (36e-9, 1.1))
        write_waves(self.folder, "wakeup.txt", t, vd, ready, hg, rail_ok, detref, vddc)

    def check_common(self, figures):
        self.assertFigure(figures, "rail_ok_ns", 2.0, 1e-4)
        self.assertFigure(figures, "det_ref_mv", -30.0, 1e-3)
        self.assertFigure(figures, "hg_start_ns", 19.05, 1e-4)

    def test_ready_rises(self):
        self.write_run()
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "low_ns", 29.0, 1e-4)
        self.assertFigure(figures, "ready_ns", 29.0, 1e-4)
        self.assertFigure(figures, "settle_ppm", 250.0, 1.0)
        self.assertFigure(figures, "f_final_ghz", 9.0, 1e-4)
        self.assertFigure(figures, "vddc_dev_mv", -22.0, 1e-3)
        self.assertFigure(figures, "supply_dev_mv", 22.0, 1e-3)
        self.check_common(figures)

    def test_vddc_high_at_ready(self):
        # a deviation above the final level counts by its size
        write_params(self.folder, ten=TEN, vdd=VDD, guard=0)
        t = grid((29.5e-9, 10e-12), (34e-9, DT), (97e-9, 10e-12), (self.STOP, DT))
        vd = tone(t, [self.STOP], [self.F_FINAL], 0.6)
        ready = ramp(t, (29.9e-9, 0.0), (30.1e-9, VDD))
        zero = np.zeros_like(t)
        vddc = ramp(t, (0.0, 1.130), (35e-9, 1.130), (36e-9, 1.1))
        write_waves(self.folder, "wakeup.txt", t, vd, ready, zero, zero, zero, vddc)
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "vddc_dev_mv", 30.0, 1e-3)
        self.assertFigure(figures, "supply_dev_mv", 30.0, 1e-3)

    def test_ready_never_rises(self):
        self.write_run(ready_rises=False)
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "low_ns", 100.0, 1e-4)
        for name in ("ready_ns", "settle_ppm", "f_final_ghz", "supply_dev_mv"):
            self.assertNotIn(name, figures)
        self.check_common(figures)

    # READY guard: the figure is how long READY stays low from EN's edge

    def test_ready_high_throughout(self):
        self.write_run(ready=lambda t: np.full_like(t, VDD))
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "low_ns", 0.0, 1e-9)
        self.assertNotIn("ready_ns", figures)

    def test_ready_high_then_falling(self):
        self.write_run(ready=lambda t: ramp(t, (9.9e-9, VDD), (10.1e-9, 0.0)))
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "low_ns", 0.0, 1e-9)
        self.assertNotIn("ready_ns", figures)

    def test_ready_rising_at_30_ns(self):
        self.write_run(ready=lambda t: ramp(t, (30.9e-9, 0.0), (31.1e-9, VDD)))
        figures = self.run_bench("wakeup")
        self.assertFigure(figures, "low_ns", 30.0, 1e-4)
        self.assertFigure(figures, "ready_ns", 30.0, 1e-4)

    def test_ready_column_missing(self):
        write_params(self.folder, ten=TEN, vdd=VDD, guard=0)
        t = grid((self.STOP, 10e-12))
        vd = 0.6 * np.sin(2 * np.pi * self.F_FINAL * t)
        zero = np.zeros_like(t)
        write_waves(self.folder, "wakeup.txt", t, vd, zero, zero, zero, zero)
        self.assertEqual(self.run_main("wakeup"), 1)


class Buffer(BenchCase):
    ENDS = [30e-9, 42e-9]

    def write_run(self, amps):
        write_params(self.folder, ends=self.ENDS)
        t = grid((24.5e-9, 10e-12), (30e-9, DT), (36.5e-9, 10e-12), (42e-9, DT))
        freqs = np.array([9.3, 8.9]) * GHZ
        vout = tone(t, self.ENDS, freqs, amps, phase=1.0)
        vd = tone(t, self.ENDS, freqs, 0.7)
        write_waves(self.folder, "buffer.txt", t, vout, vd)

    def test_smaller_swing_in_both_orders(self):
        for amps in ((0.30, 0.22), (0.22, 0.30)):
            with self.subTest(amps=amps):
                self.write_run(amps)
                figures = self.run_bench("buffer")
                self.assertFigure(figures, "swing_mvppd", 440.0, 0.5)
                self.assertFigure(figures, "swing_0_mvppd", 2000 * amps[0], 0.5)
                self.assertFigure(figures, "swing_1_mvppd", 2000 * amps[1], 0.5)
                self.assertFigure(figures, "f_0_ghz", 9.3, 1e-4)
                self.assertFigure(figures, "f_1_ghz", 8.9, 1e-4)


class Powerdown(BenchCase):
    WINDOWS = [641e-9, 841e-9, 1041e-9]

    # unequal shares of the supply current, header first, as the deck writes them
    SHARES = (0.40, 0.25, 0.05, 0.10, 0.08, 0.07, 0.05)

    # D0 to D3 in the sleep windows, unequal
    LINES = (0.004, 0.001, 0.009, 0.002)

    def write_run(self, isupply, ipin, shares=SHARES, lines=LINES):
        write_params(self.folder, tend=41e-9, vdd=VDD, windows=self.WINDOWS)
        t = grid((1041e-9, 1e-9))
        vpin = np.full_like(t, 0.35)
        vddc = np.full_like(t, 0.02)
        write_waves(self.folder, "powerdown.txt", t, isupply(t), np.full_like(t, ipin), vpin, vddc)
        write_waves(self.folder, "branches.txt", t, *[-share * isupply(t) for share in shares])
        # each line at VDD through the burst, then at its parked level
        write_waves(self.folder, "codelines.txt", t, *[ramp(t, (41e-9, VDD), (42e-9, v)) for v in lines])

    def test_branch_shares(self):
        for shares in (self.SHARES, self.SHARES[::-1]):
            with self.subTest(shares=shares):
                self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6, shares)
                figures = self.run_bench("powerdown")
                for name, share in zip(benchpost.BRANCHES, shares):
                    self.assertFigure(figures, f"{name}_na", 2000 * share, 1e-4)

    def test_highest_code_line(self):
        for lines in (self.LINES, self.LINES[::-1]):
            with self.subTest(lines=lines):
                self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6, lines=lines)
                figures = self.run_bench("powerdown")
                self.assertFigure(figures, "code_line_mv", 9.0, 1e-6)

    def test_code_line_left_high(self):
        # bit 2 still follows CODE after the burst
        self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6, lines=(0.0, 0.0, VDD, 0.0))
        figures = self.run_bench("powerdown")
        self.assertFigure(figures, "code_line_mv", 1000 * VDD, 1e-6)

    def test_code_lines_missing(self):
        self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6)
        os.remove(os.path.join(self.folder, "codelines.txt"))
        self.assertEqual(self.run_main("powerdown"), 1)

    def test_code_lines_short(self):
        # three lines where the deck writes four
        self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6, lines=(0.004, 0.001, 0.009))
        self.assertEqual(self.run_main("powerdown"), 1)

    def test_branches_missing_one(self):
        # the straps add to 95% of the pin current: a branch is not counted
        self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6,
                       (0.35, 0.25, 0.05, 0.10, 0.08, 0.07, 0.05))
        self.assertEqual(self.run_main("powerdown"), 1)

    def test_branches_file_missing(self):
        self.write_run(lambda t: self.after_burst(t, -2e-6), 0.4e-6)
        os.remove(os.path.join(self.folder, "branches.txt"))
        self.assertEqual(self.run_main("powerdown"), 1)

    @staticmethod
    def after_burst(t, sleep):
        return ramp(t, (41e-9, -5e-3), (200e-9, sleep))

    def test_constant_currents(self):
        for ipin in (-0.4e-6, 0.4e-6):
            with self.subTest(ipin=ipin):
                self.write_run(lambda t: self.after_burst(t, -2e-6), ipin)
                figures = self.run_bench("powerdown")
                self.assertFigure(figures, "idd_ua", 2.4, 1e-5)
                self.assertFigure(figures, "ivdd_ua", 2.0, 1e-5)
                self.assertFigure(figures, "iref_pin_na", 400.0, 1e-3)
                self.assertFigure(figures, "iref_pin_mv", 350.0, 1e-3)
                self.assertFigure(figures, "vddc_mv", 20.0, 1e-4)

    def test_slow_drift_inside_limit(self):
        # 2.06 uA at 641 ns to 2.00 uA at 1041 ns: 2.045 uA then 2.015 uA
        self.write_run(lambda t: ramp(t, (641e-9, -2.06e-6), (1041e-9, -2.00e-6)), -0.4e-6)
        figures = self.run_bench("powerdown")
        self.assertFigure(figures, "ivdd_ua", 2.015, 1e-5)
        self.assertFigure(figures, "idd_ua", 2.415, 1e-5)

    def test_drift_beyond_limit(self):
        # 3 uA at 641 ns to 2 uA at 1041 ns: 2.75 uA then 2.25 uA
        self.write_run(lambda t: ramp(t, (641e-9, -3e-6), (1041e-9, -2e-6)), -0.4e-6)
        with self.assertRaises(ValueError):
            self.run_bench("powerdown")
        self.assertEqual(self.run_main("powerdown"), 1)

    def test_supply_sinking_current(self):
        self.write_run(lambda t: self.after_burst(t, 2e-6), -0.4e-6)
        self.assertEqual(self.run_main("powerdown"), 1)


class Rewake(BenchCase):
    F_FINAL = 9 * GHZ
    EDGE    = 11e-9
    STOP    = 111e-9

    def write_run(self, ready=None, stop=STOP, f_before=1 + 800e-6, f_after=1 + 250e-6):
        write_params(self.folder, mode=1, ten=self.EDGE, tglitch=5e-9, vdd=VDD)
        t = grid((39.5e-9, 10e-12), (44e-9, DT), (stop - 4e-9, 10e-12), (stop, DT))

        # off before READY, then 10 ns off by f_after, then settled
        ends = [40e-9, 50e-9, stop]
        freqs = self.F_FINAL * np.array([f_before, f_after, 1.0])
        vd = tone(t, ends, freqs, 0.6)

        if ready is None:
            ready = ramp(t, (39.9e-9, 0.0), (40.1e-9, VDD))
        else:
            ready = ready(t)
        # the glitch's own HG and RAIL_OK pulses come before the edge
        hg = ramp(t, (0.0, VDD), (2e-9, VDD), (3e-9, 0.6), (6e-9, 0.6), (7e-9, VDD),
                  (15e-9, VDD), (17e-9, 0.0))
        rail_ok = ramp(t, (4.9e-9, 0.0), (5.1e-9, VDD), (6.9e-9, VDD), (7.1e-9, 0.0),
                       (23.9e-9, 0.0), (24.1e-9, VDD))
        detref = ramp(t, (0.0, 30e-3), (30e-9, -70e-3))
        # VDDC 15 mV high at READY, 1.1 V from 46 ns
        vddc = ramp(t, (0.0, 1.115), (45e-9, 1.115), (46e-9, 1.1))
        write_waves(self.folder, "modes.txt", t, vd, ready, hg, rail_ok, detref, vddc)

    def test_figures(self):
        self.write_run()
        figures = self.run_bench("modes")
        self.assertFigure(figures, "glitch_ready_v", 0.0, 1e-9)
        self.assertFigure(figures, "rewake_ns", 29.0, 1e-4)
        self.assertFigure(figures, "rewake_settle_ppm", 250.0, 1.0)
        self.assertFigure(figures, "rewake_f_final_ghz", 9.0, 1e-4)
        self.assertFigure(figures, "rewake_supply_dev_mv", 15.0, 1e-3)
        self.assertFigure(figures, "rewake_rail_ok_ns", 13.0, 1e-4)
        self.assertFigure(figures, "rewake_det_ref_mv", -50.0, 1e-3)
        self.assertFigure(figures, "rewake_hg_start_ns", 4.1, 1e-4)

    def test_settling_low_or_high(self):
        for f_after in (1 - 400e-6, 1 + 400e-6):
            with self.subTest(f_after=f_after):
                self.write_run(f_after=f_after)
                figures = self.run_bench("modes")
                self.assertFigure(figures, "rewake_settle_ppm", 400.0, 1.0)

    def test_ready_pulse_on_the_glitch(self):
        # READY high from 3 to 6 ns is reported, and the time is taken from
        # the second edge, not from the first
        self.write_run(ready=lambda t: ramp(t, (2.9e-9, 0.0), (3.1e-9, VDD), (5.9e-9, VDD),
                                            (6.1e-9, 0.0), (39.9e-9, 0.0), (40.1e-9, VDD)))
        figures = self.run_bench("modes")
        self.assertFigure(figures, "glitch_ready_v", VDD, 1e-9)
        self.assertFigure(figures, "rewake_ns", 29.0, 1e-4)

    def test_ready_high_at_the_edge(self):
        self.write_run(ready=lambda t: ramp(t, (2.9e-9, 0.0), (3.1e-9, VDD)))
        self.assertEqual(self.run_main("modes"), 1)

    def test_ready_never_rises(self):
        self.write_run(ready=np.zeros_like)
        with self.assertRaises(ValueError):
            self.run_bench("modes")
        self.assertEqual(self.run_main("modes"), 1)

    def test_run_short_of_100_ns(self):
        self.write_run(stop=101e-9)
        self.assertEqual(self.run_main("modes"), 1)

    def test_no_glitch(self):
        self.write_run()
        write_params(self.folder, mode=1, ten=self.EDGE, tglitch=0, vdd=VDD)
        self.assertEqual(self.run_main("modes"), 1)


class Abort(BenchCase):
    WINDOWS = [101e-9, 201e-9, 301e-9]
    SHARES  = Powerdown.SHARES

    def write_run(self, isupply, ipin=0.3e-6, ready=None, shares=SHARES, tend=16e-9):
        write_params(self.folder, mode=2, ten=TEN, tend=tend, vdd=VDD, windows=self.WINDOWS)
        t = grid((40e-9, 10e-12), (301e-9, 200e-12))
        ready = np.zeros_like(t) if ready is None else ready(t)
        vddc = ramp(t, (16e-9, 1.2), (60e-9, 0.4e-3))
        write_waves(self.folder, "modes.txt", t, isupply(t), np.full_like(t, ipin), ready, vddc)
        write_waves(self.folder, "branches.txt", t, *[-share * isupply(t) for share in shares])

    @staticmethod
    def after_abort(t, sleep):
        return ramp(t, (16e-9, -7e-3), (60e-9, sleep))

    def test_figures(self):
        for ipin in (-0.3e-6, 0.3e-6):
            with self.subTest(ipin=ipin):
                self.write_run(lambda t: self.after_abort(t, -1.5e-6), ipin)
                figures = self.run_bench("modes")
                self.assertFigure(figures, "abort_idd_ua", 1.8, 1e-5)
                self.assertFigure(figures, "abort_ivdd_ua", 1.5, 1e-5)
                self.assertFigure(figures, "abort_vddc_mv", 0.4, 1e-6)
                self.assertFigure(figures, "abort_ready_v", 0.0, 1e-9)
                for name, share in zip(benchpost.BRANCHES, self.SHARES):
                    self.assertFigure(figures, f"abort_{name}_na", 1500 * share, 1e-4)

    def test_ready_pulse(self):
        # a 0.5 V pulse at 20 ns, after EN fell, is the figure
        self.write_run(lambda t: self.after_abort(t, -1.5e-6),
                       ready=lambda t: ramp(t, (19.9e-9, 0.0), (20e-9, 0.5), (20.1e-9, 0.0)))
        figures = self.run_bench("modes")
        self.assertFigure(figures, "abort_ready_v", 0.5, 1e-9)

    def test_current_still_falling(self):
        # 3 uA at 101 ns to 2 uA at 301 ns: the last window's 2.25 uA is read
        self.write_run(lambda t: ramp(t, (101e-9, -3e-6), (301e-9, -2e-6)), 0.3e-6)
        figures = self.run_bench("modes")
        self.assertFigure(figures, "abort_ivdd_ua", 2.25, 1e-5)
        self.assertFigure(figures, "abort_idd_ua", 2.55, 1e-5)

    def test_current_rising(self):
        # 2 uA at 101 ns to 3 uA at 301 ns
        self.write_run(lambda t: ramp(t, (101e-9, -2e-6), (301e-9, -3e-6)))
        self.assertEqual(self.run_main("modes"), 1)

    def test_supply_sinking_current(self):
        self.write_run(lambda t: self.after_abort(t, 1.5e-6))
        self.assertEqual(self.run_main("modes"), 1)

    def test_en_falling_inside_the_windows(self):
        self.write_run(lambda t: self.after_abort(t, -1.5e-6), tend=150e-9)
        self.assertEqual(self.run_main("modes"), 1)

    def test_branches_file_missing(self):
        self.write_run(lambda t: self.after_abort(t, -1.5e-6))
        os.remove(os.path.join(self.folder, "branches.txt"))
        self.assertEqual(self.run_main("modes"), 1)

    def test_garbled_waveform(self):
        self.write_run(lambda t: self.after_abort(t, -1.5e-6))
        shutil.copy(os.path.join(CASES, "modes_abort_garbled.txt"), os.path.join(self.folder, "modes.txt"))
        self.assertEqual(self.run_main("modes"), 1)

    def test_unknown_mode(self):
        self.write_run(lambda t: self.after_abort(t, -1.5e-6))
        for words in ({"mode": 3}, {}):
            with self.subTest(words=words):
                write_params(self.folder, ten=TEN, tend=16e-9, vdd=VDD, windows=self.WINDOWS, **words)
                self.assertEqual(self.run_main("modes"), 1)


if __name__ == "__main__":
    unittest.main()
