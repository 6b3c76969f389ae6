# ==========================================================================
# test_stress.py   known-answer tests of the device stress figure
# ==========================================================================

import os
import tempfile
import unittest

import numpy as np

from ortank import stress

T = np.linspace(0.0, 10e-9, 2001)


def nodes_of(devices=stress.DEVICES):
    names = []
    for _, drain, gate, source in devices:
        for node in (drain, gate, source):
            if node not in names:
                names.append(node)
    return names


def quiet(level=0.0):
    return {node: np.full_like(T, level) for node in nodes_of()}


def write_named(folder, t, vectors, name="stress.txt", header=True):
    path = os.path.join(folder, name)
    keys = list(vectors)
    with open(path, "w", encoding="utf-8") as fh:
        if header:
            fh.write(" ".join(["time"] + [f"v({k})" for k in keys]) + "\n")
        np.savetxt(fh, np.column_stack([t] + [vectors[k] for k in keys]), fmt="%.12e")
    return path


class Peaks(unittest.TestCase):
    def test_gate_drain_of_pair(self):
        # TN at 0.9 V peak against TP at -0.9 V peak: 1.8 V across gate and drain
        vectors = quiet(0.6)
        phase = 2 * np.pi * 9e9 * T
        vectors["xdut.tp"] = 0.6 - 0.9 * np.sin(phase)
        vectors["xdut.tn"] = 0.6 + 0.9 * np.sin(phase)
        found = stress.peaks(T, vectors, [(1e-9, 9e-9)])
        top = stress.worst(found)
        self.assertIn(top.device, ("xpp1", "xpp2", "xpn1", "xpn2"))
        self.assertEqual(top.terminals, "gd")
        self.assertAlmostEqual(top.volts, 1.8, delta=1e-3)

    def test_sign_does_not_matter(self):
        # a gate 1.2 V below its source is as stressed as one 1.2 V above it
        for level in (1.2, -1.2):
            with self.subTest(level=level):
                vectors = quiet()
                vectors["xdut.xcore.vgp"] = np.full_like(T, level)
                top = stress.worst(stress.peaks(T, vectors, [(0.0, 10e-9)]))
                self.assertEqual(top.device, "xvarp")
                self.assertAlmostEqual(top.volts, 1.2, delta=1e-9)

    def test_worst_in_both_orders(self):
        for first, second in ((1.1, 1.4), (1.4, 1.1)):
            with self.subTest(first=first, second=second):
                vectors = quiet()
                vectors["xdut.xcore.ba0"] = np.full_like(T, first)
                vectors["xdut.xcore.ba3"] = np.full_like(T, second)
                top = stress.worst(stress.peaks(T, vectors, [(0.0, 10e-9)]))
                self.assertAlmostEqual(top.volts, 1.4, delta=1e-9)
                self.assertEqual(top.device, "xsw0" if first > second else "xsw3")

    def test_window_excludes_a_spike(self):
        vectors = quiet()
        vectors["outn"] = np.where((T > 0.5e-9) & (T < 0.6e-9), 2.0, 0.3)
        top = stress.worst(stress.peaks(T, vectors, [(1e-9, 10e-9)]))
        self.assertAlmostEqual(top.volts, 0.3, delta=1e-9)

    def test_missing_node(self):
        vectors = quiet()
        del vectors["xdut.xsrcn.nb3"]
        with self.assertRaises(ValueError):
            stress.peaks(T, vectors, [(0.0, 10e-9)])

    def test_window_outside_record(self):
        with self.assertRaises(ValueError):
            stress.peaks(T, quiet(), [(5e-9, 12e-9)])

    def test_no_window(self):
        with self.assertRaises(ValueError):
            stress.peaks(T, quiet(), [])


class ReadNamed(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def test_names_without_v(self):
        path = write_named(self.folder, T, {"xdut.tp": np.ones_like(T), "vssm": np.zeros_like(T)})
        t, vectors = stress.read_named(path)
        self.assertEqual(sorted(vectors), ["vssm", "xdut.tp"])
        self.assertTrue(np.all(vectors["xdut.tp"] == 1.0))

    def test_no_header(self):
        path = write_named(self.folder, T, {"xdut.tp": np.ones_like(T)}, header=False)
        with self.assertRaises(ValueError):
            stress.read_named(path)

    def test_garbled_value(self):
        path = write_named(self.folder, T[:4], {"xdut.tp": np.ones(4)})
        with open(path, "a", encoding="utf-8") as fh:
            fh.write("1.0e-9 volts\n")
        with self.assertRaises(ValueError):
            stress.read_named(path)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            stress.read_named(os.path.join(self.folder, "stress.txt"))


if __name__ == "__main__":
    unittest.main()
