# ==============================================================================
# test_push.py    Known-answer tests of the push post script
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post", "push.py")
CODES = (0, 4, 7)
STEP = 5e-12
F_NOMINAL = 5.0e9
DV = 0.05

SCHEDULE = """* synthetic push schedule
.param dv      = 50m
.param t_start = 0
.param t_point = 60n
.param t_vreg  = 20n
.param t_vdd   = 40n
"""


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def record(path, steps):
    """vd whose frequency steps by steps[k] = (by_vreg, by_vdd) in Hz/V at each point."""
    lines = ["time vd"]
    phase, t = 0.0, 0.0
    while t <= 180e-9:
        point = min(int(t / 60e-9), 2)
        local = t - 60e-9 * point
        by_vreg, by_vdd = steps[point]
        f = F_NOMINAL
        if local >= 20e-9:
            f += by_vreg * DV
        if local >= 40e-9:
            f += by_vdd * DV
        lines.append("%.6e %.6e" % (t, 0.8 * math.sin(phase)))
        phase += 2 * math.pi * f * STEP
        t += STEP
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def folder_with(steps_by_code, rejection_db=-40.0, log_extra=""):
    folder = tempfile.mkdtemp(prefix="push_post_")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(SCHEDULE)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        for code in CODES:
            handle.write("psrr_db_%d = %g\n" % (code, rejection_db))
        handle.write(log_extra)
    for code in CODES:
        record(os.path.join(folder, "push_code%d" % code), steps_by_code[code])
    return folder


def run_post(folder):
    result = subprocess.run([sys.executable, POST], env=dict(os.environ, SIGNOFF_DIR=folder),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def expected_khz(by_vreg, by_vdd, rejection_db=-40.0):
    gain = 10 ** (rejection_db / 20)
    return 0.02 * (gain * abs(by_vreg) + abs(by_vdd)) / 2 / 1e3


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class PushPostTest(unittest.TestCase):

    def setUp(self):
        self.folders = []

    def tearDown(self):
        for folder in self.folders:
            shutil.rmtree(folder, ignore_errors=True)

    def make(self, *args, **kwargs):
        folder = folder_with(*args, **kwargs)
        self.folders.append(folder)
        return folder

    def test_known_answer(self):
        steps = {code: [(200e6, 40e6)] * 3 for code in CODES}
        code, figures = run_post(self.make(steps))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6), 1.0, delta=0.02)
        self.assertAlmostEqual(figures["dfdvreg_mhz_per_v"] / 200.0, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["dfdvdd_mhz_per_v"] / 40.0, 1.0, delta=0.02)

    def test_sign_of_pushing_does_not_cancel(self):
        steps = {code: [(-200e6, 40e6)] * 3 for code in CODES}
        code, figures = run_post(self.make(steps))
        self.assertEqual(code, 0)
        self.assertLess(figures["dfdvreg_mhz_per_v"], 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6), 1.0, delta=0.02)

    def test_worst_point_in_both_orders(self):
        small, large = (50e6, 10e6), (400e6, 80e6)
        for order in ((small, large, small), (large, small, small), (small, small, large)):
            steps = {code: list(order) for code in CODES}
            code, figures = run_post(self.make(steps))
            self.assertEqual(code, 0)
            self.assertEqual(int(figures["worst_point"]), order.index(large))
            self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(*large), 1.0, delta=0.02)

    def test_worst_code_in_both_orders(self):
        small, large = [(50e6, 10e6)] * 3, [(400e6, 80e6)] * 3
        for worst in CODES:
            steps = {code: large if code == worst else small for code in CODES}
            code, figures = run_post(self.make(steps))
            self.assertEqual(code, 0)
            self.assertEqual(int(figures["worst_code"]), worst)

    def test_missing_record_fails(self):
        folder = self.make({code: [(200e6, 40e6)] * 3 for code in CODES})
        os.remove(os.path.join(folder, "push_code4"))
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_record_fails(self):
        folder = self.make({code: [(200e6, 40e6)] * 3 for code in CODES})
        with open(os.path.join(folder, "push_code7"), "a") as handle:
            handle.write("1.9e-7 nan_value\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_missing_rejection_fails(self):
        folder = self.make({code: [(200e6, 40e6)] * 3 for code in CODES})
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("psrr_db_0 = -40\npsrr_db_4 = -40\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_rejection_fails(self):
        folder = self.make({code: [(200e6, 40e6)] * 3 for code in CODES},
                           log_extra="psrr_db_4 = -4o\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
