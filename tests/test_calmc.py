# ==============================================================================
# test_calmc.py    Margin and search readout of the cal-mc bench
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from vcomodel import tank  # noqa: E402

spec = importlib.util.spec_from_file_location("calmc", os.path.join(ROOT, "benches", "calmc.py"))
calmc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calmc)

LINES = ["search done 1 fail 0 code 5 time_ns 757.3",
         "range high 5.100000e+09",
         "range low 4.750000e+09",
         "range search 4.900000e+09"]


class Margin(unittest.TestCase):

    def test_low_side_limits(self):
        # 4.70 to 5.05 GHz: 50 MHz above 5.00, 100 MHz below 4.80, of 350
        self.assertAlmostEqual(calmc.margin_pct(4.70e9, 5.05e9), 100 * 50 / 350, places=6)

    def test_high_side_limits(self):
        self.assertAlmostEqual(calmc.margin_pct(4.75e9, 5.10e9), 100 * 50 / 350, places=6)

    def test_short_of_band_is_negative(self):
        self.assertAlmostEqual(calmc.margin_pct(4.85e9, 5.10e9), -100 * 50 / 250, places=6)

    def test_swapped_ends_fail(self):
        with self.assertRaises(tank.ModelError):
            calmc.margin_pct(5.10e9, 4.75e9)


class SearchLines(unittest.TestCase):

    def test_reads_every_field(self):
        found = calmc.read_search(LINES)
        self.assertEqual((found["done"], found["fail"], found["code"]), (1, 0, 5))
        self.assertEqual(found["high"], 5.1e9)
        self.assertEqual(found["low"], 4.75e9)

    def test_missing_line_fails(self):
        with self.assertRaises(tank.ModelError):
            calmc.read_search(LINES[:2])

    def test_garbled_line_fails(self):
        with self.assertRaises(tank.ModelError):
            calmc.read_search(["search done 1 fail 0 code x time_ns 757.3"] + LINES[1:])


class Environment(unittest.TestCase):

    def test_missing_signoff_dir_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        for script in ("calmc.py", "model.py"):
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                                    cwd=ROOT, env=env, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, script)
            self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()
