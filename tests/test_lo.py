# ==============================================================================
# test_lo.py    Whole-circuit measurements and the lo post script
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from lomeasure import lo  # noqa: E402

POST = os.path.join(HERE, "..", "benches", "post", "lo.py")
CASES = os.path.join(HERE, "cases", "lo_post")
STEP = 10e-12


def grid(stop, step=STEP):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def sine(time, frequency, amplitude, offset=0.0, phase=0.0):
    return [offset + amplitude(t) * math.sin(2 * math.pi * frequency * t
                                             + phase) for t in time]


class CrossingTest(unittest.TestCase):

    def test_frequency_of_sine(self):
        time = grid(20e-9)
        wave = sine(time, 4.9e9, lambda t: 0.8)
        f = lo.mean_frequency(time, wave, 0.0, 2e-9, 18e-9)
        self.assertAlmostEqual(f / 4.9e9, 1.0, delta=1e-4)

    def test_falling_edges_are_not_rising(self):
        time = grid(2e-9)
        wave = sine(time, 1e9, lambda t: 1.0)
        rising = lo.crossings(time, wave, 0.0, True)
        falling = lo.crossings(time, wave, 0.0, False)
        self.assertAlmostEqual(rising[0] * 1e9, 1.0, delta=1e-3)
        self.assertAlmostEqual(falling[0] * 1e9, 0.5, delta=1e-3)

    def test_too_few_edges_fail(self):
        time = grid(2e-9)
        with self.assertRaises(lo.MeasureError):
            lo.mean_frequency(time, [0.0] * len(time), 0.0, 0, 2e-9)


class StartupTest(unittest.TestCase):

    def test_envelope_step(self):
        # envelope 0.1 V until 100 ns, then 0.8 V
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: 0.1 if t < 100e-9 else 0.8)
        t90 = lo.settled_from(time, wave, 10e-9, 140e-9, 150e-9, 170e-9)
        self.assertAlmostEqual(t90 * 1e9, 90.0, delta=0.2)

    def test_ramp_reaches_ninety_percent(self):
        # linear ramp to 1 V at 100 ns: 90% at 90 ns from zero
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: min(t / 100e-9, 1.0))
        t90 = lo.settled_from(time, wave, 0.0, 140e-9, 150e-9, 170e-9)
        self.assertAlmostEqual(t90 * 1e9, 90.0, delta=0.3)

    def test_glitch_does_not_start(self):
        # one 0.75 V sample at 30 ns on a tank that settles at 0.8 V from 100 ns
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: 0.1 if t < 100e-9 else 0.8)
        wave = [0.75 if abs(t - 30e-9) < STEP / 2 else v
                for t, v in zip(time, wave)]
        t90 = lo.settled_from(time, wave, 10e-9, 140e-9, 150e-9, 170e-9)
        self.assertAlmostEqual(t90 * 1e9, 90.0, delta=0.2)

    def test_dip_moves_start_up(self):
        # settled from 50 ns, then a dip to 60% from 80 to 90 ns
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: 0.6 if t < 50e-9 or 80e-9 < t < 90e-9
                    else 1.0)
        t90 = lo.settled_from(time, wave, 0.0, 140e-9, 150e-9, 170e-9)
        self.assertAlmostEqual(t90 * 1e9, 90.0, delta=0.3)

    def test_dip_after_stop_is_ignored(self):
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: 0.6 if t < 50e-9 or 120e-9 < t < 125e-9
                    else 1.0)
        t90 = lo.settled_from(time, wave, 0.0, 110e-9, 150e-9, 170e-9)
        self.assertAlmostEqual(t90 * 1e9, 50.0, delta=0.3)

    def test_dead_tank_fails(self):
        time = grid(50e-9)
        with self.assertRaises(lo.MeasureError):
            lo.settled_from(time, [0.0] * len(time), 0.0, 20e-9, 20e-9, 40e-9)

    def test_low_at_stop_fails(self):
        time = grid(200e-9)
        wave = sine(time, 5e9, lambda t: 0.3 if 100e-9 < t < 145e-9 else 1.0)
        with self.assertRaises(lo.MeasureError):
            lo.settled_from(time, wave, 0.0, 140e-9, 150e-9, 170e-9)


class ValidTest(unittest.TestCase):

    def square(self, time, period, low_until, vdd):
        values = []
        for t in time:
            high = (t % period) < period / 4
            top = 0.7 * vdd if t < low_until else vdd
            values.append(top if high else 0.0)
        return values

    def test_valid_after_short_cycles(self):
        vdd = 1.08
        time = grid(40e-9, 5e-12)
        wave = self.square(time, 0.4e-9, 10e-9, vdd)
        start = lo.valid_from(time, wave, vdd, 40e-9)
        self.assertAlmostEqual(start * 1e9, 10.0, delta=0.45)

    def test_late_dropout_moves_validity(self):
        vdd = 1.2
        time = grid(40e-9, 5e-12)
        wave = self.square(time, 0.4e-9, 0.0, vdd)
        wave = [0.5 * v if 20e-9 < t < 21e-9 else v
                for t, v in zip(time, wave)]
        self.assertGreater(lo.valid_from(time, wave, vdd, 40e-9), 20e-9)

    def test_short_cycles_after_stop_are_ignored(self):
        vdd = 1.2
        time = grid(40e-9, 5e-12)
        wave = self.square(time, 0.4e-9, 5e-9, vdd)
        wave = [0.8 * v if t > 30e-9 else v for t, v in zip(time, wave)]
        self.assertAlmostEqual(lo.valid_from(time, wave, vdd, 29e-9) * 1e9,
                               5.0, delta=0.45)
        with self.assertRaises(lo.NeverValid):
            lo.valid_from(time, wave, vdd, 40e-9)

    def test_glitch_before_a_pause_is_not_valid(self):
        vdd = 1.2
        time = grid(40e-9, 5e-12)
        wave = self.square(time, 0.4e-9, 0.0, vdd)
        wave = [0.0 if 2.5e-9 < t < 15e-9 else v for t, v in zip(time, wave)]
        self.assertAlmostEqual(lo.valid_from(time, wave, vdd, 40e-9) * 1e9,
                               15.2, delta=0.45)

    def test_stopped_phase_is_never_valid(self):
        vdd = 1.2
        time = grid(40e-9, 5e-12)
        wave = self.square(time, 0.4e-9, 0.0, vdd)
        wave = [0.0 if t > 20e-9 else v for t, v in zip(time, wave)]
        with self.assertRaises(lo.NeverValid):
            lo.valid_from(time, wave, vdd, 40e-9)

    def test_flat_phase_fails(self):
        time = grid(10e-9)
        with self.assertRaises(lo.MeasureError):
            lo.valid_from(time, [0.0] * len(time), 1.2, 10e-9)


class FigureTest(unittest.TestCase):

    def test_band_margin_either_order(self):
        low = [2.390e9, 2.395e9]
        high = [2.560e9, 2.530e9]
        self.assertAlmostEqual(lo.band_margin(low, high) / 1e6, 5.0, 6)
        self.assertAlmostEqual(lo.band_margin(low[::-1], high[::-1]) / 1e6,
                               5.0, 6)
        self.assertAlmostEqual(lo.band_margin([2.38e9], [2.51e9]) / 1e6,
                               10.0, 6)

    def test_band_margin_sign(self):
        self.assertLess(lo.band_margin([2.41e9], [2.6e9]), 0)
        self.assertLess(lo.band_margin([2.3e9], [2.49e9]), 0)

    def test_mean_power(self):
        time = grid(40e-9)
        current = [2e-3] * len(time)
        self.assertAlmostEqual(lo.mean_power(time, current, 1.2, 10e-9,
                                             30e-9) * 1e3, 2.4, 6)
        ramp = [1e-3 * t / 40e-9 for t in time]
        self.assertAlmostEqual(lo.mean_power(time, ramp, 1.0, 0, 40e-9) * 1e3,
                               0.5, 4)

    def test_power_window_outside_record(self):
        time = grid(10e-9)
        with self.assertRaises(lo.MeasureError):
            lo.mean_power(time, [1e-3] * len(time), 1.2, 5e-9, 30e-9)


class PostScriptTest(unittest.TestCase):

    def run_post(self, folder, vdd="1.2"):
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=vdd)
        return subprocess.run([sys.executable, POST], env=env,
                              capture_output=True, text=True)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "run.sp"), folder)
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "run.sp"), folder)
            shutil.copy(os.path.join(CASES, "garbled.txt"),
                        os.path.join(folder, "lo_wave.txt"))
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)

    def write_record(self, folder, vdd, fail_at=None):
        """Known whole-circuit record.

        Tank at 4.90 GHz at vsearch, 5.20 GHz at vtune 0.1 V and 4.70 GHz at
        1.0 V. The envelope ramps from en (10 ns) to 0.4 V at 121.1 ns, dips to
        0.3 V from 200 to 205 ns and drops to 0.2 V for 20 ns at the first
        bank switch (code1 rises at 400 ns, the code ends at 110). done rises
        at 500 ns. Phase k swings to 0.7 vdd until 180 - 10k ns and every
        phase does after 590 ns,
        lo_q_n runs 0.2% fast, and the supply draws 2 mA.
        """
        time = grid(630e-9, 20e-12)

        def tank_frequency(t):
            if t < 548e-9:
                return 4.90e9
            return 5.20e9 if t < 596e-9 else 4.70e9

        def amplitude(t):
            if 200e-9 <= t < 205e-9:
                return 0.3
            if 400e-9 <= t < 420e-9:
                return 0.2
            return 0.4 * min(max((t - 10e-9) / 111.1e-9, 0.0), 1.0)

        tank_phase, last = 0.0, 0.0
        lo_cycles = [0.0] * 4
        rows = []
        for t in time:
            step = t - last
            last = t
            tank_phase += 2 * math.pi * tank_frequency(t) * step
            for k in range(4):
                lo_cycles[k] += tank_frequency(t) / 2 * step \
                    * (1.002 if k == 3 else 1.0)
            tops = [0.7 * vdd if t < 180e-9 - 10e-9 * k or t > 590e-9
                    else vdd for k in range(4)]
            phases = [tops[k] if (lo_cycles[k] - k / 4) % 1.0 < 0.25 else 0.0
                      for k in range(4)]
            vd = amplitude(t) * math.sin(tank_phase)
            done = vdd if t > 500e-9 else 0.0
            failed = vdd if fail_at is not None and t > fail_at else 0.0
            code1 = vdd if t > 400e-9 else 0.0
            rows.append([t, 0.8 + vd / 2, 0.8 - vd / 2] + phases
                        + [done, failed, vdd, code1, 0.0, 2e-3])
        shutil.copy(os.path.join(CASES, "run.sp"), folder)
        with open(os.path.join(folder, "lo_wave.txt"), "w") as handle:
            handle.write("time tank_p tank_n lo_i_p lo_q_p lo_i_n lo_q_n "
                         "done fail code2 code1 code0 isupply\n")
            for row in rows:
                handle.write(" ".join("%.7e" % v for v in row) + "\n")

    def test_known_record(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, 1.08)
            result = self.run_post(folder, "1.08")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        figures = {k: float(v) for k, v in figures.items()}
        self.assertEqual(figures["code"], 6)
        self.assertEqual(figures["done"], 1)
        self.assertEqual(figures["fail"], 0)
        self.assertAlmostEqual(figures["done_ns"], 490.0, delta=0.1)
        self.assertAlmostEqual(figures["first_switch_ns"], 390.0, delta=0.1)
        self.assertAlmostEqual(figures["f_search_ghz"], 4.90, delta=0.002)
        self.assertAlmostEqual(figures["f_high_ghz"], 5.20, delta=0.002)
        self.assertAlmostEqual(figures["f_low_ghz"], 4.70, delta=0.002)
        self.assertAlmostEqual(figures["tune_up_mhz"], 300.0, delta=3)
        self.assertAlmostEqual(figures["tune_down_mhz"], 200.0, delta=3)
        # 2400 - 1.002 * 2350 at the low end, 2600 - 2500 at the high end
        self.assertAlmostEqual(figures["band_margin_mhz"], 45.3, delta=1)
        self.assertAlmostEqual(figures["power_mw"], 2.16, delta=1e-3)
        self.assertAlmostEqual(figures["swing_v"], 0.2, delta=0.005)
        self.assertAlmostEqual(figures["startup_ns"], 195.0, delta=1)
        self.assertAlmostEqual(figures["lo_valid_ns"], 170.0, delta=1)

    def test_raised_fail_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, 1.2, fail_at=450e-9)
            result = self.run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fail", result.stderr)

    def test_missing_folder_fails(self):
        env = dict(os.environ, SIGNOFF_VDD="1.2")
        env.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, POST], env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_schedule_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write("* no schedule\n.end\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
