# ==========================================================================
# test_alignment.py   known-answer tests of the harmonic alignment
# ==========================================================================

import contextlib
import io
import os
import shutil
import tempfile
import unittest

import numpy as np

from ortank import benchpost, measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
GHZ = 1e9


# --------------------------------------------------------------------------
# bounded alignment


class BoundedAlignment(unittest.TestCase):
    def test_known_answer(self):
        # peaks at 20.6 and 19.8 GHz against 20 GHz: midpoint 20.2 GHz
        result = measure.bounded_alignment(20.6 * GHZ, 19.8 * GHZ, 20 * GHZ)
        self.assertAlmostEqual(result.measured, 1.0, places=9)
        self.assertAlmostEqual(result.bound, 2.0, places=9)
        self.assertAlmostEqual(result.total, 3.0, places=9)
        self.assertEqual((result.tank, result.loaded), (20.6 * GHZ, 19.8 * GHZ))

    def test_either_side_of_the_target(self):
        # the midpoint 1% low and 1% high give the same figures
        for tank, loaded in ((19.4, 20.2), (20.2, 19.4), (20.6, 19.8), (19.8, 20.6)):
            with self.subTest(tank=tank, loaded=loaded):
                result = measure.bounded_alignment(tank * GHZ, loaded * GHZ, 20 * GHZ)
                self.assertAlmostEqual(result.measured, 1.0, places=9)
                self.assertAlmostEqual(result.bound, 2.0, places=9)

    def test_total_is_the_farther_peak(self):
        for tank, loaded in ((31.0, 29.5), (29.5, 31.0), (28.0, 29.0), (30.5, 30.5)):
            with self.subTest(tank=tank, loaded=loaded):
                result = measure.bounded_alignment(tank * GHZ, loaded * GHZ, 30 * GHZ)
                farther = 100 * max(abs(tank - 30), abs(loaded - 30)) / 30
                self.assertAlmostEqual(result.total, farther, places=9)

    def test_bad_input(self):
        for tank, loaded, target in ((None, 1e9, 1e9), (1e9, float("nan"), 1e9), (1e9, 1e9, "x"),
                                     (-1e9, 1e9, 1e9), (1e9, 1e9, 0.0), (1e9, float("inf"), 1e9)):
            with self.subTest(tank=tank, loaded=loaded, target=target):
                with self.assertRaises(ValueError):
                    measure.bounded_alignment(tank, loaded, target)


class WorstAlignment(unittest.TestCase):
    SMALL = measure.bounded_alignment(20.2e9, 19.9e9, 20e9)   # total 1.0
    LARGE = measure.bounded_alignment(21.0e9, 20.4e9, 20e9)   # total 5.0

    def test_both_orders(self):
        self.assertEqual(measure.worst_alignment([self.SMALL, self.LARGE]), (self.LARGE, 1))
        self.assertEqual(measure.worst_alignment([self.LARGE, self.SMALL]), (self.LARGE, 0))

    def test_total_not_measured_part(self):
        # a larger measured error with a smaller bound is not the worst
        centred = measure.bounded_alignment(21.0e9, 19.0e9, 20e9)   # 0 + 5
        offset = measure.bounded_alignment(20.9e9, 20.8e9, 20e9)    # 4.25 + 0.25
        self.assertEqual(measure.worst_alignment([offset, centred])[1], 1)
        self.assertEqual(measure.worst_alignment([centred, offset])[1], 0)

    def test_bad_input(self):
        for items in (None, [], [self.SMALL, (1.0, 2.0, 3.0, 4.0, 5.0)], [3.0]):
            with self.subTest(items=items):
                with self.assertRaises(ValueError):
                    measure.worst_alignment(items)


# --------------------------------------------------------------------------
# code read back from the bank lines


class ReadBack(unittest.TestCase):
    def test_known_answer(self):
        op = {"vss": 0.0085, "vddl": 1.2505, "vddc": 1.2296,
              "d0": 0.0085, "d1": 1.2505, "d2": 0.0085, "d3": 1.2505}
        vddc, code = benchpost.read_back(op)
        self.assertAlmostEqual(vddc, 1.2211, places=6)
        self.assertAlmostEqual(code, 10.0, places=9)

    def test_share_of_the_rail(self):
        op = {"vss": 0.01, "vddl": 1.01, "vddc": 1.0, "d0": 0.51, "d1": 0.01, "d2": 0.01, "d3": 0.11}
        self.assertAlmostEqual(benchpost.read_back(op)[1], 0.5 + 0.8, places=9)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            benchpost.read_back({"vss": 1.2, "vddl": 1.2, "vddc": 1.0, "d0": 0, "d1": 0, "d2": 0, "d3": 0})
        with self.assertRaises(KeyError):
            benchpost.read_back({"vss": 0.0, "vddl": 1.2, "vddc": 1.0, "d0": 0, "d1": 0, "d2": 0})


# --------------------------------------------------------------------------
# harmonics bench post-processor on a synthetic run folder


def lorentz(f, centre, width, peak):
    """|z| = peak at centre and peak/sqrt(2) at centre +- width."""
    return peak / (1.0 + 1j * (f - centre) / width)


def write_words(path, **words):
    def text(value):
        if isinstance(value, (list, tuple)):
            return ",".join(repr(float(v)) for v in value)
        return repr(float(value))

    with open(path, "w", encoding="utf-8") as fh:
        fh.write(" ".join(f"{key}={text(value)}" for key, value in words.items()) + "\n")


def write_pair(path, f, z1, z2):
    with open(path, "w", encoding="utf-8") as fh:
        for row in zip(f, z1.real, z1.imag, f, z2.real, z2.imag):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


class HarmonicsBench(unittest.TestCase):
    F0 = np.array([9.60, 8.80]) * GHZ
    ENDS = [6e-9, 9.8e-9]
    FREQ = np.linspace(12e9, 50e9, 381)

    # peak offsets in percent, (tank, loaded), for each state and side
    DM = {(0, "p"): (1.0, -3.0), (0, "n"): (2.0, -1.0), (1, "p"): (-0.5, -2.5), (1, "n"): (1.5, 0.5)}
    CM = {(0, "p"): (3.0, -1.0), (0, "n"): (1.0, -4.0), (1, "p"): (4.0, 1.0), (1, "n"): (0.5, -2.5)}

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="alignment_")
        self.addCleanup(shutil.rmtree, self.folder)

    def write_op(self, state, vddc=1.15, lines=None, vss=0.0085, vddl=1.1915):
        """Operating point with the macro's rails lifted off the bench's as
        by 8.5 mA through the bench's 1 ohm supply and ground wires."""
        if lines is None:
            lines = [vss + (vddl - vss) * (state >> bit & 1) for bit in range(4)]
        write_words(os.path.join(self.folder, f"op_{state}.txt"), vss=vss, vddl=vddl, vddc=vddc,
                    **{f"d{bit}": level for bit, level in enumerate(lines)})

    def write_run(self, states=(0, 1), off_vddc=0.002, skip=None):
        write_words(os.path.join(self.folder, "bench.txt"), vdd=1.2, cpair_p=44e-15, cpair_n=36e-15,
                    states=2, ends=self.ENDS)
        t = np.arange(0, 9.8e-9 + 1e-13, 1e-12)
        cycles0 = self.F0[0] * self.ENDS[0]
        phase = np.where(t <= self.ENDS[0], self.F0[0] * t, cycles0 + self.F0[1] * (t - self.ENDS[0]))
        wave = 0.6 * np.sin(2 * np.pi * phase + 0.3)
        with open(os.path.join(self.folder, "harmonics.txt"), "w", encoding="utf-8") as fh:
            for ti, vi in zip(t, wave):
                fh.write(f"{ti:.12e} {vi:.12e}\n")
        for state in states:
            f0 = self.F0[state]
            self.write_op(state)
            write_words(os.path.join(self.folder, f"off_{state}.txt"), vddc=off_vddc, bias_error=1e-4)
            for side, harmonic in (("p", 2), ("n", 4)):
                for index, load in enumerate(("tank", "loaded")):
                    dm = lorentz(self.FREQ, 3 * f0 * (1 + self.DM[state, side][index] / 100), 1.5e9, 300.0)
                    cm = lorentz(self.FREQ, harmonic * f0 * (1 + self.CM[state, side][index] / 100), 0.8e9, 100.0)
                    write_pair(os.path.join(self.folder, f"{load}_{side}_{state}.txt"), self.FREQ,
                               cm + dm / 4, cm - dm / 4)
                # the operating point's broad response, peak 2% high
                dm = lorentz(self.FREQ, 3.06 * f0, 6e9, 120.0)
                cm = lorentz(self.FREQ, harmonic * 1.02 * f0, 3e9, 50.0)
                write_pair(os.path.join(self.folder, f"op_{side}_{state}.txt"), self.FREQ,
                           cm + dm / 4, cm - dm / 4)
        if skip:
            os.remove(os.path.join(self.folder, skip))

    def run_bench(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            benchpost.harmonics(self.folder)
        self.printed = out.getvalue()
        figures = {}
        for line in self.printed.splitlines():
            if " = " in line and not line.startswith("#"):
                name, value = line.split(" = ")
                figures[name] = float(value)
        return figures

    def run_main(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return benchpost.main(["harmonics", self.folder])

    def test_known_figures(self):
        self.write_run()
        figures = self.run_bench()
        # dm: state 0 side p, 1 and -3: measured 1, bound 2
        self.assertAlmostEqual(figures["dm3_err_pct"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["dm3_measured_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["dm3_bound_pct"], 2.0, delta=0.01)
        # cm2: state 1, 4 and 1: measured 2.5, bound 1.5
        self.assertAlmostEqual(figures["cm2_err_pct"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["cm2_measured_pct"], 2.5, delta=0.01)
        self.assertAlmostEqual(figures["cm2_bound_pct"], 1.5, delta=0.01)
        # cm4: state 0, 1 and -4: measured 1.5, bound 2.5
        self.assertAlmostEqual(figures["cm4_err_pct"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["cm4_measured_pct"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["cm4_bound_pct"], 2.5, delta=0.01)
        self.assertIn("# cm2 worst at state 1 (code 1) side p", self.printed)
        self.assertIn("# cm4 worst at state 0 (code 0) side n", self.printed)
        # operating point, 2% high on a 0.1 GHz grid
        self.assertAlmostEqual(figures["cm2_op_err_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["cm4_op_err_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["dm3_op_peak_err_pct"], 2.0, delta=0.4)

    def test_worst_in_both_orders(self):
        for swap in (False, True):
            with self.subTest(swap=swap):
                if swap:
                    self.DM = {(s, side): self.DM[1 - s, side] for s in (0, 1) for side in "pn"}
                self.write_run()
                figures = self.run_bench()
                self.assertAlmostEqual(figures["dm3_err_pct"], 3.0, delta=0.01)
                state = 1 if swap else 0
                self.assertIn(f"# dm3 worst at state {state} (code {state}) side p", self.printed)

    def test_pairs_not_off(self):
        self.write_run(off_vddc=1.1)
        self.assertEqual(self.run_main(), 1)

    def test_lifted_rails_read_the_code(self):
        self.write_run()
        self.assertIn("cm2_err_pct", self.run_bench())

    def test_low_vddc_still_powered(self):
        self.write_run()
        self.write_op(1, vddc=0.95)
        self.assertIn("cm2_err_pct", self.run_bench())

    def test_core_not_powered(self):
        self.write_run()
        self.write_op(1, vddc=0.65)
        self.assertEqual(self.run_main(), 1)

    def test_wrong_code(self):
        # bit 3 of state 1 lifted by 1% of the rail reads 1.08, by 1.5% reads 1.12
        span = 1.1915 - 0.0085
        for share, passes in ((0.01, True), (0.015, False)):
            with self.subTest(share=share):
                self.write_run()
                self.write_op(1, lines=[1.1915, 0.0085, 0.0085, 0.0085 + share * span])
                if passes:
                    self.assertIn("cm2_err_pct", self.run_bench())
                else:
                    self.assertEqual(self.run_main(), 1)

    def test_missing_files(self):
        for name in ("loaded_n_1.txt", "tank_p_0.txt", "op_p_1.txt", "off_0.txt", "op_1.txt"):
            with self.subTest(name=name):
                self.write_run(skip=name)
                self.assertEqual(self.run_main(), 1)

    def test_garbled_sweep(self):
        self.write_run()
        shutil.copy(os.path.join(CASES, "harmonics_ac_garbled.txt"), os.path.join(self.folder, "loaded_p_0.txt"))
        self.assertEqual(self.run_main(), 1)

    def test_missing_capacitance_word(self):
        self.write_run()
        write_words(os.path.join(self.folder, "bench.txt"), vdd=1.2, states=2, ends=self.ENDS)
        self.assertEqual(self.run_main(), 1)

    def test_open_band_leaves_dm_unmeasured(self):
        self.write_run()
        f0 = self.F0[1]
        dm = lorentz(self.FREQ, 3 * f0, 20e9, 300.0)
        cm = lorentz(self.FREQ, 4 * f0, 0.8e9, 100.0)
        write_pair(os.path.join(self.folder, "tank_n_1.txt"), self.FREQ, cm + dm / 4, cm - dm / 4)
        figures = self.run_bench()
        self.assertNotIn("dm3_err_pct", figures)
        self.assertIn("# dm3 undefined, state 1 (code 1) side n", self.printed)
        self.assertIn("cm4_err_pct", figures)


if __name__ == "__main__":
    unittest.main()
