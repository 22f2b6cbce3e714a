# ==============================================================================
# test_merge_fingers.py    Finger merging of an extracted netlist
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import merge_fingers  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "tools", "merge_fingers.py")

NETLIST = """* test
.subckt core d g s b
X1 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u
X2 s g d b sg13_lv_nmos ad=4p pd=9u as=8p ps=11u w=2u l=0.13u
X3 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=3u l=0.13u ng=2
X4 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.4u
X5 d s s b sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u
C1 d s 1.5e-15
X6 d s cap_cmim l=5u w=5u
.ends core
"""


def devices(lines):
    found = {}
    for line in lines:
        mos = merge_fingers.parse_mos(line)
        if mos:
            found[mos[0]] = mos
    return found


class MergeTest(unittest.TestCase):

    def test_known_merge(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines()))
        self.assertEqual(sorted(merged), ["X1", "X4", "X5"])
        _, terminals, _, parameters = merged["X1"]
        self.assertEqual(terminals, ("d", "g", "s", "b"))
        self.assertAlmostEqual(merge_fingers.number(parameters["w"]), 7e-6)
        self.assertEqual(parameters["ng"], "4")
        # source is s: X1 and X3 give their as (2p each), X2 its ad (4p)
        self.assertAlmostEqual(merge_fingers.number(parameters["as"]), 8e-12)
        self.assertAlmostEqual(merge_fingers.number(parameters["ad"]), 10e-12)
        self.assertAlmostEqual(merge_fingers.number(parameters["ps"]), 19e-6)
        self.assertAlmostEqual(merge_fingers.number(parameters["pd"]), 17e-6)

    def test_other_lines_kept(self):
        merged = merge_fingers.merge(NETLIST.splitlines())
        self.assertIn("C1 d s 1.5e-15", merged)
        self.assertIn("X6 d s cap_cmim l=5u w=5u", merged)
        self.assertEqual(merged[-1], ".ends core")

    def test_bad_lines_fail(self):
        for line in ("X1 d g s sg13_lv_nmos w=2u l=0.13u",
                     "X1 d g s b sg13_lv_nmos l=0.13u",
                     "X1 d g s b sg13_lv_nmos w=2u l=0.13u 5",
                     "X1 d g s b sg13_lv_nmos w=2q l=0.13u"):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge([line])

    def test_command_fails_on_missing_or_empty_input(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out.spice")
            missing = subprocess.run([sys.executable, SCRIPT,
                                      os.path.join(folder, "none.spice"), out],
                                     capture_output=True, text=True)
            self.assertNotEqual(missing.returncode, 0)
            empty = os.path.join(folder, "empty.spice")
            open(empty, "w").write("* nothing\n")
            result = subprocess.run([sys.executable, SCRIPT, empty, out],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
