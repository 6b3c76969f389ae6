# ==========================================================================
# test_measure.py   known-answer tests of ortank.measure
# ==========================================================================

import math
import os
import unittest

import numpy as np

from ortank import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F9 = 9e9    # Hz
DT = 1e-12  # s


def sine(f=F9, t_end=5e-9, phase=0.3, amp=1.0, dt=DT):
    t = np.arange(0.0, t_end, dt)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def lorentz(f, fc, gamma, a=1.0):
    """Amplitude Lorentzian: a at fc, a/sqrt(2) at fc +- gamma."""
    return a / np.sqrt(1.0 + ((f - fc) / gamma) ** 2)


class ReadWrdata(unittest.TestCase):
    def test_two_vectors(self):
        d = measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"))
        self.assertEqual(d.shape, (5, 4))
        np.testing.assert_array_equal(d[:, 0], [0, 1e-10, 2e-10, 3e-10, 4e-10])
        np.testing.assert_array_equal(d[:, 1], [1.0, 1.5, 2.0, 2.5, 3.0])
        np.testing.assert_array_equal(d[:, 3], [-2.0, -2.5, -3.0, -3.5, -4.0])
        self.assertEqual(measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ncols=4).shape, (5, 4))

    def test_header_of_names(self):
        d = measure.read_wrdata(os.path.join(CASES, "wrdata_header.txt"), ncols=4)
        self.assertEqual(d.shape, (2, 4))
        self.assertEqual(d[1, 3], -2.5)

    def test_bad_files_raise(self):
        for name in ("wrdata_empty.txt", "wrdata_garbled.txt", "wrdata_nan.txt", "wrdata_ragged.txt",
                     "wrdata_odd.txt", "wrdata_scale.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                measure.read_wrdata(os.path.join(CASES, name))

    def test_column_count_must_match(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ncols=6)
        with self.assertRaises(ValueError):
            measure.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ncols=2)

    def test_other_layouts(self):
        d = measure.read_wrdata(os.path.join(CASES, "wrdata_odd.txt"), ncols=3, pairs=False)
        self.assertEqual(d.shape, (2, 3))


class Crossings(unittest.TestCase):
    def test_rising_crossings_of_a_sine(self):
        phase = 0.3
        t, v = sine(phase=phase)
        c = measure.rising_crossings(t, v)
        # sin(2 pi f t + phase) rises through 0 at t = (k - phase / 2 pi) / f
        expect = (np.arange(1, 1 + c.size) - phase / (2 * np.pi)) / F9
        self.assertEqual(c.size, 45)
        np.testing.assert_allclose(c, expect, rtol=0, atol=0.05e-12)

    def test_level(self):
        t = np.linspace(0, 1e-9, 1001)
        v = t / 1e-9  # ramp 0..1
        c = measure.rising_crossings(t, v, level=0.25)
        np.testing.assert_allclose(c, [0.25e-9], rtol=1e-9)
        self.assertEqual(measure.rising_crossings(t, -v, level=-0.25).size, 0)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            measure.rising_crossings([], [])
        with self.assertRaises(ValueError):
            measure.rising_crossings([0, 1, 2], [0, 1])
        with self.assertRaises(ValueError):
            measure.rising_crossings([0, 1, 2], [0, np.nan, 1])
        with self.assertRaises(ValueError):
            measure.rising_crossings([0, 2, 1], [0, 1, 2])


class SplineCrossings(unittest.TestCase):
    """A 9 GHz sine with 30% second harmonic at 8 ps, 14 samples a cycle."""

    STEP = 8e-12

    @staticmethod
    def wave(t):
        phase = 2 * np.pi * F9 * t + 0.3
        return np.sin(phase) + 0.3 * np.sin(2 * phase + 0.7)

    def exact(self, t_end):
        from scipy.optimize import brentq
        fine = np.arange(0.0, t_end, 0.05e-12)
        v = self.wave(fine)
        found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
        return np.array([brentq(self.wave, fine[k], fine[k + 1], xtol=1e-22) for k in found])

    def test_crossings(self):
        t = np.arange(0.0, 5e-9, self.STEP)
        expect = self.exact(t[-1])
        spline = measure.rising_crossings(t, self.wave(t), spline=True)
        linear = measure.rising_crossings(t, self.wave(t))
        self.assertEqual(spline.size, 44)
        np.testing.assert_allclose(spline, expect, rtol=0, atol=5e-15)
        self.assertGreater(np.max(np.abs(linear - expect)), 100e-15)

    def test_average_frequency(self):
        t = np.arange(0.0, 5e-9, self.STEP)
        v = self.wave(t)
        linear = []
        for start in np.arange(0.3e-9, 1.3e-9, 0.2e-9):
            with self.subTest(start=start):
                f = measure.average_frequency(t, v, start=start, cycles=20, spline=True)
                self.assertAlmostEqual(f / F9, 1.0, delta=2e-6)
            linear.append(measure.average_frequency(t, v, start=start, cycles=20) / F9 - 1)
        self.assertGreater(max(np.abs(linear)), 30e-6)

    def test_level(self):
        t = np.linspace(0, 1e-9, 11)
        c = measure.rising_crossings(t, t / 1e-9, level=0.25, spline=True)
        np.testing.assert_allclose(c, [0.25e-9], rtol=1e-9)
        self.assertEqual(measure.rising_crossings(t, -t / 1e-9, level=-0.25, spline=True).size, 0)

    def test_garbled(self):
        for t, v in (([], []), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, np.nan, 1]), ([0, 2, 1], [0, 1, 2])):
            with self.subTest(t=t, v=v), self.assertRaises(ValueError):
                measure.rising_crossings(t, v, spline=True)


class AverageFrequency(unittest.TestCase):
    def test_sine_9ghz(self):
        t, v = sine(t_end=10e-9)
        for kw in ({"start": 0.3e-9}, {"end": 9.5e-9}):
            with self.subTest(**kw):
                f = measure.average_frequency(t, v, cycles=20, **kw)
                self.assertAlmostEqual(f / F9, 1.0, delta=1e-4)

    def test_exact_cycle_count_on_a_chirp(self):
        # f(t) = fa + k t: a cycle too many or too few moves the answer by ~5%
        fa, k = 8e9, 2e18  # 8 GHz rising 2 GHz per ns
        t = np.arange(0, 10e-9, 0.5e-12)
        ph = 2 * np.pi * (fa * t + 0.5 * k * t * t)
        v = np.sin(ph - 0.5)

        # rising crossings where fa t + k t^2 / 2 = n + 0.5/(2 pi)
        def t_of(n):
            c = n + 0.5 / (2 * np.pi)
            return (-fa + math.sqrt(fa * fa + 2 * k * c)) / k

        start = 1.03e-9
        n0 = math.ceil(fa * start + 0.5 * k * start ** 2 - 0.5 / (2 * np.pi))
        expect = 20 / (t_of(n0 + 20) - t_of(n0))
        got = measure.average_frequency(t, v, start=start, cycles=20)
        self.assertAlmostEqual(got / expect, 1.0, delta=1e-5)

        end = 8.77e-9
        n1 = math.floor(fa * end + 0.5 * k * end ** 2 - 0.5 / (2 * np.pi))
        expect = 20 / (t_of(n1) - t_of(n1 - 20))
        got = measure.average_frequency(t, v, end=end, cycles=20)
        self.assertAlmostEqual(got / expect, 1.0, delta=1e-5)

    def test_raises(self):
        t, v = sine(t_end=1e-9)  # 9 cycles
        with self.assertRaises(ValueError):
            measure.average_frequency(t, v, start=0, cycles=20)
        with self.assertRaises(ValueError):
            measure.average_frequency(t, v, end=1e-9, cycles=20)
        t, v = sine()
        with self.assertRaises(ValueError):
            measure.average_frequency(t, v, start=0, end=1e-9)
        with self.assertRaises(ValueError):
            measure.average_frequency(t, v)
        with self.assertRaises(ValueError):
            measure.average_frequency([], [], start=0)


def logistic_burst(af=0.3, tc=10e-9, tau=1e-9, t_end=40e-9, f=F9, dt=DT):
    t = np.arange(0, t_end, dt)
    env = af / (1 + np.exp(-(t - tc) / tau))
    return t, env * np.sin(2 * np.pi * f * t)


class Amplitudes(unittest.TestCase):
    def test_cycle_amplitudes_constant(self):
        t, v = sine(amp=0.3, phase=0.0)
        mids, amps = measure.cycle_amplitudes(t, v)
        self.assertEqual(mids.size, amps.size)
        self.assertEqual(amps.size, 43)  # crossings at k/f, k = 1..44
        np.testing.assert_allclose(amps, 0.3, rtol=1e-3)
        # cycle k runs between rising crossings k/f and (k+1)/f: its mid is (k+1/2)/f
        np.testing.assert_allclose(mids, (np.arange(1, 44) + 0.5) / F9, atol=0.05e-12)

    def test_cycle_amplitudes_offset_level(self):
        t, v = sine(amp=0.2)
        mids, amps = measure.cycle_amplitudes(t, v + 0.6, level=0.6)
        np.testing.assert_allclose(amps, 0.2, rtol=1e-3)

    def test_undersampled_or_no_cycle_raises(self):
        t, v = sine(dt=40e-12)  # fewer than 4 samples a cycle
        with self.assertRaises(ValueError):
            measure.cycle_amplitudes(t, v)
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(ValueError):
            measure.cycle_amplitudes(t, np.ones_like(t))

    def test_t90_logistic(self):
        tc, tau, t0 = 10e-9, 1e-9, 2e-9
        t, v = logistic_burst(tc=tc, tau=tau)
        expect = tc + tau * math.log(9.0) - t0  # env = 0.9 final
        got = measure.t90(t, v, t0)
        self.assertAlmostEqual(got, expect, delta=10e-12)
        # a different fraction moves it by a known amount
        got50 = measure.t90(t, v, t0, fraction=0.5)
        self.assertAlmostEqual(got50, tc - t0, delta=10e-12)

    def test_t90_unsettled_raises(self):
        t, v = logistic_burst(tc=38e-9)
        with self.assertRaises(ValueError):
            measure.t90(t, v, 0.0)

    def test_t90_already_up_raises(self):
        t, v = sine(amp=0.3)
        with self.assertRaises(ValueError):
            measure.t90(t, v, 0.0)

    def test_t90_too_few_cycles_raises(self):
        t, v = sine(t_end=1e-9)
        with self.assertRaises(ValueError):
            measure.t90(t, v, 0.0)

    def test_swing_pp(self):
        t, v = sine(amp=0.25)
        self.assertAlmostEqual(measure.swing_pp(t, v), 0.5, delta=0.5e-3)
        t, v = logistic_burst(af=0.3)
        self.assertAlmostEqual(measure.swing_pp(t, v, cycles=20), 0.6, delta=1e-3)
        t, v = sine(t_end=1e-9)
        with self.assertRaises(ValueError):
            measure.swing_pp(t, v, cycles=20)


class Misc(unittest.TestCase):
    def test_first_rise(self):
        t = np.linspace(0, 10e-9, 10001)
        v = np.clip((t - 2e-9) / 4e-9, 0, 1)  # 0 until 2 ns, 1 at 6 ns
        self.assertAlmostEqual(measure.first_rise(t, v, 0.5, 0.0), 4e-9, delta=1e-15)
        self.assertIsNone(measure.first_rise(t, v, 0.5, 5e-9))
        self.assertIsNone(measure.first_rise(t, 1 - v, 0.5, 0.0))  # falling only
        with self.assertRaises(ValueError):
            measure.first_rise([], [], 0.5, 0.0)

    def test_settle_ppm(self):
        self.assertAlmostEqual(measure.settle_ppm(9.0009e9, 9e9), 100.0, places=6)
        self.assertAlmostEqual(measure.settle_ppm(8.9991e9, 9e9), 100.0, places=6)
        for a, b in ((0, 9e9), (9e9, 0), (-1, 9e9), (float("nan"), 9e9), (None, 9e9)):
            with self.subTest(a=a, b=b), self.assertRaises(ValueError):
                measure.settle_ppm(a, b)

    def test_error_pct(self):
        self.assertAlmostEqual(measure.error_pct(9.18e9, 9e9), 2.0, places=9)
        self.assertAlmostEqual(measure.error_pct(8.82e9, 9e9), 2.0, places=9)
        with self.assertRaises(ValueError):
            measure.error_pct(9e9, 0)
        with self.assertRaises(ValueError):
            measure.error_pct(float("nan"), 9e9)

    def test_overlap_pct(self):
        # centres 9.2 and 8.95: step 0.25; overlap 9.1 - 9.0 = 0.1 -> 40%
        self.assertAlmostEqual(measure.overlap_pct((9.0, 9.4), (8.8, 9.1)), 40.0, places=9)
        # a gap: centres 9.4 and 8.95, step 0.45; 9.1 - 9.2 = -0.1 -> -22.2%
        self.assertAlmostEqual(measure.overlap_pct((9.2, 9.6), (8.8, 9.1)), -100 * 0.1 / 0.45, places=9)
        with self.assertRaises(ValueError):  # codes swapped
            measure.overlap_pct((8.8, 9.1), (9.0, 9.4))
        with self.assertRaises(ValueError):  # fmin > fmax
            measure.overlap_pct((9.4, 9.0), (8.8, 9.1))
        with self.assertRaises(ValueError):
            measure.overlap_pct((9.0, 9.4), (9.1, 8.8))
        with self.assertRaises(ValueError):
            measure.overlap_pct((9.0, 9.4), None)

    def test_worst(self):
        self.assertEqual(measure.worst_max([3.0, 7.0, 5.0]), (7.0, 1))
        self.assertEqual(measure.worst_max([7.0, 3.0, 5.0]), (7.0, 0))
        self.assertEqual(measure.worst_max([5.0, 3.0, 7.0]), (7.0, 2))
        self.assertEqual(measure.worst_min([3.0, 7.0, 5.0]), (3.0, 0))
        self.assertEqual(measure.worst_min([7.0, 5.0, 3.0]), (3.0, 2))
        self.assertEqual(measure.worst_min([-1.0, -4.0, 2.0]), (-4.0, 1))
        for bad in ([], None, [1.0, float("nan")], [1.0, "x"]):
            with self.subTest(bad=bad):
                with self.assertRaises(ValueError):
                    measure.worst_max(bad)
                with self.assertRaises(ValueError):
                    measure.worst_min(bad)


class BandCentre(unittest.TestCase):
    # a 2 MHz grid set off by 0.7 MHz, so that no edge or hump falls on a sample
    f = np.arange(15.0007e9, 40e9, 2e6)
    f0 = 9e9  # window 21.6 .. 32.4 GHz
    f1, f2, g = 25.2e9, 28.8e9, 0.6e9

    def two(self, a1, a2):
        return np.maximum(lorentz(self.f, self.f1, self.g, a1), lorentz(self.f, self.f2, self.g, a2))

    def check(self, band, lower, upper, peak_f, humps):
        self.assertAlmostEqual(band.lower, lower, delta=0.1e6)
        self.assertAlmostEqual(band.upper, upper, delta=0.1e6)
        self.assertAlmostEqual(band.centre, 0.5 * (lower + upper), delta=0.1e6)
        self.assertAlmostEqual(band.peak[0], peak_f, delta=1e6)
        self.assertEqual(len(band.humps), len(humps))
        for (hf, hm), (ef, em) in zip(band.humps, humps):
            self.assertAlmostEqual(hf, ef, delta=0.1e6)
            self.assertAlmostEqual(hm, em, delta=1e-5)

    def test_equal_humps(self):
        b = measure.band_centre(self.f, self.two(1.0, 1.0), self.f0)
        self.check(b, self.f1 - self.g, self.f2 + self.g, b.peak[0], [(self.f1, 1.0), (self.f2, 1.0)])
        self.assertAlmostEqual(b.centre, 27e9, delta=0.1e6)

    def test_bigger_hump_first(self):
        # upper edge from the 0.8 hump: 0.8 / sqrt(1 + x^2) = 1 / sqrt(2)
        x = math.sqrt(2 * 0.8 ** 2 - 1)
        b = measure.band_centre(self.f, self.two(1.0, 0.8), self.f0)
        self.check(b, self.f1 - self.g, self.f2 + x * self.g, self.f1, [(self.f1, 1.0), (self.f2, 0.8)])

    def test_bigger_hump_last(self):
        x = math.sqrt(2 * 0.8 ** 2 - 1)
        b = measure.band_centre(self.f, self.two(0.8, 1.0), self.f0)
        self.check(b, self.f1 - x * self.g, self.f2 + self.g, self.f2, [(self.f1, 0.8), (self.f2, 1.0)])

    def test_single_peak(self):
        b = measure.band_centre(self.f, lorentz(self.f, 27.3e9, 1e9, 5.0), self.f0)
        self.check(b, 26.3e9, 28.3e9, 27.3e9, [(27.3e9, 5.0)])

    def test_raises(self):
        with self.assertRaises(ValueError):  # empty
            measure.band_centre([], [], self.f0)
        with self.assertRaises(ValueError):  # maximum on the window edge
            measure.band_centre(self.f, lorentz(self.f, 34e9, 0.6e9), self.f0)
        with self.assertRaises(ValueError):  # band not closed inside the window
            measure.band_centre(self.f, lorentz(self.f, 27e9, 6e9), self.f0)
        with self.assertRaises(ValueError):  # NaN
            m = self.two(1.0, 1.0)
            m[100] = np.nan
            measure.band_centre(self.f, m, self.f0)
        with self.assertRaises(ValueError):  # unequal lengths
            measure.band_centre(self.f, self.two(1.0, 1.0)[:-1], self.f0)


class PeakNear(unittest.TestCase):
    f = np.arange(5e9, 40e9, 20e6)

    def test_lorentzian_between_samples(self):
        fp = 18.137e9  # 7 MHz off the 20 MHz grid
        got = measure.peak_near(self.f, lorentz(self.f, fp, 0.5e9), 18e9)
        self.assertAlmostEqual(got / fp, 1.0, delta=1e-4)

    def test_highest_inside_window(self):
        fp = 18.137e9
        mag = lorentz(self.f, fp, 0.5e9) + lorentz(self.f, 30e9, 0.5e9, 5.0) + lorentz(self.f, 15e9, 0.3e9, 0.5)
        got = measure.peak_near(self.f, mag, 18e9)
        self.assertAlmostEqual(got / fp, 1.0, delta=2e-4)

    def test_no_local_maximum_raises(self):
        mag = lorentz(self.f, 30e9, 0.5e9, 5.0)  # only a skirt in 13.5 .. 22.5 GHz
        with self.assertRaises(ValueError):
            measure.peak_near(self.f, mag, 18e9)
        with self.assertRaises(ValueError):
            measure.peak_near([], [], 18e9)


if __name__ == "__main__":
    unittest.main()
