# ==============================================================================
# test_envelope.py    Envelope and overshoot measurement
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools.lomeasure import envelope

FREQUENCY = 5e9
STEP = 100e-9
STOP = 300e-9
SAMPLE = 5e-12


def stepped_sine(start, end, overshoot, decay=10e-9, ringing=25e-9):
    """Sine whose amplitude steps from start to end with a damped ring.

    The ring peaks at about `overshoot` of the step just after the step.
    """
    time, signal, reference = [], [], []
    count = int(STOP / SAMPLE)
    for k in range(count + 1):
        t = k * SAMPLE
        if t < STEP:
            amplitude = start
        else:
            age = t - STEP
            ring = overshoot * math.exp(-age / decay) * math.sin(2 * math.pi * age / ringing)
            amplitude = end + (end - start) * (ring / peak_of_ring(decay, ringing) - math.exp(-age / 1e-9))
        time.append(t)
        signal.append(amplitude * math.sin(2 * math.pi * FREQUENCY * t + 0.3))
        reference.append(0.80 if t < STEP else 0.84)
    return time, signal, reference


def peak_of_ring(decay, ringing):
    """Largest value of exp(-t/decay) sin(2 pi t/ringing) for t > 0."""
    omega = 2 * math.pi / ringing
    t = math.atan(omega * decay) / omega
    return math.exp(-t / decay) * math.sin(omega * t)


def write_case(path, time, *columns):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write("  ".join(f"{t:.6e} {column[k]:.6e}" for column in columns) + "\n")


def measure(time, signal, reference):
    times, peaks = envelope.cycle_peaks(time, signal)
    t_step = envelope.step_time(time, reference)
    return envelope.step_response(times, peaks, t_step, 40e-9)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownSignal(unittest.TestCase):

    def test_step_up_overshoot(self):
        before, after, overshoot = measure(*stepped_sine(0.80, 0.84, 0.15))
        self.assertAlmostEqual(before, 0.80, delta=0.002)
        self.assertAlmostEqual(after, 0.84, delta=0.002)
        self.assertAlmostEqual(overshoot, 15.0, delta=1.5)

    def test_double_overshoot_reads_double(self):
        single = measure(*stepped_sine(0.80, 0.84, 0.10))[2]
        double = measure(*stepped_sine(0.80, 0.84, 0.20))[2]
        self.assertAlmostEqual(double / single, 2.0, delta=0.15)

    def test_step_down_overshoot_is_below_the_new_level(self):
        before, after, overshoot = measure(*stepped_sine(0.84, 0.80, 0.15))
        self.assertAlmostEqual(before, 0.84, delta=0.002)
        self.assertAlmostEqual(after, 0.80, delta=0.002)
        self.assertAlmostEqual(overshoot, 15.0, delta=1.5)

    def test_no_ring_reads_near_zero(self):
        time, signal, reference = stepped_sine(0.80, 0.84, 0.0)
        self.assertLess(measure(time, signal, reference)[2], 0.5)

    def test_peak_per_cycle(self):
        time = [k * SAMPLE for k in range(2001)]
        signal = [0.5 * math.sin(2 * math.pi * FREQUENCY * t + 0.3) for t in time]
        times, peaks = envelope.cycle_peaks(time, signal)
        self.assertEqual(len(peaks), 49)
        for value in peaks:
            self.assertAlmostEqual(value, 0.5, delta=0.001)

    def test_larger_bump_wins_in_either_order(self):
        times = [k * 1e-9 for k in range(200)]
        for first, second in ((0.006, 0.002), (0.002, 0.006)):
            values = [0.80 if t < 50e-9 else 0.84 for t in times]
            values[60] += first
            values[70] += second
            overshoot = envelope.step_response(times, values, 50e-9, 40e-9)[2]
            self.assertAlmostEqual(overshoot, 15.0, delta=0.01)

    def test_step_time_both_directions(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertEqual(envelope.step_time(time, [0.8, 0.8, 0.84, 0.84]), 2.0)
        self.assertEqual(envelope.step_time(time, [0.84, 0.84, 0.8, 0.8]), 2.0)


# ------------------------------------------------------------------------------
# Least swing
# ------------------------------------------------------------------------------

def dipped_sine(dips, stop=400e-9, level=0.44):
    """Differential sine of single-ended swing `level` with linear dips.

    Each dip is (centre, depth, width): the swing falls by depth at centre
    and recovers over width either side.
    """
    time, signal = [], []
    for k in range(int(stop / SAMPLE) + 1):
        t = k * SAMPLE
        swing = level
        for centre, depth, width in dips:
            swing -= depth * max(0.0, 1 - abs(t - centre) / width)
        time.append(t)
        signal.append(2 * swing * math.sin(2 * math.pi * FREQUENCY * t + 0.3))
    return time, signal


def least(time, signal, start=50e-9, stop=390e-9):
    times, peaks = envelope.cycle_peaks(time, signal)
    return envelope.least_swing(times, peaks, start, stop, 0.25e-9)


class LeastSwing(unittest.TestCase):

    def test_dip_depth_and_time(self):
        swing, when = least(*dipped_sine([(200e-9, 0.12, 20e-9)]))
        self.assertAlmostEqual(swing, 0.32, delta=0.003)
        self.assertAlmostEqual(when, 200e-9, delta=0.5e-9)

    def test_deeper_dip_wins_in_either_order(self):
        for dips in ([(120e-9, 0.05, 10e-9), (280e-9, 0.15, 10e-9)],
                     [(120e-9, 0.15, 10e-9), (280e-9, 0.05, 10e-9)]):
            swing, when = least(*dipped_sine(dips))
            self.assertAlmostEqual(swing, 0.29, delta=0.003)
            deeper = max(dips, key=lambda dip: dip[1])[0]
            self.assertAlmostEqual(when, deeper, delta=0.5e-9)

    def test_dip_before_the_window_is_ignored(self):
        swing, _ = least(*dipped_sine([(20e-9, 0.3, 5e-9)]))
        self.assertAlmostEqual(swing, 0.44, delta=0.003)

    def test_stopped_tank_reads_zero(self):
        time, signal = dipped_sine([])
        signal = [0.0 if 150e-9 <= t <= 170e-9 else v for t, v in zip(time, signal)]
        swing, when = least(time, signal)
        self.assertEqual(swing, 0.0)
        self.assertAlmostEqual(when, 150e-9, delta=0.5e-9)

    def test_tank_stopping_at_the_end_reads_zero(self):
        time, signal = dipped_sine([])
        signal = [0.0 if t > 300e-9 else v for t, v in zip(time, signal)]
        self.assertEqual(least(time, signal)[0], 0.0)

    def test_window_of_one_period_fails(self):
        time, signal = dipped_sine([])
        times, peaks = envelope.cycle_peaks(time, signal)
        with self.assertRaises(envelope.MeasureError):
            envelope.least_swing(times, peaks, 100e-9, 100.3e-9, 0.25e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def test_missing_file(self):
        with self.assertRaises(envelope.MeasureError):
            envelope.read_columns(self.path("none.txt"), 2)

    def test_garbled_line(self):
        with open(self.path("bad.txt"), "w") as handle:
            handle.write("0 0.1 0 0.8\n1e-12 x 1e-12 0.8\n")
        with self.assertRaises(envelope.MeasureError):
            envelope.read_columns(self.path("bad.txt"), 2)

    def test_short_line(self):
        with open(self.path("bad.txt"), "w") as handle:
            handle.write("0 0.1 0 0.8\n1e-12 0.2\n")
        with self.assertRaises(envelope.MeasureError):
            envelope.read_columns(self.path("bad.txt"), 2)

    def test_record_too_short(self):
        time, signal, reference = stepped_sine(0.80, 0.84, 0.1)
        cut = int(150e-9 / SAMPLE)
        with self.assertRaises(envelope.MeasureError):
            measure(time[:cut], signal[:cut], reference[:cut])

    def test_reference_without_step(self):
        time, signal, _ = stepped_sine(0.80, 0.84, 0.1)
        with self.assertRaises(envelope.MeasureError):
            measure(time, signal, [0.8] * len(time))

    def test_post_script_fails_without_data(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "amp.py")],
                                env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("overshoot_pct", result.stdout)

    def test_post_script_reads_a_case(self):
        time, signal, reference = stepped_sine(0.80, 0.84, 0.15)
        write_case(self.path("tank.txt"), time, signal, reference)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "amp.py")],
                                env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["overshoot_pct"]), 15.0, delta=1.5)
        self.assertAlmostEqual(float(figures["swing_v"]), 0.40, delta=0.002)


    def test_post_scripts_fail_without_signoff_dir(self):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        for script in ("amp.py", "disturb.py"):
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", script)],
                                    env=env, cwd=self.folder.name, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, script)
            self.assertEqual(result.stdout, "", script)

    def run_disturb(self):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "disturb.py")],
                              env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                              capture_output=True, text=True)

    def test_disturb_reads_a_case(self):
        time, signal = dipped_sine([(400e-9, 0.10, 20e-9), (700e-9, 0.20, 20e-9)], stop=920e-9)
        write_case(self.path("tank.txt"), time, signal)
        result = self.run_disturb()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["swing_min_v"]), 0.24, delta=0.003)
        self.assertAlmostEqual(float(figures["swing_min_ns"]), 700, delta=1)
        self.assertAlmostEqual(float(figures["swing_settled_v"]), 0.44, delta=0.003)

    def test_disturb_fails_on_a_short_record(self):
        time, signal = dipped_sine([], stop=600e-9)
        write_case(self.path("tank.txt"), time, signal)
        result = self.run_disturb()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("swing_min_v", result.stdout)

    def test_disturb_fails_on_a_garbled_file(self):
        shutil.copy(os.path.join(ROOT, "tests", "cases", "disturb_garbled.txt"), self.path("tank.txt"))
        result = self.run_disturb()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("swing_min_v", result.stdout)

    def test_disturb_fails_without_data(self):
        self.assertNotEqual(self.run_disturb().returncode, 0)


if __name__ == "__main__":
    unittest.main()
