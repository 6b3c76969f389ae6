# ==========================================================================
# test_loop.py   loop gain and phase margin from double injection
# ==========================================================================
import os
import re
import tempfile
import unittest

import numpy as np

from ortank import benchpost, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def two_pole(f, k=100.0, p1=1e6, p2=100e6):
    s = 1j * f
    return k / ((1 + s / p1) * (1 + s / p2))


def exact_margin(k=100.0, p1=1e6, p2=100e6):
    from scipy.optimize import brentq
    fc = brentq(lambda x: abs(two_pole(x, k, p1, p2)) - 1.0, p1, 1e12)
    return fc, 180.0 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))


class PhaseMargin(unittest.TestCase):
    f = np.logspace(3, 11, 801)

    def test_two_pole_known_answer(self):
        fc, pm = exact_margin()
        m = measure.phase_margin(self.f, two_pole(self.f))
        self.assertAlmostEqual(m.dc_db, 40.0, places=2)
        self.assertAlmostEqual(m.crossover_hz / fc, 1.0, places=2)
        self.assertAlmostEqual(m.phase_margin_deg, pm, delta=0.3)

    def test_double_gain_is_seen(self):
        _, pm = exact_margin()
        m = measure.phase_margin(self.f, 2 * two_pole(self.f))
        self.assertLess(m.phase_margin_deg, pm - 5)

    def test_positive_feedback_fails(self):
        with self.assertRaises(ValueError):
            measure.phase_margin(self.f, -two_pole(self.f))

    def test_no_crossover_in_sweep_fails(self):
        with self.assertRaises(ValueError):
            measure.phase_margin(self.f[:200], two_pole(self.f[:200]))

    def test_below_unity_everywhere(self):
        m = measure.phase_margin(self.f, 0.01 * two_pole(self.f))
        self.assertTrue(np.isnan(m.crossover_hz))
        self.assertEqual(m.phase_margin_deg, 180.0)

    def test_garbled_input_fails(self):
        g = two_pole(self.f)
        g[10] = np.nan
        with self.assertRaises(ValueError):
            measure.phase_margin(self.f, g)
        with self.assertRaises(ValueError):
            measure.phase_margin(self.f[::-1], two_pole(self.f))


class DoubleInjection(unittest.TestCase):
    # A return side of open-circuit gain K and impedance Za drives a forward
    # side of input impedance Zb; the true loop gain is K Zb / (Za + Zb).
    f = np.logspace(3, 11, 401)

    def ratios(self, za, zb):
        k = two_pole(self.f)
        tv = k + za / zb
        ti = (1 + k) * zb / za
        return k * zb / (za + zb), tv, ti

    def test_recovers_true_gain_for_any_impedance_ratio(self):
        for za, zb in ((100.0, 200.0), (200.0, 100.0), (10.0, 1e4)):
            true, tv, ti = self.ratios(za, zb)
            self.assertTrue(np.allclose(measure.loop_gain(tv, ti), true, rtol=1e-9))

    def test_voltage_injection_alone_is_off(self):
        true, tv, _ = self.ratios(100.0, 200.0)
        self.assertFalse(np.allclose(tv, true, rtol=0.1))

    def test_unequal_lengths_fail(self):
        _, tv, ti = self.ratios(100.0, 200.0)
        with self.assertRaises(ValueError):
            measure.loop_gain(tv, ti[:-1])


class LoopPost(unittest.TestCase):
    def write(self, folder, gain, za=100.0, zb=200.0, garble=False):
        f = np.logspace(3, 11, 401)
        k = gain(f)
        # forward node at 1 V, return node at -Tv under voltage injection
        tv = k + za / zb
        ti = (1 + k) * zb / za
        with open(os.path.join(folder, "voltage.txt"), "w") as fh:
            for x, a in zip(f, -tv):
                fh.write(f"{x:.10e} {a.real:.10e} {a.imag:.10e} {x:.10e} 1.0 0.0\n")
        with open(os.path.join(folder, "current.txt"), "w") as fh:
            for n, (x, r) in enumerate(zip(f, ti)):
                text = "oops" if garble and n == 5 else f"{r.real:.10e}"
                fh.write(f"{x:.10e} {text} {r.imag:.10e} {x:.10e} 1.0 0.0\n")
        with open(os.path.join(folder, "bench.txt"), "w") as fh:
            fh.write("vddc=1.1 hg=0.6 vdd=1.2\n")

    def run_post(self, folder):
        import contextlib
        import io
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            benchpost.loop(folder)
        return dict(re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M))

    def test_known_margin(self):
        # the true loop gain is K Zb / (Za + Zb), two thirds of K here
        _, pm = exact_margin(k=100.0 * 200.0 / 300.0)
        with tempfile.TemporaryDirectory() as d:
            self.write(d, two_pole)
            got = self.run_post(d)
        self.assertAlmostEqual(float(got["phase_margin_deg"]), pm, delta=0.5)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, two_pole)
            os.remove(os.path.join(d, "current.txt"))
            with self.assertRaises(ValueError):
                self.run_post(d)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, two_pole, garble=True)
            with self.assertRaises(ValueError):
                self.run_post(d)


class LoopBenchTopLevel(unittest.TestCase):
    # The loop bench repeats the top level with the driver's VDDC pin on a
    # port of its own; every other line must match cells/ortank.sp.
    def body(self, text, name):
        start = text.index(f".subckt {name} ")
        end = text.index(f".ends {name}")
        lines = [ln.rstrip() for ln in text[start:end].splitlines()[1:]]
        return [ln for ln in lines if ln and not ln.startswith("*")]

    def test_same_as_top_level(self):
        with open(os.path.join(ROOT, "cells", "ortank.sp")) as fh:
            top = self.body(fh.read(), "ortank")
        with open(os.path.join(ROOT, "benches", "loop.sp")) as fh:
            bench = self.body(fh.read(), "ortank_loop")
        drivers = [ln for ln in bench if ln.startswith("xdriver")]
        self.assertEqual(len(drivers), 1)
        self.assertIn("VDDC_SENSE", drivers[0])
        fixed = [ln.replace("VDDC_SENSE", "VDDC") if ln.startswith("xdriver") else ln for ln in bench]
        norm = lambda ls: [" ".join(ln.split()) for ln in ls]
        self.assertEqual(norm(fixed), norm(top))


if __name__ == "__main__":
    unittest.main()
