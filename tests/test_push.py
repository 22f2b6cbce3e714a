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
T_FIRST = 20e-9
T_STATE = 20e-9
T_STOP = T_FIRST + 14 * T_STATE

SCHEDULE = """* synthetic push schedule
.param dv       = 50m
.param t_first  = 20n
.param t_state  = 20n
.param t_window = 10n
.param c2 = 0 c1 = 0 c0 = 0
"""

# (vreg up, vreg down, vdd up, vdd down) in Hz/V
EVEN = (200e6, 200e6, 40e6, 40e6)


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def state_frequencies(slopes):
    """Frequencies of the five states of one point: N, V, VD, D, N."""
    vreg_up, vreg_down, vdd_up, vdd_down = slopes
    f0 = F_NOMINAL
    f1 = f0 + vreg_up * DV
    f2 = f1 + vdd_up * DV
    f3 = f2 - vreg_down * DV
    f4 = f3 - vdd_down * DV
    return [f0, f1, f2, f3, f4]


def record(path, points, dead_state=None, stop=T_STOP):
    """vd whose frequency follows the walk, one slope set per point."""
    plan = []
    for slopes in points:
        plan.extend(state_frequencies(slopes))
    lines = ["time vd"]
    phase, t = 0.0, 0.0
    while t <= stop:
        # state k runs from T_FIRST + (k-1)*T_STATE to T_FIRST + k*T_STATE
        state = min(max(int(math.ceil((t - T_FIRST) / T_STATE)), 0), len(plan) - 1)
        amplitude = 0.0 if state == dead_state else 0.8
        lines.append("%.6e %.6e" % (t, amplitude * math.sin(phase)))
        phase += 2 * math.pi * plan[state] * STEP
        t += STEP
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def folder_with(points_by_code, rejection_db=-40.0, **options):
    folder = tempfile.mkdtemp(prefix="push_post_")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(SCHEDULE)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        for code in CODES:
            handle.write("psrr_db_%d = %g\n" % (code, rejection_db))
    for code in CODES:
        record(os.path.join(folder, "push_code%d" % code), points_by_code[code],
               **options)
    return folder


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    result = subprocess.run([sys.executable, POST], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def expected_khz(by_vreg, by_vdd, rejection_db=-40.0):
    gain = 10 ** (rejection_db / 20)
    return 0.02 * (gain * abs(by_vreg) + abs(by_vdd)) / 2 / 1e3


def same(points):
    return {code: list(points) for code in CODES}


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
        code, figures = run_post(self.make(same([EVEN] * 3)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6), 1.0, delta=0.02)
        self.assertAlmostEqual(figures["dfdvreg_mhz_per_v"] / 200.0, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["dfdvdd_mhz_per_v"] / 40.0, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["rejection_db"], -40.0, delta=0.01)
        self.assertAlmostEqual(figures["f_c4_p1_ghz"], 5.0, delta=1e-4)

    def test_up_and_down_steps_kept_apart(self):
        uneven = (300e6, 100e6, 60e6, 20e6)
        code, figures = run_post(self.make(same([uneven] * 3)))
        self.assertEqual(code, 0)
        for name, value in zip(("vreg_up", "vreg_down", "vdd_up", "vdd_down"), uneven):
            self.assertAlmostEqual(figures["%s_c7_p2_mhz_per_v" % name] / (value / 1e6),
                                   1.0, delta=0.02, msg=name)
        self.assertAlmostEqual(figures["dfdvreg_mhz_per_v"] / 200.0, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["dfdvdd_mhz_per_v"] / 40.0, 1.0, delta=0.02)

    def test_sign_of_pushing_kept_and_not_cancelled(self):
        falling = (-200e6, -200e6, -40e6, -40e6)
        code, figures = run_post(self.make(same([falling] * 3)))
        self.assertEqual(code, 0)
        self.assertLess(figures["dfdvreg_mhz_per_v"], 0)
        self.assertLess(figures["dfdvdd_mhz_per_v"], 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6), 1.0, delta=0.02)

    def test_opposite_signs_add(self):
        mixed = (200e6, 200e6, -40e6, -40e6)
        code, figures = run_post(self.make(same([mixed] * 3)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6), 1.0, delta=0.02)

    def test_rejection_scales_vreg_only(self):
        code, figures = run_post(self.make(same([EVEN] * 3), rejection_db=-20.0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(200e6, 40e6, -20.0),
                               1.0, delta=0.02)

    def test_worst_point_in_both_orders(self):
        small, large = (50e6, 50e6, 10e6, 10e6), (400e6, 400e6, 80e6, 80e6)
        for order in ((small, large, small), (large, small, small), (small, small, large)):
            code, figures = run_post(self.make(same(order)))
            self.assertEqual(code, 0)
            self.assertEqual(int(figures["worst_point"]), order.index(large))
            self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(400e6, 80e6), 1.0, delta=0.02)

    def test_worst_code_in_both_orders(self):
        small, large = [(50e6, 50e6, 10e6, 10e6)] * 3, [(400e6, 400e6, 80e6, 80e6)] * 3
        for worst in CODES:
            points = {code: large if code == worst else small for code in CODES}
            code, figures = run_post(self.make(points))
            self.assertEqual(code, 0)
            self.assertEqual(int(figures["worst_code"]), worst)
            self.assertAlmostEqual(figures["df_lo_khz"] / expected_khz(400e6, 80e6), 1.0, delta=0.02)

    def test_missing_signoff_dir_fails(self):
        code, _ = run_post(None)
        self.assertNotEqual(code, 0)

    def test_missing_record_fails(self):
        folder = self.make(same([EVEN] * 3))
        os.remove(os.path.join(folder, "push_code4"))
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_record_fails(self):
        folder = self.make(same([EVEN] * 3))
        with open(os.path.join(folder, "push_code7"), "a") as handle:
            handle.write("3.1e-7 nan_value\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_short_record_fails(self):
        folder = self.make(same([EVEN] * 3), stop=T_STOP - 2 * T_STATE)
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_stopped_oscillation_fails(self):
        folder = self.make(same([EVEN] * 3), dead_state=8)
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_missing_schedule_fails(self):
        folder = self.make(same([EVEN] * 3))
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(SCHEDULE.replace(".param t_state  = 20n\n", ""))
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_missing_rejection_fails(self):
        folder = self.make(same([EVEN] * 3))
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write("psrr_db_0 = -40\npsrr_db_4 = -40\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_rejection_fails(self):
        folder = self.make(same([EVEN] * 3))
        with open(os.path.join(folder, "run.log"), "a") as handle:
            handle.write("psrr_db_4 = -4o\n")
        code, _ = run_post(folder)
        self.assertNotEqual(code, 0)


# ------------------------------------------------------------------------------
# Ripple run
# ------------------------------------------------------------------------------

RIPPLE_DECK = """* synthetic ripple schedule
.param f_ripple    = 20meg
.param t_fit_start = 20n
.param t_fit_stop  = 120n
"""


def fm_record(path, peak, drift=0.0, stop=130e-9, dead=False):
    """vd whose frequency swings by peak Hz at 20 MHz on a decaying offset."""
    lines = ["time vd"]
    phase, t = 0.0, 0.0
    while t <= stop:
        f = F_NOMINAL + peak * math.cos(2 * math.pi * 20e6 * t + 0.7)
        f += drift * math.exp(-t / 50e-9)
        amplitude = 0.0 if dead and t > 60e-9 else 0.8
        lines.append("%.6e %.6e" % (t, amplitude * math.sin(phase)))
        phase += 2 * math.pi * f * STEP
        t += STEP
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ripple_folder(supply=0.3e6, rail=4e6, **options):
    folder = tempfile.mkdtemp(prefix="ripple_post_")
    with open(os.path.join(folder, "ripple.sp"), "w") as handle:
        handle.write(RIPPLE_DECK)
    fm_record(os.path.join(folder, "ripple_supply"), supply, **options)
    fm_record(os.path.join(folder, "ripple_rail"), rail, **options)
    return folder


def run_ripple(folder):
    result = subprocess.run([sys.executable, POST, "ripple"],
                            env=dict(os.environ, SIGNOFF_DIR=folder),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


class RipplePostTest(unittest.TestCase):

    def setUp(self):
        self.folders = []

    def tearDown(self):
        for folder in self.folders:
            shutil.rmtree(folder, ignore_errors=True)

    def make(self, **options):
        folder = ripple_folder(**options)
        self.folders.append(folder)
        return folder

    def test_known_deviation_per_case(self):
        code, figures = run_ripple(self.make())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ripple_supply_vco_khz"] / 300.0, 1.0, delta=0.03)
        self.assertAlmostEqual(figures["ripple_rail_vco_khz"] / 4000.0, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["ripple_rail_lo_khz"] / 2000.0, 1.0, delta=0.02)

    def test_settling_offset_is_not_deviation(self):
        code, figures = run_ripple(self.make(drift=2e6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ripple_rail_vco_khz"] / 4000.0, 1.0, delta=0.1)

    def test_missing_record_fails(self):
        folder = self.make()
        os.remove(os.path.join(folder, "ripple_rail"))
        code, _ = run_ripple(folder)
        self.assertNotEqual(code, 0)

    def test_garbled_record_fails(self):
        folder = self.make()
        with open(os.path.join(folder, "ripple_supply"), "a") as handle:
            handle.write("1.4e-7 0.1 0.2\n")
        code, _ = run_ripple(folder)
        self.assertNotEqual(code, 0)

    def test_stopped_oscillation_fails(self):
        code, _ = run_ripple(self.make(dead=True))
        self.assertNotEqual(code, 0)

    def test_missing_signoff_dir_fails(self):
        result = subprocess.run([sys.executable, POST, "ripple"],
                                env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"},
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
