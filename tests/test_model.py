# ==========================================================================
# test_model.py   known-answer tests of the VCO model and its bench
# ==========================================================================

import math
import os
import shutil
import tempfile
import unittest

import numpy as np

from ortank import model, modelbench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def coupled_pair(freq, l1, l2, k, z2):
    """Admittance at L1 of a coupled pair whose secondary is closed by z2."""
    w = 2 * math.pi * np.asarray(freq)
    m = k * math.sqrt(l1 * l2)
    return 1.0 / (1j * w * l1 + (w * m) ** 2 / (1j * w * l2 + z2))


# --------------------------------------------------------------------------
# fundamentals and large-signal admittance


class Fundamental(unittest.TestCase):
    def drive(self, step=2e-12, jitter=0.0, stop=1e-9):
        t = np.arange(0.0, stop + 1e-15, step)
        if jitter:
            rng = np.random.default_rng(7)
            t[1:-1] += rng.uniform(-jitter, jitter, t.size - 2) * step
        return t

    def test_known_capacitance_and_conductance(self):
        # 120 fF and 2.5 mS at 9.2 GHz, 1.3 V, with a DC term and harmonics
        freq, amp, c, g = 9.2e9, 1.3, 120e-15, 2.5e-3
        for jitter in (0.0, 0.3):
            with self.subTest(jitter=jitter):
                t = self.drive(jitter=jitter)
                w = 2 * math.pi * freq
                v = amp * np.sin(w * t)
                i = g * v + c * amp * w * np.cos(w * t) + 0.4e-3 * np.sin(3 * w * t + 0.3) + 1e-3
                y = model.admittance(t, i, v, freq, 2)
                self.assertAlmostEqual(model.capacitance(y, freq) / c, 1.0, delta=2e-3)
                self.assertAlmostEqual(model.conductance(y) / g, 1.0, delta=2e-3)
                self.assertAlmostEqual(abs(model.fundamental(t, v, freq, 2)) / amp, 1.0, delta=2e-3)

    def test_signs(self):
        # a negative conductance and a current lagging the voltage (an
        # inductor's) keep their signs
        freq, amp = 9e9, 1.0
        t = self.drive()
        w = 2 * math.pi * freq
        v = amp * np.sin(w * t)
        i = -3e-3 * v - amp / (w * 1e-9) * np.cos(w * t)
        y = model.admittance(t, i, v, freq, 2)
        self.assertAlmostEqual(model.conductance(y) / -3e-3, 1.0, delta=2e-3)
        self.assertAlmostEqual(model.capacitance(y, freq) * (w ** 2) * 1e-9, -1.0, delta=2e-3)

    def test_window_end(self):
        # the same part before and after a step of its capacitance
        freq, amp = 9e9, 1.0
        t = self.drive(stop=2e-9)
        w = 2 * math.pi * freq
        v = amp * np.sin(w * t)
        c = np.where(t < 1e-9, 100e-15, 150e-15)
        i = c * amp * w * np.cos(w * t)
        early = model.admittance(t, i, v, freq, 2, end=0.9e-9)
        late = model.admittance(t, i, v, freq, 2)
        self.assertAlmostEqual(model.capacitance(early, freq) / 100e-15, 1.0, delta=2e-3)
        self.assertAlmostEqual(model.capacitance(late, freq) / 150e-15, 1.0, delta=2e-3)

    def test_bad_records_raise(self):
        t = self.drive()
        v = np.sin(2 * math.pi * 9e9 * t)
        with self.assertRaises(ValueError):
            model.fundamental(t[:40], v[:40], 9e9, 2)       # shorter than two periods
        with self.assertRaises(ValueError):
            model.fundamental(t[::10], v[::10], 9e9, 2)     # 5.6 points a period
        bad = v.copy()
        bad[100] = np.nan
        with self.assertRaises(ValueError):
            model.fundamental(t, bad, 9e9, 2)
        with self.assertRaises(ValueError):
            model.fundamental(t[::-1], v, 9e9, 2)
        with self.assertRaises(ValueError):
            model.fundamental(t, v, 0.0, 2)
        with self.assertRaises(ValueError):
            model.fundamental(t, v, 9e9, 2, end=2e-9)
        with self.assertRaises(ValueError):
            model.admittance(t, v, np.zeros_like(v), 9e9, 2)


# --------------------------------------------------------------------------
# L1 and the resonance


class Inductance(unittest.TestCase):
    def test_shorted_secondary(self):
        # L_eff of a coupled pair with the secondary shorted is L1 (1 - k^2)
        for k in (0.25, 0.5):
            with self.subTest(k=k):
                y = coupled_pair(9e9, 0.62e-9, 0.0293e-9, k, 0.0)
                ind = model.inductor(y, 9e9)
                self.assertAlmostEqual(ind.series_h / (0.62e-9 * (1 - k * k)), 1.0, delta=1e-9)
                self.assertAlmostEqual(ind.series_ohm, 0.0, delta=1e-9)

    def test_secondary_on_a_capacitor(self):
        # below the secondary's own resonance its load looks inductive, and
        # L_eff = L1 - (w M)^2 / (w (w L2 - 1 / (w C2)))
        freq, l1, l2, k, c2 = 9e9, 0.62e-9, 0.067e-9, 0.25, 0.5e-12
        w = 2 * math.pi * freq
        x2 = w * l2 - 1 / (w * c2)
        m = k * math.sqrt(l1 * l2)
        want = l1 - (w * m) ** 2 / (w * x2)
        ind = model.inductor(coupled_pair(freq, l1, l2, k, 1 / (1j * w * c2)), freq)
        self.assertAlmostEqual(ind.series_h / want, 1.0, delta=1e-9)
        self.assertGreater(ind.series_h, l1)

    def test_series_and_parallel(self):
        # 0.62 nH with 2.922 ohm: Q 12 at 9 GHz, L_p = L (1 + 1/Q^2), G = 1/(R (1 + Q^2))
        freq, l, r = 9e9, 0.62e-9, 2.922
        w = 2 * math.pi * freq
        q = w * l / r
        ind = model.inductor(1 / (r + 1j * w * l), freq)
        self.assertAlmostEqual(ind.series_h / l, 1.0, delta=1e-12)
        self.assertAlmostEqual(ind.series_ohm / r, 1.0, delta=1e-12)
        self.assertAlmostEqual(ind.parallel_h / (l * (1 + 1 / q ** 2)), 1.0, delta=1e-12)
        self.assertAlmostEqual(ind.parallel_s * r * (1 + q * q), 1.0, delta=1e-12)
        with self.assertRaises(ValueError):
            model.inductor(1j * w * 1e-12, freq)            # a capacitor
        with self.assertRaises(ValueError):
            model.inductor(complex(np.nan, 0), freq)

    def test_ideal_lc_frequency(self):
        # 0.62 nH against 504.4 fF resonates at 9 GHz, and 4 times the
        # capacitance halves it
        freq = np.linspace(3e9, 14e9, 221)
        s = model.sweep(freq, 1 / (1j * 2 * math.pi * freq * 0.62e-9))
        c = 1 / ((2 * math.pi * 9e9) ** 2 * 0.62e-9)
        self.assertAlmostEqual(model.resonance(s, c) / 9e9, 1.0, delta=1e-5)
        self.assertAlmostEqual(model.resonance(s, 4 * c) / 4.5e9, 1.0, delta=1e-5)

    def test_lossy_lc_frequency(self):
        # with loss the tank resonates with L_p, 1/(2 pi sqrt(L (1 + 1/Q^2) C))
        l, r, c = 0.62e-9, 2.922, 480e-15
        freq = np.linspace(7e9, 12e9, 101)
        s = model.sweep(freq, 1 / (r + 2j * math.pi * freq * l))
        f0 = model.resonance(s, c)
        q = 2 * math.pi * f0 * l / r
        self.assertAlmostEqual(f0 * 2 * math.pi * math.sqrt(l * (1 + 1 / q ** 2) * c), 1.0, delta=1e-5)

    def test_resonance_outside_the_sweep_raises(self):
        freq = np.linspace(8e9, 10e9, 41)
        s = model.sweep(freq, 1 / (1j * 2 * math.pi * freq * 0.62e-9))
        with self.assertRaises(ValueError):
            model.resonance(s, 2e-12)
        with self.assertRaises(ValueError):
            model.resonance(s, -400e-15)
        with self.assertRaises(ValueError):
            model.at(s, 11e9)
        with self.assertRaises(ValueError):
            model.sweep(freq[::-1], s.y)


# --------------------------------------------------------------------------
# amplitude balance


def settle(law, g_loss, start, steps=8):
    history = []
    amp = start
    for _ in range(steps):
        history.append(model.Balance(amp, law(amp), g_loss))
        nxt = model.next_amplitude(history)
        if abs(nxt / amp - 1) < 1e-6:
            return nxt, len(history)
        amp = nxt
    return amp, len(history)


class AmplitudeBalance(unittest.TestCase):
    def test_cubic_core(self):
        # i = -g1 v + g3 v^3 has G(A) = -g1 + 3/4 g3 A^2, so against G_loss
        # the amplitude is sqrt(4 (g1 - G_loss) / (3 g3))
        g1, g3, g_loss = 6e-3, 2e-3, 2e-3
        want = math.sqrt(4 * (g1 - g_loss) / (3 * g3))
        for start in (0.6 * want, 1.4 * want):
            with self.subTest(start=start):
                amp, steps = settle(lambda a: -g1 + 0.75 * g3 * a * a, g_loss, start)
                self.assertAlmostEqual(amp / want, 1.0, delta=1e-4)
                self.assertLessEqual(steps, 7)

    def test_switched_core(self):
        # a current I0 switched hard has a fundamental 4 I0 / pi, so the
        # amplitude is 4 I0 / (pi G_loss)
        i0, g_loss = 3e-3, 2.2e-3
        want = 4 * i0 / (math.pi * g_loss)
        for start in (0.7 * want, 1.3 * want):
            with self.subTest(start=start):
                amp, _ = settle(lambda a: -4 * i0 / (math.pi * a), g_loss, start)
                self.assertAlmostEqual(amp / want, 1.0, delta=1e-4)

    def test_first_step(self):
        # the first step follows the STEEPNESS law both ways, and a core with
        # no gain steps down
        for ratio in (1.3, 0.8):
            with self.subTest(ratio=ratio):
                nxt = model.next_amplitude([model.Balance(1.2, -ratio * 2e-3, 2e-3)])
                self.assertAlmostEqual(nxt / 1.2, ratio ** (1 / model.STEEPNESS), delta=1e-12)
        self.assertAlmostEqual(model.next_amplitude([model.Balance(1.2, 1e-3, 2e-3)]), 0.96, delta=1e-12)

    def test_bad_history_raises(self):
        with self.assertRaises(ValueError):
            model.next_amplitude([])
        for bad in (model.Balance(0.0, -3e-3, 2e-3), model.Balance(1.0, -3e-3, 0.0),
                    model.Balance(1.0, float("nan"), 2e-3)):
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                model.next_amplitude([bad])


# --------------------------------------------------------------------------
# tuning and the worst error


class Tuning(unittest.TestCase):
    def test_kvco(self):
        vt = [0.2, 0.4, 0.6, 0.8, 1.0]
        f = [9.40e9, 9.33e9, 9.25e9, 9.18e9, 9.16e9]
        self.assertAlmostEqual(model.kvco(vt, f) / -300e6, 1.0, delta=1e-12)
        self.assertAlmostEqual(model.kvco(vt[::-1], f[::-1]) / -300e6, 1.0, delta=1e-12)
        with self.assertRaises(ValueError):
            model.kvco([0.6, 0.6], [9e9, 9.1e9])
        with self.assertRaises(ValueError):
            model.kvco(vt, f[:-1])

    def test_worst_error_both_orders(self):
        self.assertEqual(model.worst_error_pct([9.1e9, 9.0e9], [9.0e9, 9.0e9]), (100 / 90, 0))
        err, k = model.worst_error_pct([9.0e9, 9.1e9], [9.0e9, 9.0e9])
        self.assertAlmostEqual(err, 100 / 90, delta=1e-9)
        self.assertEqual(k, 1)
        # a model below the reference counts as much as one above it
        err, k = model.worst_error_pct([8.9e9, 9.05e9], [9.0e9, 9.0e9])
        self.assertEqual(k, 0)
        with self.assertRaises(ValueError):
            model.worst_error_pct([9e9], [9e9, 9e9])
        with self.assertRaises(ValueError):
            model.worst_error_pct([9e9], [0.0])


# --------------------------------------------------------------------------
# the bench's readers and netlist split


# The block and .ac cases are in ngspice's wrdata layout: a 9.2 GHz drive with
# the current of 120 fF in parallel with 2.5 mS, and the impedance of 0.62 nH
# in series with 2.922 ohm. Their generator is not in the repository, so the
# assertions below state their values.
class Readers(unittest.TestCase):
    def test_block_file(self):
        t, cols = modelbench.read_named(case("model_block.txt"), ["p0_vd", "p0_core"])
        y = model.admittance(t, cols["p0_core"], cols["p0_vd"], 9.2e9, 2)
        self.assertAlmostEqual(model.capacitance(y, 9.2e9) / 120e-15, 1.0, delta=2e-3)
        self.assertAlmostEqual(model.conductance(y) / 2.5e-3, 1.0, delta=2e-3)

    def test_block_file_faults(self):
        with self.assertRaises(ValueError):
            modelbench.read_named(case("model_block_garbled.txt"), ["p0_vd", "p0_core"])
        with self.assertRaises(modelbench.BenchError):
            modelbench.read_named(case("model_block.txt"), ["p0_vd", "p0_bank"])
        with self.assertRaises(ValueError):
            modelbench.read_named(case("model_missing.txt"), ["p0_vd"])
        t, cols = modelbench.read_named(case("model_block_short.txt"), ["p0_vd", "p0_core"])
        with self.assertRaises(ValueError):
            model.admittance(t, cols["p0_core"], cols["p0_vd"], 9.2e9, 2)

    def test_ac_file(self):
        f, cols = modelbench.read_complex(case("model_ac.txt"), ["lin_l"])
        ind = model.inductor(model.at(model.sweep(f, cols["lin_l"]), 9e9), 9e9)
        self.assertAlmostEqual(ind.series_h / 0.62e-9, 1.0, delta=1e-6)
        self.assertAlmostEqual(ind.series_ohm / 2.922, 1.0, delta=1e-5)
        with self.assertRaises(ValueError):
            modelbench.read_complex(case("model_ac_short_row.txt"), ["lin_l"])
        with self.assertRaises(modelbench.BenchError):
            modelbench.read_complex(case("model_ac.txt"), ["lin_f"])
        # a transient file has no imaginary columns
        with self.assertRaises(modelbench.BenchError):
            modelbench.read_complex(case("model_block.txt"), ["p0_vd"])

    def test_core_split(self):
        with open(case("model_core.sp"), encoding="utf-8") as fh:
            pins, parts = modelbench.core_part_subckts(fh.read())
        self.assertEqual(pins[:2], ["TP", "TN"])
        names = {part: [l.split()[0] for l in text.splitlines()[1:-1]] for part, text in parts.items()}
        self.assertEqual(names["bank"], ["X54", "X112", "Cw2", "Cw3", "XM0", "Rfloat0"])
        self.assertEqual(names["varactor"], ["X11", "X134", "XM5"])
        self.assertEqual(names["fixed"], ["X40"])
        self.assertEqual(names["wire"], ["Cw0", "Cw1"])
        # the bank's capacitor to the varactor gate goes to ground there
        self.assertIn("Cw2 ba3 VSS 4.4e-16", parts["bank"])
        # the pair and the source wiring belong to no part
        self.assertNotIn("XM1", "".join(parts.values()))
        self.assertNotIn("Cw4", "".join(parts.values()))

    def test_core_split_faults(self):
        with self.assertRaises(modelbench.BenchError):
            modelbench.core_part_subckts("* nothing\n")
        with open(case("model_core.sp"), encoding="utf-8") as fh:
            text = fh.read()
        with self.assertRaises(modelbench.BenchError):
            modelbench.core_part_subckts(text.replace("X40 TP TN", "X40 TP VSS"))
        with self.assertRaises(modelbench.BenchError):
            modelbench.core_part_subckts(text.replace(".ends ortank_core", ""))


class Runs(unittest.TestCase):
    """ngspice runs that fail must raise."""

    def setUp(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH: this test needs it")
        self.work = tempfile.mkdtemp()
        self.env = {"dir": self.work}

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_clean_run(self):
        deck = "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"done=1\" > out.txt\n.endc\n.end\n"
        modelbench.ngspice(self.env, "clean", deck, ["out.txt"])

    def test_error_raises(self):
        deck = "* broken\nv1 a 0 1\nm1 a a 0 0 nomodel\n.control\nop\necho \"done=1\" > out.txt\n.endc\n.end\n"
        with self.assertRaises(modelbench.BenchError):
            modelbench.ngspice(self.env, "broken", deck, ["out.txt"])

    def test_missing_output_raises(self):
        deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(modelbench.BenchError):
            modelbench.ngspice(self.env, "quiet", deck, ["out.txt"])


class PortsText(unittest.TestCase):
    def test_resolves_the_bench_ports(self):
        text = modelbench.ports_text(1.2)
        heads = {line.split()[0].lower() for line in text.splitlines() if line.split()}
        self.assertFalse(heads & {".if", ".else", ".endif"})
        self.assertIn("ven       en_s     0        {vdd}", text)
        self.assertNotIn("tglitch+100p", text)
        self.assertIn(".param warm_q=0", text)


if __name__ == "__main__":
    unittest.main()
