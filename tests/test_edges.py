# ==============================================================================
# test_edges.py    Known-answer tests of the LO edge measurement
# ==============================================================================

import os
import shutil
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
# Swing and ratio
# ------------------------------------------------------------------------------

def weaken(time, wave, start, stop, scale):
    """Scale the wave between two times, as a pulse that stops short of the rail."""
    return [value * scale if start <= moment < stop else value
            for moment, value in zip(time, wave)]


class SwingTest(unittest.TestCase):

    def test_full_pulses(self):
        time, waves = four_phases()
        peak, trough = edges.swing(time, waves, VDD / 2)
        self.assertAlmostEqual(peak, VDD, delta=0.001)
        self.assertAlmostEqual(trough, 0.0, delta=0.001)

    def test_one_short_cycle_reads_its_peak(self):
        time, waves = four_phases()
        waves["lo_q_p"] = weaken(time, waves["lo_q_p"], 5 * PERIOD, 6 * PERIOD, 0.8)
        peak, _ = edges.swing(time, waves, VDD / 2)
        self.assertAlmostEqual(peak, 0.8 * VDD, delta=0.001)

    def test_worst_phase_in_both_orders(self):
        for first, last in ((0.85, 0.95), (0.95, 0.85)):
            time, waves = four_phases()
            waves["lo_i_p"] = weaken(time, waves["lo_i_p"], 0, 12 * PERIOD, first)
            waves["lo_q_n"] = weaken(time, waves["lo_q_n"], 0, 12 * PERIOD, last)
            peak, _ = edges.swing(time, waves, VDD / 2)
            self.assertAlmostEqual(peak, 0.85 * VDD, delta=0.001)

    def test_raised_trough_reads_its_level(self):
        time, waves = four_phases()
        waves["lo_i_n"] = [0.3 + 0.75 * value for value in waves["lo_i_n"]]
        _, trough = edges.swing(time, waves, VDD / 2)
        self.assertAlmostEqual(trough, 0.3, delta=0.001)

    def test_flat_phase_fails(self):
        time, waves = four_phases()
        waves["lo_q_p"] = [VDD] * len(time)
        with self.assertRaises(edges.WaveError):
            edges.swing(time, waves, VDD / 2)

    def test_ratio_error(self):
        self.assertAlmostEqual(edges.ratio_error(2.45e9, 2.45e9), 0.0)
        self.assertAlmostEqual(edges.ratio_error(1.225e9, 2.45e9), 0.5)
        self.assertAlmostEqual(edges.ratio_error(4.9e9, 2.45e9), 1.0)
        with self.assertRaises(edges.WaveError):
            edges.ratio_error(2.45e9, 0.0)

    def test_least_ratio_error(self):
        time = [index * 1e-12 for index in range(10001)]    # 10 ns
        square = [pulse(moment * 2, 0.0, 0.5) for moment in time]     # 4.9 GHz
        self.assertAlmostEqual(edges.least_ratio_error(time, square, VDD / 2, 4.9e9), 0.0,
                               delta=0.002)
        self.assertAlmostEqual(edges.least_ratio_error(time, square, VDD / 2, 2.45e9), 1.0,
                               delta=0.002)
        self.assertAlmostEqual(edges.least_ratio_error(time, square, VDD / 2, 9.8e9), 0.5,
                               delta=0.002)
        # stopped: below 2/10 ns = 200 MHz, so at least 1 - 0.2/1.225 off
        flat = [0.0 for _ in time]
        self.assertAlmostEqual(edges.least_ratio_error(time, flat, VDD / 2, 1.225e9),
                               1 - 0.2 / 1.225, places=6)
        # 10 ns holds fewer than three periods of 250 MHz
        with self.assertRaises(edges.WaveError):
            edges.least_ratio_error(time, flat, VDD / 2, 250e6)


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

def divided(time, ratio):
    return [pulse(moment / ratio, 0.0, 0.5) for moment in time]


class PostScriptTest(unittest.TestCase):

    def run_post(self, time=None, waves=None, f_src="4.9g", deck=None, record=None):
        with tempfile.TemporaryDirectory() as folder:
            if waves is not None:
                write_file(os.path.join(folder, "quad_phases.txt"), time, waves)
            if record is not None:
                shutil.copy(record, os.path.join(folder, "quad_phases.txt"))
            if deck is None and f_src is not None:
                deck = f"quad bench\n.param f_src = {f_src}\n.end\n"
            if deck is not None:
                with open(os.path.join(folder, "run.sp"), "w") as handle:
                    handle.write(deck)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
            return subprocess.run(
                [sys.executable, os.path.join(ROOT, "benches", "post", "quad.py")],
                env=environment, capture_output=True, text=True, check=False)

    def test_figures_printed(self):
        time, waves = four_phases(shifts_deg=(0, 0, 0, 3), cycles=40)
        waves["div16"] = divided(time, 8)
        result = self.run_post(time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["phase_error_deg"]), 3.0, delta=0.1)
        self.assertAlmostEqual(float(figures["f_lo_ghz"]), 2.45, delta=0.001)
        self.assertAlmostEqual(float(figures["div16_mhz"]), 4900 / 16, delta=1.0)

    def test_lo_not_half_of_source_fails(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 8)
        result = self.run_post(time, waves, f_src="5.6g")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("f_lo", result.stderr)

    def test_div16_not_a_sixteenth_fails(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 4)
        result = self.run_post(time, waves)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("div16", result.stderr)

    def test_short_pulse_reads_its_peak(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 8)
        waves["lo_i_n"] = weaken(time, waves["lo_i_n"], 20 * PERIOD, 21 * PERIOD, 0.85)
        result = self.run_post(time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["lo_peak_pct"]), 85.0, delta=1.0)
        self.assertLess(float(figures["lo_trough_pct"]), 1.0)

    def test_missing_record_fails(self):
        result = self.run_post()
        self.assertNotEqual(result.returncode, 0)

    def test_missing_div16_fails(self):
        time, waves = four_phases()
        result = self.run_post(time, waves)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_deck_fails(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 8)
        result = self.run_post(time, waves, f_src=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("run.sp", result.stderr)

    def test_deck_without_source_frequency_fails(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 8)
        result = self.run_post(time, waves, deck="quad bench\n.end\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("f_src", result.stderr)

    def test_garbled_source_frequency_fails(self):
        time, waves = four_phases(cycles=40)
        waves["div16"] = divided(time, 8)
        result = self.run_post(time, waves, f_src="4.9x9g")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("f_src", result.stderr)

    def test_garbled_record_fails(self):
        result = self.run_post(record=os.path.join(CASES, "edges_garbled.txt"))
        self.assertNotEqual(result.returncode, 0)


# ------------------------------------------------------------------------------
# Toggle post script
# ------------------------------------------------------------------------------

class TogglePostTest(unittest.TestCase):

    # 4.9 GHz source, so the LO at 2.45 GHz and div16 at 306.25 MHz divide right
    def run_post(self, lo_ratio=1, div16_ratio=8, folder_set=True, record=True, weak=None,
                 stop=None, cycles=40):
        time, waves = four_phases(cycles=cycles)
        waves["lo_i_p"] = [pulse(moment / lo_ratio, 100e-12, 0.25) for moment in time]
        if stop:
            waves[stop] = [0.0 for _ in time]
        waves["div16"] = divided(time, div16_ratio)
        if weak:
            name, scale = weak
            waves[name] = weaken(time, waves[name], 0, time[-1], scale)
        with tempfile.TemporaryDirectory() as folder:
            if record:
                write_file(os.path.join(folder, "toggle_waves.txt"), time, waves)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write("toggle bench\n.param f_src = 4.9g\n.end\n")
            environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
            if folder_set:
                environment["SIGNOFF_DIR"] = folder
            else:
                environment.pop("SIGNOFF_DIR", None)
            return subprocess.run(
                [sys.executable, os.path.join(ROOT, "benches", "post", "toggle.py")],
                env=environment, capture_output=True, text=True, check=False)

    def test_right_division_passes(self):
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertLess(float(figures["div16_ratio_error_pct"]), 0.5)
        self.assertLess(float(figures["lo_i_p_ratio_error_pct"]), 0.5)
        self.assertAlmostEqual(float(figures["lo_peak_pct"]), 100.0, delta=1.0)
        self.assertAlmostEqual(float(figures["lo_trough_pct"]), 0.0, delta=1.0)

    def test_short_phase_reads_its_peak(self):
        result = self.run_post(weak=("lo_q_n", 0.5))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["lo_peak_pct"]), 50.0, delta=1.0)

    # a wrong ratio is a figure for the row to judge, not a run that failed
    def test_div16_off_by_two_reads_its_error(self):
        result = self.run_post(div16_ratio=4)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["div16_ratio_error_pct"]), 100.0, delta=1.0)

    def test_slow_lo_reads_its_error(self):
        result = self.run_post(lo_ratio=2)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["lo_i_p_ratio_error_pct"]), 50.0, delta=1.0)
        self.assertLess(float(figures["div16_ratio_error_pct"]), 0.5)

    def test_missing_folder_fails(self):
        result = self.run_post(folder_set=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_missing_record_fails(self):
        result = self.run_post(record=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("toggle_waves", result.stderr)

    # 40 LO cycles hold 5 div16 periods, so a div16 with one edge reads at
    # least 1 - 2/5 = 60% off
    def test_div16_with_one_edge_reads_its_bound(self):
        result = self.run_post(div16_ratio=200)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["div16_ratio_error_pct"]), 60.0, delta=0.5)

    def test_stopped_phase_reads_its_bound_without_swing(self):
        result = self.run_post(stop="lo_i_p")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertGreater(float(figures["lo_i_p_ratio_error_pct"]), 90.0)
        self.assertNotIn("lo_peak_pct", figures)
        self.assertIn("swing not read", result.stderr)

    def test_short_record_fails(self):
        result = self.run_post(cycles=4)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fewer than three", result.stderr)


if __name__ == "__main__":
    unittest.main()
