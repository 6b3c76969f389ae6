# ==========================================================================
# test_pnsupply.py   known answers of the slow-node phase-noise terms
# ==========================================================================

import math
import os
import shutil
import tempfile
import unittest

import numpy as np

from ortank import isf, pnbench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KT = isf.BOLTZMANN * 300.15


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as fh:
        return fh.read()


# --------------------------------------------------------------------------
# an RC gate node with an ideal frequency-per-volt sensitivity


class RcNode(unittest.TestCase):
    """A charge q on a node of R and C moves it by q/C, decaying with RC, and
    F0 moves by K per volt. The total shift is 2 pi K R q, so G = 2 pi K R,
    and with the resistor's own 4kT/R, L = K^2 4kTR / (2 fm^2)."""

    F0, K, R, C, Q = 9e9, 180e6, 6e3, 300e-15, 10e-15
    KICK = 2e-3                      # fast step of the charge, rad
    T_INJ = 1e-9

    @classmethod
    def setUpClass(cls):
        tau = cls.R * cls.C
        t = np.arange(0.0, cls.T_INJ + 12 * tau, 0.5e-12)
        after = t > cls.T_INJ
        dv = np.where(after, cls.Q / cls.C * np.exp(-(t - cls.T_INJ) / tau), 0.0)
        phase = 2 * math.pi * cls.K * cls.Q * cls.R * (1 - np.exp(-np.clip(t - cls.T_INJ, 0, None) / tau))
        phase += cls.KICK * after
        cls.t, cls.dv, cls.phase = t, dv, phase
        cls.ref = np.sin(2 * math.pi * cls.F0 * t)
        cls.pert = np.sin(2 * math.pi * cls.F0 * t + phase)
        cls.fit = isf.slow_fit(t, cls.ref, cls.pert, {"gate": dv}, [cls.T_INJ], 0.5e-9, 2 / cls.F0)

    def test_pushing_and_step(self):
        self.assertAlmostEqual(self.fit.pushing["gate"] / (2 * math.pi * self.K), 1.0, delta=2e-3)
        self.assertAlmostEqual(self.fit.kicks[0] / self.KICK, 1.0, delta=0.02)
        self.assertLess(self.fit.residual, 1e-5)

    def test_swapped_sign(self):
        # pert running fast leads, so its phase and pushing are positive
        fit = isf.slow_fit(self.t, self.pert, self.ref, {"gate": -self.dv}, [self.T_INJ], 0.5e-9, 2 / self.F0)
        self.assertAlmostEqual(fit.pushing["gate"] / (2 * math.pi * self.K), 1.0, delta=2e-3)
        self.assertLess(self.fit.pushing["gate"] * isf.slow_fit(
            self.t, self.pert, self.ref, {"gate": self.dv}, [self.T_INJ], 0.5e-9, 2 / self.F0).pushing["gate"], 0)

    def test_total_shift_is_the_recovered_phase(self):
        slow = pnbench.SlowNodes(self.fit, {"gate": self.KICK / self.Q})
        shift = pnbench.gate_shift(slow, "gate", self.R)
        final = self.phase[-1] / self.Q
        self.assertAlmostEqual(shift / final, 1.0, delta=2e-3)

    def test_thermal_noise_closed_form(self):
        fm = np.array([1e6, 1e7])
        g = 2 * math.pi * self.K * self.R
        got = isf.charge_l(g, 4 * KT / self.R, fm)
        want = self.K ** 2 * 4 * KT * self.R / (2 * fm ** 2)
        np.testing.assert_allclose(got, want, rtol=1e-12)
        # 180 MHz/V on 6 kohm at 300.15 K: 1.6115e-12, -117.93 dBc/Hz at 1 MHz, 20 dB less a decade on
        self.assertAlmostEqual(float(isf.db(got[0])), -117.93, delta=0.01)
        self.assertAlmostEqual(float(isf.db(got[0]) - isf.db(got[1])), 20.0, places=9)
        # the same through the gate's voltage noise 4kTR
        np.testing.assert_allclose(isf.voltage_l(2 * math.pi * self.K, 4 * KT * self.R, fm), want, rtol=1e-12)

    def test_factor_two_is_caught(self):
        fm = np.array([1e6])
        g = 2 * math.pi * self.K * self.R
        want = self.K ** 2 * 4 * KT * self.R / (2 * fm ** 2)
        got = isf.charge_l(g, 4 * KT / self.R, fm)
        self.assertFalse(np.isclose(got, 2 * want, rtol=0.05, atol=0).any())
        self.assertFalse(np.isclose(got, want / 2, rtol=0.05, atol=0).any())

    def test_two_excursions_told_apart(self):
        # a second node that swings both ways and returns its charge, as VTUNE
        # does after a gate charge, with its own, opposite pushing
        fast, slow = 0.5e-9, 3e-9
        s = np.clip(self.t - self.T_INJ, 0, None)
        dv2 = 5e-3 * (np.exp(-s / fast) - fast / slow * np.exp(-s / slow)) * (self.t > self.T_INJ)
        area2 = np.concatenate(([0.0], np.cumsum(0.5 * (dv2[1:] + dv2[:-1]) * np.diff(self.t))))
        k2 = -400e6
        pert = np.sin(2 * math.pi * self.F0 * self.t + self.phase + 2 * math.pi * k2 * area2)
        fit = isf.slow_fit(self.t, self.ref, pert, {"gate": self.dv, "tune": dv2}, [self.T_INJ],
                           0.5e-9, 2 / self.F0)
        self.assertAlmostEqual(fit.pushing["gate"] / (2 * math.pi * self.K), 1.0, delta=5e-3)
        self.assertAlmostEqual(fit.pushing["tune"] / (2 * math.pi * k2), 1.0, delta=5e-3)


# --------------------------------------------------------------------------
# supply term


# pn_supply.txt is in ngspice's wrdata layout: VDDC's noise in V/rtHz at 0.1
# to 100 MHz, sqrt(9e-17 + 2.8e-10 / f). The supply_op cases hold VDDC's
# operating point as the deck echoes it: 1.1235 V, 0.4512 V (header not
# running) and a line with no value.
class Supply(unittest.TestCase):
    def test_pushing_closed_form(self):
        # -450 MHz/V on 19 nV/rtHz: L = K^2 Sv / (2 fm^2), -104.37 dBc/Hz at 1 MHz
        got = isf.voltage_l(2 * math.pi * -450e6, (19e-9) ** 2, [1e6, 1e7])
        self.assertAlmostEqual(float(isf.db(got[0])), -104.37, delta=0.01)
        self.assertAlmostEqual(float(isf.db(got[1])), -124.37, delta=0.01)
        self.assertFalse(np.isclose(got[0], 2 * 450e6 ** 2 * 19e-9 ** 2 / 2e12, rtol=0.05, atol=0))

    def test_split(self):
        fm = np.array([1e5, 1e6, 1e7, 1e8])
        sv = np.array([9e-17 + 2.8e-10 / f for f in fm])
        sv[-1] = 3e-17                      # past the loop's roll-off
        white, flicker = pnbench.split_supply(fm, sv)
        np.testing.assert_allclose(white[:3], 9e-17, rtol=1e-9)
        np.testing.assert_allclose(flicker[:3], 2.8e-10 / fm[:3], rtol=1e-9)
        self.assertEqual(white[-1], 3e-17)
        self.assertEqual(flicker[-1], 0.0)

    def test_read_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "pn_supply.txt"), os.path.join(folder, "supply.txt"))
            shutil.copy(os.path.join(CASES, "pn_supply_op.txt"), os.path.join(folder, "supply_op.txt"))
            f, sv = pnbench.read_supply(folder, 1.2)
            self.assertAlmostEqual(sv[1] / (9e-17 + 2.8e-16), 1.0, places=6)

    def test_read_supply_missing_or_header_off(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "pn_supply_op.txt"), os.path.join(folder, "supply_op.txt"))
            with self.assertRaises((OSError, ValueError)):
                pnbench.read_supply(folder, 1.2)       # no .noise output
            shutil.copy(os.path.join(CASES, "pn_supply.txt"), os.path.join(folder, "supply.txt"))
            for case in ("pn_supply_op_low.txt", "pn_supply_op_garbled.txt"):
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, "supply_op.txt"))
                with self.assertRaises(ValueError):
                    pnbench.read_supply(folder, 1.2)


# --------------------------------------------------------------------------
# margins and the tuning curve


class Margins(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(isf.margin_db(4e-12, 1e-12), 6.0206, places=4)
        self.assertAlmostEqual(isf.margin_db(1e-12, 4e-12), -6.0206, places=4)
        self.assertAlmostEqual(isf.margin_db(1e-11, 1e-12), 10.0, places=9)
        with self.assertRaises(ValueError):
            isf.margin_db(1e-12, 0.0)


# The model_curve cases are the model bench's output lines: five points from
# 9.30 GHz at 0.2 V to 8.96 GHz at 1.0 V (slopes -300, -400, -600 and
# -400 MHz/V), one point alone, and three points with a NaN.
class TuningCurve(unittest.TestCase):
    def test_slopes(self):
        vtune, freq = pnbench.read_curve(read_case("pn_model_curve.txt"))
        np.testing.assert_allclose(vtune, [0.2, 0.4, 0.6, 0.8, 1.0])
        here, steep = isf.tuning_slopes(vtune, freq, 0.6)
        self.assertAlmostEqual(here / -500e6, 1.0, places=9)
        self.assertAlmostEqual(steep / -600e6, 1.0, places=9)

    def test_steepest_in_both_orders(self):
        v = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
        first = np.array([9.0, 8.8, 8.7, 8.65, 8.6]) * 1e9      # steepest at the low end
        last = np.array([9.0, 8.95, 8.9, 8.8, 8.6]) * 1e9       # steepest at the high end
        self.assertAlmostEqual(isf.tuning_slopes(v, first, 0.6)[1] / -1e9, 1.0, places=9)
        self.assertAlmostEqual(isf.tuning_slopes(v, last, 0.6)[1] / -1e9, 1.0, places=9)
        self.assertAlmostEqual(isf.tuning_slopes(v, -first, 0.6)[1] / 1e9, 1.0, places=9)

    def test_short_or_garbled_curve(self):
        for case in ("pn_model_curve_short.txt", "pn_model_curve_garbled.txt"):
            with self.assertRaises(ValueError):
                pnbench.read_curve(read_case(case))
        with self.assertRaises(ValueError):
            isf.tuning_slopes([0.6], [9e9], 0.6)
        with self.assertRaises(ValueError):
            isf.tuning_slopes([0.2, 0.4], [9e9, 8.9e9], 0.6)


# --------------------------------------------------------------------------
# missing slow-node reads


class MissingSlow(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 5e-9, 1e-12)
        v = np.sin(2 * math.pi * 9e9 * self.t)
        self.runs = {"xdut.tp": v, "xdut.tn": -v}
        self.runs.update({n: 0 * v for n in pnbench.EXCURSIONS})

    def test_no_slow_injection(self):
        injections = [pnbench.Injection("tp", 2e-9, 6e-15, "isf")]
        with self.assertRaises(ValueError):
            pnbench.measure_slow(self.t, self.runs, self.runs, injections, 1 / 9e9)

    def test_missing_excursion(self):
        runs = dict(self.runs)
        del runs["vtunem"]
        injections = [pnbench.Injection("xcore.vgp", 2e-9, 10e-15, "slow")]
        with self.assertRaises(ValueError):
            pnbench.measure_slow(self.t, runs, runs, injections, 1 / 9e9)

    def test_flat_excursions_cannot_be_fitted(self):
        injections = [pnbench.Injection("xcore.vgp", 2e-9, 10e-15, "slow")]
        with self.assertRaises(ValueError):
            pnbench.measure_slow(self.t, self.runs, self.runs, injections, 1 / 9e9)

    def test_slow_fit_inputs(self):
        v = self.runs["xdut.tp"]
        with self.assertRaises(ValueError):
            isf.slow_fit(self.t, v, v, {}, [2e-9], 1e-9, 2e-10)
        with self.assertRaises(ValueError):
            isf.slow_fit(self.t, v, v, {"a": np.ones(10)}, [2e-9], 1e-9, 2e-10)
        with self.assertRaises(ValueError):
            isf.slow_fit(self.t, v, v, {"a": np.ones(self.t.size)}, [2e-9], 3e-9, 2e-10)
        with self.assertRaises(ValueError):
            isf.charge_l(1e12, -1e-24, 1e6)
        with self.assertRaises(ValueError):
            isf.voltage_l(1e9, [1e-16, 1e-16, 1e-16], [1e6, 1e7])


if __name__ == "__main__":
    unittest.main()
