# ==========================================================================
# test_merge_fingers.py   merged fingers of an extracted netlist
# ==========================================================================
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import merge_fingers  # noqa: E402

CELL = """* ortank_core extracted by Magic
.subckt cell A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u
X1 S G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.13u
X2 B G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u
Cw0 A B 1.5e-15
.ends
"""


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


class Merge(unittest.TestCase):
    def test_mirrored_fingers_merge_with_their_totals(self):
        out = merge_fingers.merge(CELL.splitlines())
        found = devices(out)
        self.assertEqual(len(found), 2)
        pair = [line for line in found if "w=2u" in line]
        self.assertEqual(len(pair), 1)
        p = params(pair[0])
        self.assertEqual(p["m"], "2")
        # drain A: X0's ad (1p) and X1's as (5p); source S: 2p and 3p
        terminals = pair[0].split()[1:5]
        drain_is_a = terminals[0] == "A"
        ad, as_ = float(p["ad"]), float(p["as"])
        self.assertAlmostEqual((ad if drain_is_a else as_) * 2, 6e-12, delta=1e-18)
        self.assertAlmostEqual((as_ if drain_is_a else ad) * 2, 5e-12, delta=1e-18)

    def test_other_sizes_stay_apart(self):
        found = devices(merge_fingers.merge(CELL.splitlines()))
        single = [line for line in found if "w=4u" in line]
        self.assertEqual(len(single), 1)
        self.assertEqual(params(single[0])["m"], "1")

    def test_capacitors_copied(self):
        out = merge_fingers.merge(CELL.splitlines())
        self.assertIn("Cw0 A B 1.5e-15", out)

    def test_device_with_m_fails(self):
        text = CELL.replace("l=0.13u\nX1", "l=0.13u m=2\nX1")
        with self.assertRaises(ValueError):
            merge_fingers.merge(text.splitlines())

    def test_missing_ends_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(CELL.replace(".ends\n", "").splitlines())

    def test_not_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            src = os.path.join(folder, "in.spice")
            with open(src, "w") as fh:
                fh.write(CELL.replace("extracted by Magic", "written by hand"))
            with self.assertRaises(SystemExit):
                merge_fingers.main(["merge_fingers.py", src, os.path.join(folder, "out.spice")])


if __name__ == "__main__":
    unittest.main()
