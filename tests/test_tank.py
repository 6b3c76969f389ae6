# ==========================================================================
# test_tank.py   known-answer tests of ortank.tank
# ==========================================================================

import math
import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from ortank import tank

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def rlc(f0, q, r, f):
    """Ideal parallel RLC of resonance f0 and Q: L = R/(Q w0), C = Q/(R w0)."""
    w0 = 2 * math.pi * f0
    L = r / (q * w0)
    C = q / (r * w0)
    w = 2 * math.pi * np.asarray(f)
    return 1.0 / (1.0 / r + 1.0 / (1j * w * L) + 1j * w * C), L, C


class Analytic(unittest.TestCase):
    def check(self, f0, q, r, f):
        z, L, C = rlc(f0, q, r, f)
        res = tank.analyse(f, z)
        self.assertAlmostEqual(res.f0 / f0, 1.0, delta=1e-3)
        self.assertAlmostEqual(res.q / q, 1.0, delta=0.02)
        self.assertAlmostEqual(res.q_bw / q, 1.0, delta=0.02)
        self.assertAlmostEqual(res.r_peak / r, 1.0, delta=1e-3)
        self.assertAlmostEqual(tank.resonance(f, z) / f0, 1.0, delta=1e-3)
        self.assertAlmostEqual(tank.q_phase(f, z) / q, 1.0, delta=0.02)
        self.assertAlmostEqual(tank.q_bandwidth(f, z) / q, 1.0, delta=0.02)

        # the tank's own L and C give back f0, and C from L and f0 is C
        self.assertAlmostEqual(tank.lc_frequency(L, C) / f0, 1.0, delta=1e-12)
        self.assertAlmostEqual(tank.capacitance_for(L, f0) / C, 1.0, delta=1e-12)
        self.assertAlmostEqual(tank.inductance_for(C, f0) / L, 1.0, delta=1e-12)

    def test_9ghz_q12(self):
        self.check(9e9, 12.0, 200.0, np.linspace(6e9, 12e9, 1201))

    def test_27ghz_q10(self):
        self.check(27e9, 10.0, 80.0, np.linspace(15e9, 40e9, 1501))

    def test_log_sweep(self):
        self.check(9e9, 12.0, 200.0, np.logspace(9, 11, 2001))

    def test_lc_formulas(self):
        # 1 nH and 312.72 fF resonate at 9 GHz
        self.assertAlmostEqual(tank.lc_frequency(1e-9, 312.7197e-15) / 9e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(tank.capacitance_for(1e-9, 9e9) / 312.7197e-15, 1.0, delta=1e-6)
        self.assertAlmostEqual(tank.capacitance_for(0.6e-9, 9e9) / 521.1995e-15, 1.0, delta=1e-6)
        self.assertAlmostEqual(tank.inductance_for(312.7197e-15, 9e9) / 1e-9, 1.0, delta=1e-6)
        for bad in ((0, 1e-12), (1e-9, -1e-12), (float("nan"), 1e-12), (None, 1e-12)):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                tank.lc_frequency(*bad)
        with self.assertRaises(ValueError):
            tank.capacitance_for(1e-9, 0)

    def test_q_methods_disagree_raises(self):
        # a series resistance equal to R halves the phase slope but not the
        # bandwidth in the same way: Q(phase) = 6, Q(3 dB) = 12/sqrt(2)
        f = np.linspace(6e9, 12e9, 2001)
        z, _, _ = rlc(9e9, 12.0, 200.0, f)
        z = z + 200.0
        self.assertAlmostEqual(tank.q_phase(f, z), 6.0, delta=0.12)
        self.assertAlmostEqual(tank.q_bandwidth(f, z), 12.0 / math.sqrt(2), delta=0.17)
        with self.assertRaises(ValueError):
            tank.analyse(f, z)

    def test_garbled_raises(self):
        f = np.linspace(6e9, 12e9, 1201)
        z, _, _ = rlc(9e9, 12.0, 200.0, f)
        with self.assertRaises(ValueError):
            tank.analyse([], [])
        zn = z.copy()
        zn[10] = complex(np.nan, 0)
        with self.assertRaises(ValueError):
            tank.analyse(f, zn)
        with self.assertRaises(ValueError):
            tank.analyse(f[:-1], z)
        with self.assertRaises(ValueError):
            tank.analyse(f[::-1], z)

        # below resonance only: the phase never crosses zero
        with self.assertRaises(ValueError):
            tank.resonance(f[f < 8.5e9], z[f < 8.5e9])

        # a series RL: no parallel resonance
        zl = 5.0 + 1j * 2 * np.pi * f * 1e-9
        with self.assertRaises(ValueError):
            tank.resonance(f, zl)

        # 3-dB band not closed in a sweep that stops next to f0
        sel = (f > 8.8e9) & (f < 9.2e9)
        with self.assertRaises(ValueError):
            tank.q_bandwidth(f[sel], z[sel])


class Ngspice(unittest.TestCase):
    """The ideal 9 GHz, Q = 12 tank simulated by ngspice .ac, read back from wrdata."""

    def test_ngspice_ac(self):
        exe = shutil.which("ngspice")
        self.assertIsNotNone(exe, "ngspice is not on PATH: this test needs it and must not be skipped")
        deck = os.path.join(CASES, "tank_rlc.sp")
        with tempfile.TemporaryDirectory() as work:
            proc = subprocess.run([exe, "-b", "-n", deck], cwd=work, capture_output=True, text=True, timeout=120)
            log = proc.stdout + proc.stderr
            self.assertEqual(proc.returncode, 0, log)
            self.assertIn("tank-ac-done", log)
            self.assertNotRegex(log, r"(?i)\berror\b")
            f, z = tank.read_impedance(os.path.join(work, "tank_ac.txt"))

        self.assertEqual(f.size, 2001)
        self.assertAlmostEqual(f[0], 6e9, delta=1.0)
        self.assertAlmostEqual(f[-1], 12e9, delta=1.0)
        res = tank.analyse(f, z)
        self.assertAlmostEqual(res.f0 / 9e9, 1.0, delta=1e-3)
        self.assertAlmostEqual(res.q / 12.0, 1.0, delta=0.02)
        self.assertAlmostEqual(res.q_bw / 12.0, 1.0, delta=0.02)
        self.assertAlmostEqual(res.r_peak / 200.0, 1.0, delta=1e-3)

        # and ngspice's numbers are the analytic ones
        za, _, _ = rlc(9e9, 12.0, 200.0, f)
        np.testing.assert_allclose(z, za, rtol=1e-6, atol=1e-6)


if __name__ == "__main__":
    unittest.main()
