# ==========================================================================
# test_isf.py   known-answer tests of ortank.isf and the pn bench
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from ortank import isf, measure, pncross, pnbench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KT = isf.BOLTZMANN * 300.15
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def ngspice_in(folder, deck, header=False):
    """Run a deck of tests/cases in a fresh folder, with the kit's models
    when header is set."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise AssertionError("ngspice is not on PATH: this test needs it and must not be skipped")
    shutil.copy(os.path.join(CASES, deck), folder)
    if header:
        models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
        with open(os.path.join(folder, "header.spice"), "w") as fh:
            fh.write(f".lib {models}/models/cornerRES.lib res_typ\n.temp 27\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as fh:
            fh.write("set ng_nomodcheck\n")
            fh.write(f"osdi {models}/osdi/r3_cmc.osdi\n")
    done = subprocess.run([exe, "-b", deck], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# --------------------------------------------------------------------------
# sinusoidal ISF with a known noise integral


class SinusoidalIsf(unittest.TestCase):
    """Gamma(x) = 0.8 cos(x + 0.6) + 0.15: rms^2 = 0.15^2 + 0.8^2 / 2, dc 0.15."""

    AMP, THETA, DC, QMAX = 0.8, 0.6, 0.15, 0.3e-12
    S_WHITE, F_FLICKER = 4e-22, 2e6   # A^2/Hz, 1/f corner of the device noise

    def gamma(self, x):
        return self.AMP * np.cos(x + self.THETA) + self.DC

    def test_fit_rms_dc(self):
        x = np.linspace(0, 2 * math.pi, 16, endpoint=False) + 0.1
        fit = isf.fit_isf(x, self.gamma(x), 3)
        self.assertAlmostEqual(fit.rms, math.sqrt(self.DC ** 2 + self.AMP ** 2 / 2), places=12)
        self.assertAlmostEqual(fit.dc, self.DC, places=12)
        self.assertAlmostEqual(float(fit(-self.THETA)), self.AMP + self.DC, places=12)

    def test_shifted_half_cycle(self):
        x = isf.sample_grid(16)
        fit = isf.fit_isf(x, self.gamma(x), 3).shifted(math.pi)
        np.testing.assert_allclose(fit(x), -self.AMP * np.cos(x + self.THETA) + self.DC, atol=1e-12)

    def test_white_closed_form(self):
        x = isf.sample_grid(32)
        h = self.gamma(x) / self.QMAX
        fm = np.array([1e6, 1e7])
        rms2 = self.DC ** 2 + self.AMP ** 2 / 2
        want = rms2 / self.QMAX ** 2 * self.S_WHITE / (2 * (2 * math.pi * fm) ** 2)
        np.testing.assert_allclose(isf.white_l(h, np.full(x.size, self.S_WHITE), fm), want, rtol=1e-12)
        # the same source as a stationary one with a flat spectrum
        np.testing.assert_allclose(isf.stationary_white_l(h, lambda f: self.S_WHITE, 9e9, fm), want, rtol=1e-12)

    def test_flicker_closed_form_and_corner(self):
        x = isf.sample_grid(32)
        h = self.gamma(x) / self.QMAX
        fm = np.logspace(3, 8, 51)
        flick = np.outer(np.ones(x.size), self.S_WHITE * self.F_FLICKER / fm)
        want = self.DC ** 2 / self.QMAX ** 2 * self.S_WHITE * self.F_FLICKER / fm / (2 * (2 * math.pi * fm) ** 2)
        got = isf.flicker_l(h, flick, fm)
        np.testing.assert_allclose(got, want, rtol=1e-12)
        white = isf.white_l(h, np.full(x.size, self.S_WHITE), fm)
        rms2 = self.DC ** 2 + self.AMP ** 2 / 2
        self.assertAlmostEqual(isf.corner(fm, white, got) / (self.F_FLICKER * self.DC ** 2 / rms2), 1.0, places=6)

    def test_swapped_sign_of_dc_changes_flicker_not_white(self):
        # a noise current between two nodes sees h_a - h_b: the same ISF on
        # both nodes gives nothing, opposite ISFs four times one
        x = isf.sample_grid(32)
        h = self.gamma(x) / self.QMAX
        s = np.full(x.size, self.S_WHITE)
        self.assertEqual(isf.white_l(h - h, s, 1e6), 0.0)
        self.assertAlmostEqual(isf.white_l(h + h, s, 1e6) / isf.white_l(h, s, 1e6), 4.0, places=12)

    def test_cyclostationary_flicker_uses_effective_dc(self):
        # an NMF equal to 1 + cos(x) against Gamma = cos(x) gives an effective
        # dc of 1/2 although Gamma itself has none
        x = isf.sample_grid(64)
        h = np.cos(x)
        nmf = 1 + np.cos(x)
        got = isf.flicker_l(h, (nmf ** 2)[:, None] * np.ones((1, 1)), [1e6])
        self.assertAlmostEqual(float(got[0]) * 2 * (2 * math.pi * 1e6) ** 2, 0.25, places=12)
        swapped = isf.flicker_l(-h, (nmf ** 2)[:, None], [1e6])
        self.assertAlmostEqual(float(swapped[0]), float(got[0]), places=30)

    def test_stationary_harmonics_weighting(self):
        # PSD zero at f0 and one elsewhere removes only the fundamental
        x = isf.sample_grid(32)
        h = np.cos(x) + 0.5 * np.cos(3 * x)
        got = isf.stationary_white_l(h, lambda f: 0.0 if abs(f - 9e9) < 1 else 1.0, 9e9, [1e6])
        self.assertAlmostEqual(float(got[0]) * 2 * (2 * math.pi * 1e6) ** 2, 0.125, places=12)


class Worst(unittest.TestCase):
    def test_nonlinearity_both_orders(self):
        fit = isf.Isf(np.array([0.0, 1.0]), np.array([0.0, 0.0]))
        x = np.array([0.0, math.pi])
        self.assertAlmostEqual(isf.nonlinearity_pct(fit, x, [1.01, -1.03]), 3.0, places=9)
        self.assertAlmostEqual(isf.nonlinearity_pct(fit, x[::-1], [-1.03, 1.01]), 3.0, places=9)
        self.assertAlmostEqual(isf.nonlinearity_pct(fit, x, [1.03, -1.01]), 3.0, places=9)

    def test_corner_between_unequal_points(self):
        fm = np.array([1e5, 1e6, 1e7])
        white = np.array([1.0, 1.0, 1.0])
        self.assertAlmostEqual(isf.corner(fm, white, np.array([10.0, 0.1, 0.01])), 1e5 * 10 ** 0.5, places=3)
        self.assertAlmostEqual(isf.corner(fm, white, np.array([100.0, 10.0, 0.1])), 1e6 * 10 ** 0.5, places=3)


class BadInput(unittest.TestCase):
    def test_fit_gap_and_count(self):
        x = np.linspace(0, math.pi, 16)
        with self.assertRaises(ValueError):
            isf.fit_isf(x, np.cos(x), 3)
        with self.assertRaises(ValueError):
            isf.fit_isf(isf.sample_grid(6), np.ones(6), 3)
        with self.assertRaises(ValueError):
            isf.fit_isf(isf.sample_grid(16), np.ones(15), 3)
        y = np.ones(16)
        y[3] = math.nan
        with self.assertRaises(ValueError):
            isf.fit_isf(isf.sample_grid(16), y, 3)

    def test_noise_inputs(self):
        h = np.ones(8)
        with self.assertRaises(ValueError):
            isf.white_l(h, -np.ones(8), 1e6)
        with self.assertRaises(ValueError):
            isf.white_l(h, np.ones(7), 1e6)
        with self.assertRaises(ValueError):
            isf.white_l(h, np.ones(8), 0.0)
        with self.assertRaises(ValueError):
            isf.flicker_l(h, np.ones((8, 2)), [1e6])
        with self.assertRaises(ValueError):
            isf.stationary_white_l(h, lambda f: math.nan, 9e9, 1e6)
        with self.assertRaises(ValueError):
            isf.db([0.0])

    def test_corner_outside_sweep(self):
        fm = np.array([1e5, 1e6])
        with self.assertRaises(ValueError):
            isf.corner(fm, [1.0, 1.0], [0.5, 0.1])
        with self.assertRaises(ValueError):
            isf.corner(fm, [1.0, 1.0], [5.0, 2.0])
        with self.assertRaises(ValueError):
            isf.corner(fm, [1.0, 1.0, 1.0], [5.0, 0.1])

    def test_crossings_missing(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(ValueError):
            isf.timing_shift(t, np.ones(100), np.ones(100), 0, 1e-9)
        with self.assertRaises(ValueError):
            isf.phase_at(t, np.sin(2 * math.pi * 1e9 * t), 0.99e-9)

    def test_diverged_runs(self):
        t = np.arange(0, 5e-9, 1e-12)
        ref = np.sin(2 * math.pi * 1e9 * t)
        with self.assertRaises(ValueError):
            isf.timing_shift(t, ref, np.sin(2 * math.pi * 1e9 * t + 1.0), 1e-9, 4e-9)

    def test_injection_inputs(self):
        t = np.arange(0, 5e-9, 1e-12)
        v = np.sin(2 * math.pi * 1e9 * t)
        with self.assertRaises(ValueError):
            isf.injected_isf(t, v, v, [2e-9], [0.0], 1.0, 1e-9, 1e-11)
        with self.assertRaises(ValueError):
            isf.injected_isf(t, v, v, [2e-9, 1e-9], [1e-15, 1e-15], 1.0, 1e-9, 1e-11)
        with self.assertRaises(ValueError):
            isf.injected_isf(t, v, v[:-1], [2e-9], [1e-15], 1.0, 1e-9, 1e-11)


# --------------------------------------------------------------------------
# ideal tank by charge injection in ngspice


class LcTank(unittest.TestCase):
    """tests/cases/isf_lc.sp: a 1 GHz, 10 pF tank held at 1 V by a cubic
    negative conductance. Its ISF from charge injection is cos(x), x from the
    rising zero crossing, and with the 1 kohm loss alone L(fm) is
    kT / (R C^2 V^2 (2 pi fm)^2)."""

    R, C, Q = 1e3, 10e-12, 0.1e-12

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        code, log = ngspice_in(cls.folder, "isf_lc.sp")
        if code != 0 or "isf-lc-done" not in log:
            raise AssertionError(f"isf_lc.sp failed:\n{log[-2000:]}")
        ref = measure.read_wrdata(os.path.join(cls.folder, "isf_lc_ref.txt"), ncols=2, pairs=False)
        pert = measure.read_wrdata(os.path.join(cls.folder, "isf_lc_pert.txt"), ncols=2, pairs=False)
        if not np.array_equal(ref[:, 0], pert[:, 0]):
            raise AssertionError("the two runs differ in their time grid")
        marks = np.loadtxt(os.path.join(CASES, "isf_lc_times.txt"))
        cls.t, cls.ref, cls.pert = ref[:, 0], ref[:, 1], pert[:, 1]
        cls.times, cls.charges = marks[:, 0], marks[:, 1] * cls.Q
        cycle = (cls.t > 3e-9) & (cls.t < 5e-9)
        cls.amp = 0.5 * float(np.ptp(cls.ref[cycle]))
        cls.phases, cls.gamma = isf.injected_isf(cls.t, cls.ref, cls.pert, cls.times, cls.charges,
                                                 cls.C * cls.amp, 2e-9, 20e-12)
        cls.fit = isf.fit_isf(cls.phases, cls.gamma, 3)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_amplitude(self):
        self.assertAlmostEqual(self.amp, 1.0, delta=0.01)

    def test_isf_is_cosine(self):
        np.testing.assert_allclose(self.gamma, np.cos(self.phases), atol=0.02)
        self.assertAlmostEqual(self.fit.rms, math.sqrt(0.5), delta=0.01)
        self.assertAlmostEqual(abs(self.fit.dc), 0.0, delta=0.01)
        # positive charge at the rising crossing advances the phase
        self.assertGreater(float(self.fit(0.0)), 0.95)

    def test_phase_noise_closed_form(self):
        x = isf.sample_grid(32)
        h = self.fit(x) / (self.C * self.amp)
        fm = np.array([1e5, 1e6])
        got = isf.white_l(h, np.full(x.size, 4 * KT / self.R), fm)
        want = KT / (self.R * self.C ** 2 * self.amp ** 2 * (2 * math.pi * fm) ** 2)
        np.testing.assert_allclose(got, want, rtol=0.03)
        self.assertAlmostEqual(float(isf.db(got)[1]), float(isf.db(want)[1]), delta=0.15)


# --------------------------------------------------------------------------
# kit resistors in .noise


class PolyNoise(unittest.TestCase):
    """tests/cases/poly_noise.sp: rppd, rsil and an ideal resistor each give
    4kTR of open-circuit noise in .noise."""

    def test_thermal_noise(self):
        with tempfile.TemporaryDirectory() as folder:
            code, log = ngspice_in(folder, "poly_noise.sp", header=True)
            self.assertEqual(code, 0, log[-2000:])
            ratios = {}
            for line in log.splitlines():
                words = line.split()
                if len(words) == 3 and words[0].startswith("ratio_") and words[1] == "=":
                    ratios[words[0][6:]] = float(words[2])
        self.assertEqual(sorted(ratios), ["ideal", "rppd", "rsil"])
        for name, ratio in ratios.items():
            self.assertAlmostEqual(ratio, 1.0, delta=0.01, msg=name)

    def test_varactor_feed(self):
        """tests/cases/feed_noise.sp: the varactor gate feed of the core into
        340 fF gives 4kTR well below its corner and 2kTR at it."""
        size = re.compile(r"rppd\s+(w=\S+\s+l=\S+)")
        with open(os.path.join(CASES, "feed_noise.sp")) as fh:
            deck = size.findall(fh.read())
        with open(os.path.join(ROOT, "cells", "ortank_core.sp")) as fh:
            core = [size.search(line).group(1) for line in fh if line.startswith("xrvp ")]
        self.assertEqual(len(core), 1)
        self.assertEqual(deck, core)

        with tempfile.TemporaryDirectory() as folder:
            code, log = ngspice_in(folder, "feed_noise.sp", header=True)
            self.assertEqual(code, 0, log[-2000:])
            found = {}
            for line in log.splitlines():
                words = line.split()
                if len(words) == 3 and words[1] == "=":
                    found[words[0]] = float(words[2])
        for name in ("r_feed", "low_ratio", "corner_ratio"):
            self.assertIn(name, found, log[-2000:])
        self.assertAlmostEqual(found["low_ratio"], 1.0, delta=0.1)
        self.assertAlmostEqual(found["corner_ratio"], 1.0, delta=0.1)


# --------------------------------------------------------------------------
# bench pieces


class BenchPieces(unittest.TestCase):
    def test_split_noise(self):
        f = np.logspace(3, 10, 36)
        psd = np.vstack((5e-22 + 3e-15 / f, 2e-22 + 1e-16 / f))
        white, flicker = pnbench.split_noise(f, psd)
        np.testing.assert_allclose(white, [5e-22, 2e-22], rtol=1e-9)
        np.testing.assert_allclose(flicker[:, 0], [3e-18, 1e-19], rtol=1e-6)
        with self.assertRaises(ValueError):
            pnbench.split_noise(np.linspace(1e3, 1e10, 7), psd[:, :7])

    def test_read_noise_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise_0.txt"), "w") as fh:
                fh.write("1e3 1e-11\n1e4 1e-11\n1e5 1e-11\n")
            with self.assertRaises(ValueError):
                pnbench.read_noise(folder, 0, 2)
            with open(os.path.join(folder, "noise_1.txt"), "w") as fh:
                fh.write("1e3 1e-11\n1e4 x\n")
            with self.assertRaises(ValueError):
                pnbench.read_noise(folder, 1, 1)
            with self.assertRaises(ValueError):
                pnbench.read_noise(folder, 2, 1)

    def test_core_devices_garbled(self):
        with self.assertRaises(ValueError):
            pnbench.core_devices(".subckt ortank_coils TP TN\n.ends\n")
        text = (".subckt ortank_core TP TN SP1 SP2 SN1 SN2 VTUNE D0 D1 D2 D3 DB0 DB1 DB2 DB3 VGB VDD VSS\n"
                "XM1 SP1 TN TP VDD sg13_lv_pmos l=0.13u w=5u m=20\n.ends\n")
        with self.assertRaises(ValueError):
            pnbench.core_devices(text)

    def test_environment_missing(self):
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(ValueError):
                pnbench.environment()
        finally:
            os.environ.update(saved)

    def test_schedule_phases(self):
        period = 100e-12
        found = pnbench.schedule(1e-9, period, ("tp", "sp1", "sn1"), False)
        self.assertEqual(len(found), 3 * pnbench.PHASES + len(pnbench.LINEAR_PHASES))
        steps = np.diff([1e-9] + [i.time for i in found]) / period
        self.assertTrue(np.all(steps >= pnbench.SETTLE_CYCLES - 0.05))
        self.assertTrue(np.all(steps <= pnbench.SETTLE_CYCLES + 1.05))
        signs = [math.copysign(1, i.charge) for i in found if i.node == "sp1"]
        self.assertEqual(signs[:4], [1, -1, 1, -1])


class Diffusion(unittest.TestCase):
    """A phase random walk with D = 200 rad^2/s gives L(10 MHz) =
    D / (2 pi 10 MHz)^2, -132.96 dBc/Hz."""

    def test_known_walk(self):
        rng = np.random.default_rng(5)
        d = 200.0
        steps = rng.normal(0.0, math.sqrt(d * pncross.SPACING), size=(400, 80))
        tracks = list(np.cumsum(steps, axis=1))
        for lag in pncross.LAGS:
            got, count = pncross.diffusion(tracks, lag)
            self.assertAlmostEqual(got / d, 1.0, delta=0.1)
        self.assertAlmostEqual(float(isf.db(d / (2 * math.pi * 1e7) ** 2)), -132.96, delta=0.01)

    def test_too_short(self):
        with self.assertRaises(ValueError):
            pncross.diffusion([np.zeros(5)], 2e-9)

    def test_coil_resistors_garbled(self):
        with self.assertRaises(ValueError):
            pncross.coil_resistors(".subckt ortank_coils TP TN\nR1 X1 TN 2.9\n.ends\n")
        with self.assertRaises(ValueError):
            pncross.coil_resistors(".subckt ortank_coils TP TN\n" + "".join(f"R{k} X{k} TN 2.9\n" for k in range(6))
                                   + "R6 X6 TN 2.9q\n.ends\n")


if __name__ == "__main__":
    unittest.main()
