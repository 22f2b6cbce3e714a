# ==============================================================================
# test_edges.py    Known-answer tests of the LO edge measurement
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from tools.lomeasure import edges  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
F_LO = 2.45e9
PERIOD = 1 / F_LO
STEP = 1e-12
EDGE = 20e-12


# ------------------------------------------------------------------------------
# Synthetic waves
# ------------------------------------------------------------------------------

def pulse(time, delay, duty):
    """Trapezoid pulse train of the LO period, 0 to VDD, 50% points at the edges."""
    phase = (time - delay) % PERIOD
    width = duty * PERIOD
    ramp = EDGE / 2
    if phase < ramp:
        return VDD * (0.5 + phase / EDGE)
    if phase < width - ramp:
        return VDD
    if phase < width + ramp:
        return VDD * (0.5 - (phase - width) / EDGE)
    if phase > PERIOD - ramp:
        return VDD * (0.5 - (PERIOD - phase) / EDGE)
    return 0.0


def four_phases(shifts_deg=(0, 0, 0, 0), duties=(0.25, 0.25, 0.25, 0.25), cycles=12):
    count = int(cycles * PERIOD / STEP)
    time = [index * STEP for index in range(count)]
    waves = {}
    for index, name in enumerate(edges.PHASES):
        delay = (index * 90 + shifts_deg[index]) / 360 * PERIOD + 100e-12
        waves[name] = [pulse(moment, delay, duties[index]) for moment in time]
    return time, waves


def write_file(path, time, waves, names=None):
    names = names or list(waves)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for index, moment in enumerate(time):
            values = " ".join(f"{waves[name][index]:.6e}" for name in names)
            handle.write(f" {moment:.10e} {values}\n")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class QuadratureTest(unittest.TestCase):

    def measure(self, **kwargs):
        time, waves = four_phases(**kwargs)
        return edges.quadrature(time, waves, VDD / 2)

    def test_ideal_phases(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["phase_error_deg"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["duty_min_pct"], 25.0, delta=0.05)
        self.assertAlmostEqual(figures["duty_max_pct"], 25.0, delta=0.05)
        self.assertAlmostEqual(figures["f_lo_ghz"], 2.45, delta=0.001)

    def test_late_phase_reads_full_shift(self):
        figures = self.measure(shifts_deg=(0, 5, 0, 0))
        self.assertAlmostEqual(figures["phase_error_deg"], 5.0, delta=0.1)

    def test_early_phase_reads_full_shift(self):
        figures = self.measure(shifts_deg=(0, 0, -5, 0))
        self.assertAlmostEqual(figures["phase_error_deg"], 5.0, delta=0.1)

    def test_duty_extremes_in_both_orders(self):
        figures = self.measure(duties=(0.23, 0.25, 0.27, 0.25))
        self.assertAlmostEqual(figures["duty_min_pct"], 23.0, delta=0.1)
        self.assertAlmostEqual(figures["duty_max_pct"], 27.0, delta=0.1)
        figures = self.measure(duties=(0.27, 0.25, 0.23, 0.25))
        self.assertAlmostEqual(figures["duty_min_pct"], 23.0, delta=0.1)
        self.assertAlmostEqual(figures["duty_max_pct"], 27.0, delta=0.1)

    def test_swapped_phases_read_as_error(self):
        time, waves = four_phases()
        waves["lo_q_p"], waves["lo_i_n"] = waves["lo_i_n"], waves["lo_q_p"]
        figures = edges.quadrature(time, waves, VDD / 2)
        # 180 degrees from lo_i_n back to lo_q_p, which now comes second
        self.assertAlmostEqual(figures["phase_error_deg"], 180.0, delta=0.1)

    def test_phase_that_never_toggles_fails(self):
        time, waves = four_phases()
        waves["lo_i_n"] = [0.0] * len(time)
        with self.assertRaises(edges.WaveError):
            edges.quadrature(time, waves, VDD / 2)

    def test_missing_phase_fails(self):
        time, waves = four_phases()
        del waves["lo_q_n"]
        with self.assertRaises(edges.WaveError):
            edges.quadrature(time, waves, VDD / 2)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

class ReadTest(unittest.TestCase):

    def test_round_trip(self):
        time, waves = four_phases(cycles=4)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "waves.txt")
            write_file(path, time, waves)
            read_time, read_waves = edges.read_waves(path)
        self.assertEqual(len(read_time), len(time))
        self.assertEqual(sorted(read_waves), sorted(edges.PHASES))

    def test_missing_file_fails(self):
        with self.assertRaises(edges.WaveError):
            edges.read_waves(os.path.join(CASES, "edges_absent.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(edges.WaveError):
            edges.read_waves(os.path.join(CASES, "edges_garbled.txt"))

    def test_short_line_fails(self):
        with self.assertRaises(edges.WaveError):
            edges.read_waves(os.path.join(CASES, "edges_short_line.txt"))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

class PostScriptTest(unittest.TestCase):

    def run_post(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
        return subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "post", "quad.py")],
            env=environment, capture_output=True, text=True, check=False)

    def test_figures_printed(self):
        time, waves = four_phases(shifts_deg=(0, 0, 0, 3), cycles=40)
        waves["div16"] = [pulse(moment / 8, 0.0, 0.5) for moment in time]
        with tempfile.TemporaryDirectory() as folder:
            write_file(os.path.join(folder, "quad_phases.txt"), time, waves)
            result = self.run_post(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["phase_error_deg"]), 3.0, delta=0.1)
        self.assertAlmostEqual(float(figures["f_lo_ghz"]), 2.45, delta=0.001)
        self.assertAlmostEqual(float(figures["div16_mhz"]), 2450 / 8, delta=1.0)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_div16_fails(self):
        time, waves = four_phases()
        with tempfile.TemporaryDirectory() as folder:
            write_file(os.path.join(folder, "quad_phases.txt"), time, waves)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
