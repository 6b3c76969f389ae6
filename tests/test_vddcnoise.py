# ==========================================================================
# test_vddcnoise.py   VDDC noise reader, pushing and supply phase noise
# ==========================================================================
import contextlib
import io
import math
import os
import tempfile
import unittest

import numpy as np

from ortank import benchpost, pnbench, pushing, vddcnoise
from tests.test_isf import ngspice_in

KT4 = 4 * 1.380649e-23 * 300.15    # ngspice's 27 C


def divider(folder):
    """tests/cases/noise_divider.sp: the raw files of both analyses."""
    code, log = ngspice_in(folder, "noise_divider.sp")
    if code != 0:
        raise AssertionError(log[-2000:])
    return os.path.join(folder, "divider.raw"), os.path.join(folder, "divider_swapped.raw")


def pole(f):
    return 1.0 / np.sqrt(1.0 + (f / 1e6) ** 2)


# --------------------------------------------------------------------------
# known answers


class Divider(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        first, swapped = divider(cls.folder.name)
        cls.noise = vddcnoise.Noise(first)
        cls.swapped = vddcnoise.Noise(swapped)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_total_is_parallel_resistance(self):
        want = math.sqrt(KT4 * 750.0)
        self.assertAlmostEqual(self.noise.density(1e3) / want, 1.0, delta=0.002)
        # between sweep points, beyond the pole
        for offset in (1.5e6, 10e6):
            self.assertAlmostEqual(self.noise.density(offset) / (want * pole(offset)), 1.0, delta=0.01)

    def test_devices_and_order(self):
        self.assertEqual(sorted(self.noise.devices), ["ra", "rb"])
        top = self.noise.largest(1e6)
        self.assertEqual([name for name, _ in top], ["ra", "rb"])
        self.assertAlmostEqual(top[0][1] / top[1][1], math.sqrt(3.0), delta=0.005)
        top = self.swapped.largest(1e6)
        self.assertEqual([name for name, _ in top], ["rb", "ra"])
        self.assertAlmostEqual(top[0][1] / top[1][1], math.sqrt(3.0), delta=0.005)

    def test_top_count(self):
        self.assertEqual(len(self.noise.largest(1e6, count=1)), 1)
        self.assertEqual(len(self.noise.largest(1e6, count=5)), 2)

    def test_offset_outside_sweep_fails(self):
        with self.assertRaises(ValueError):
            self.noise.density(1e9)


class Names(unittest.TestCase):
    def test_totals(self):
        names = ["frequency", "inoise_spectrum", "onoise_n.xdut.xdriver.xfb.nsg13_lv_pmos",
                 "onoise_n.xdut.xdriver.xfb.nsg13_lv_pmos_flicker",
                 "onoise_n.xdut.xdriver.xfb.nsg13_lv_pmos_flicker",
                 "onoise_n.xdut.xdriver.xfb.nsg13_lv_pmos_idid", "onoise_r.xdut.rwh",
                 "onoise_r.xdut.rwh_thermal", "onoise_riref", "onoise_riref_1overf", "onoise_spectrum"]
        totals = vddcnoise.device_totals(names)
        self.assertEqual(totals, ["onoise_n.xdut.xdriver.xfb.nsg13_lv_pmos", "onoise_r.xdut.rwh", "onoise_riref"])
        self.assertEqual([vddcnoise.label(n) for n in totals], ["xdriver.xfb", "rwh", "riref"])
        self.assertEqual(vddcnoise.label("onoise_n.xdut.xbias.xstrap.nr1"), "xbias.xstrap")


# --------------------------------------------------------------------------
# garbled input


class Garbled(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        path, _ = divider(self.folder.name)
        with open(path) as fh:
            self.text = fh.read()

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        path = os.path.join(self.folder.name, "garbled.raw")
        with open(path, "w") as fh:
            fh.write(text)
        return vddcnoise.Noise(path)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            vddcnoise.Noise(os.path.join(self.folder.name, "none.raw"))

    def test_truncated(self):
        with self.assertRaises(ValueError):
            self.read(self.text[: len(self.text) // 2])

    def test_no_values(self):
        with self.assertRaises(ValueError):
            self.read(self.text[: self.text.index("Values:")])

    def test_non_numeric(self):
        lines = self.text.splitlines()
        lines[-3] = "\tnan"
        with self.assertRaises(ValueError):
            self.read("\n".join(lines))
        lines[-3] = "\toops"
        with self.assertRaises(ValueError):
            self.read("\n".join(lines))

    def test_parts_do_not_add_up(self):
        # double rb's part at one point
        lines = self.text.splitlines()
        start = lines.index("Values:") + 1
        row = start + 9 * 10 + 5
        value = float(lines[row])
        lines[row] = f"\t{2 * value:.15e}"
        with self.assertRaises(ValueError):
            self.read("\n".join(lines))

    def test_other_plot(self):
        with self.assertRaises(ValueError):
            self.read(self.text.replace("Noise Spectral Density Curves", "Integrated Noise"))


# --------------------------------------------------------------------------
# pushing and the supply's phase noise


class Pushing(unittest.TestCase):
    def test_known_answer_either_order(self):
        k = pushing.pushing((1.10, 1.14), (9.20e9, 9.18e9))
        self.assertAlmostEqual(k / -500e6, 1.0, places=9)
        self.assertAlmostEqual(pushing.pushing((1.14, 1.10), (9.18e9, 9.20e9)) / k, 1.0, places=9)

    def test_bad_points_fail(self):
        with self.assertRaises(ValueError):
            pushing.pushing((1.1, 1.1), (9.2e9, 9.18e9))
        with self.assertRaises(ValueError):
            pushing.pushing((1.1, 1.14), (float("nan"), 9.18e9))
        with self.assertRaises(ValueError):
            pushing.pushing((1.1, 1.14), (0.0, 9.18e9))

    def test_supply_phase_noise(self):
        # 450 MHz/V and 19 nV/rtHz: (450e6 * 19e-9)^2 / (2 * 1e12)
        want = 10 * math.log10((450e6 * 19e-9) ** 2 / 2e12)
        self.assertAlmostEqual(pushing.supply_phase_noise(-450e6, 19e-9, 1e6), want, places=6)
        self.assertAlmostEqual(want, -104.37, delta=0.01)
        # twice the noise is 6 dB, ten times the offset 20 dB
        self.assertAlmostEqual(pushing.supply_phase_noise(450e6, 38e-9, 1e6) - want, 6.02, delta=0.01)
        self.assertAlmostEqual(pushing.supply_phase_noise(450e6, 19e-9, 10e6) - want, -20.0, places=6)
        with self.assertRaises(ValueError):
            pushing.supply_phase_noise(0.0, 19e-9, 1e6)
        with self.assertRaises(ValueError):
            pushing.supply_phase_noise(450e6, float("inf"), 1e6)

    def test_noise_deck_takes_the_code(self):
        setup = pnbench.Setup("/tmp", "/tmp/header.spice", "/tmp/cells.spice", 15, 1.26, 105.0, "fast")
        deck = pushing.noise_deck(setup)
        self.assertNotIn("$ROOT/benches/ports.inc", deck)
        self.assertLess(deck.index(".param code=8 vtune=0.6 warm=1"), deck.index(".param code=15"))
        self.assertLess(deck.index("echo vddc_noise-done"), deck.index(".endc"))
        self.assertIn("noise v(xdut.vddc) vsupply dec 10 1k 10g 1", deck)


class NoisePoint(unittest.TestCase):
    def test_checks(self):
        good = {"vdd": 1.2, "vddc": 1.1235, "vddc_again": 1.1235, "done": 1.19}
        benchpost.check_noise_point(good)
        with self.assertRaises(ValueError):
            benchpost.check_noise_point(dict(good, done=0.01))
        with self.assertRaises(ValueError):
            benchpost.check_noise_point(dict(good, vddc_again=0.27))
        with self.assertRaises(KeyError):
            benchpost.check_noise_point({"vdd": 1.2, "vddc": 1.12})

    def test_post_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            first, _ = divider(folder)
            os.rename(first, os.path.join(folder, "vddc_noise.raw"))
            with open(os.path.join(folder, "bench.txt"), "w") as fh:
                fh.write("vdd=1.2 vddc=1.1235 hg=0.6 nbias=0.4 done=1.19\nvddc_again=1.1235\n")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                benchpost.vddc_noise(folder)
        lines = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
        want = math.sqrt(KT4 * 750.0) * pole(1e6) * 1e9
        self.assertAlmostEqual(float(lines["vddc_1m_nv"]) / want, 1.0, delta=0.01)
        self.assertIn("ra", out.getvalue())


if __name__ == "__main__":
    unittest.main()
