# ==============================================================================
# test_model.py    Tank reduction, Leeson and model parameter file
# ==============================================================================

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from vcomodel import blocks, params, tank, wave  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
GRID = [round(-0.6 + 0.05 * k, 3) for k in range(25)]


# ------------------------------------------------------------------------------
# First harmonic
# ------------------------------------------------------------------------------

class FirstHarmonic(unittest.TestCase):

    def test_constant_returns_itself(self):
        value = tank.first_harmonic(GRID, [300e-15] * len(GRID), 0.4)
        self.assertAlmostEqual(value / 300e-15, 1.0, places=9)

    def test_linear_cv_keeps_its_centre(self):
        # C0 + a v: the odd term cancels over the cycle
        curve = [300e-15 + 200e-15 * v for v in GRID]
        value = tank.first_harmonic(GRID, curve, 0.4)
        self.assertAlmostEqual(value / 300e-15, 1.0, places=6)

    def test_quadratic_cv_against_closed_form(self):
        # C0 + b v^2 gives C0 + b a^2 / 4, where a plain mean gives b a^2 / 2
        fine = [round(-0.6 + 0.001 * k, 4) for k in range(1201)]
        curve = [300e-15 + 400e-15 * v * v for v in fine]
        value = tank.first_harmonic(fine, curve, 0.4)
        self.assertAlmostEqual(value * 1e15, 300 + 400 * 0.16 / 4, places=2)

    def test_swing_outside_sweep_fails(self):
        with self.assertRaises(tank.ModelError):
            tank.first_harmonic(GRID, [1e-13] * len(GRID), 0.7)


class Branch(unittest.TestCase):

    def test_constant_ratio(self):
        channel = [round(-0.3 + 0.1 * k, 2) for k in range(7)]
        tank_v, branch = tank.branch_curve(channel, [0.8] * 7, 2e-12)
        self.assertAlmostEqual(tank_v[-1], 0.3 / 0.8, places=9)
        self.assertAlmostEqual(tank_v[0], -0.3 / 0.8, places=9)
        self.assertAlmostEqual(branch[3], 2e-12 * 0.2, places=20)

    def test_rising_ratio_is_not_odd(self):
        # a channel that stiffens above 0 V stretches the tank axis below it
        channel = [-0.2, -0.1, 0.0, 0.1, 0.2]
        tank_v, _ = tank.branch_curve(channel, [0.6, 0.7, 0.8, 0.9, 0.95], 2e-12)
        self.assertGreater(-tank_v[0], tank_v[-1])

    def test_bad_ratio_fails(self):
        with self.assertRaises(tank.ModelError):
            tank.branch_curve([-0.1, 0.0, 0.1], [0.8, 1.2, 0.8], 2e-12)
        with self.assertRaises(tank.ModelError):
            tank.branch_curve([0.1, 0.2, 0.3], [0.8, 0.8, 0.8], 2e-12)


class DrainCurrent(unittest.TestCase):

    GRID = [-0.1, 0.0, 0.1]

    def test_sides_are_averaged(self):
        # node n at -v reads node p's current at +v
        rows = [[-0.1, 3e-3, 1e-3], [0.0, 2e-3, 2e-3], [0.1, 1e-3, 3e-3]]
        current = blocks.drain_current(self.GRID, rows)
        self.assertEqual(current, [3e-3, 2e-3, 1e-3])
        rows[0][1] = 5e-3
        self.assertAlmostEqual(blocks.drain_current(self.GRID, rows)[0], 4e-3, places=12)

    def test_rows_off_the_grid_fail(self):
        with self.assertRaises(tank.ModelError):
            blocks.drain_current(self.GRID, [[-0.1, 1e-3, 1e-3], [0.1, 1e-3, 1e-3]])

    def test_current_out_of_the_node_fails(self):
        rows = [[-0.1, 3e-3, 1e-3], [0.0, -2e-3, 2e-3], [0.1, 1e-3, 3e-3]]
        with self.assertRaises(tank.ModelError):
            blocks.drain_current(self.GRID, rows)

    def test_not_finite_fails(self):
        rows = [[-0.1, 3e-3, 1e-3], [0.0, float("nan"), 2e-3], [0.1, 1e-3, 3e-3]]
        with self.assertRaises(tank.ModelError):
            blocks.drain_current(self.GRID, rows)


# ------------------------------------------------------------------------------
# Frequency and phase noise
# ------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_tank_frequency(self):
        # 2.02 nH and 1045 fF per node, 1/(2 pi sqrt(2.02n * 522.5f))
        f = tank.tank_frequency(2e-9, 10, 1045e-15)
        self.assertAlmostEqual(f / 1e9, 4.8989, places=3)

    def test_tank_frequency_away_from_q_point(self):
        # the differential admittance j w C/2 + 1/(R + j w L) is real at f
        inductance, capacitance = 2e-9, 930e-15
        series = 2 * math.pi * 4.9e9 * inductance / 10
        f = tank.tank_frequency(inductance, 10, capacitance)
        w = 2 * math.pi * f
        admittance = 1j * w * capacitance / 2 + 1 / (series + 1j * w * inductance)
        self.assertLess(abs(admittance.imag), 1e-9)
        self.assertAlmostEqual(f / 1e9, 5.1958, places=3)
        fixed_q = 1 / (2 * math.pi * math.sqrt(2.02e-9 * capacitance / 2))
        self.assertGreater(f - fixed_q, 2e6)

    def test_parallel_inductance(self):
        self.assertAlmostEqual(tank.parallel_inductance(2e-9, 10, 4.9e9), 2.02e-9)
        self.assertAlmostEqual(tank.parallel_inductance(2e-9, 10, 9.8e9) / 1e-9,
                               2.005, places=6)
        with self.assertRaises(tank.ModelError):
            tank.parallel_inductance(2e-9, 10, 0)

    def test_leeson_hand_value(self):
        # 2 * 4 * 1.380649e-23 * 300 / 1 mW * (5 GHz / (2 * 10 * 1 MHz))^2
        value = tank.leeson_dbc(5e9, 1e6, 10, 1e-3, 300, 4)
        self.assertAlmostEqual(value, -116.838, places=3)

    def test_leeson_rejects_zero(self):
        with self.assertRaises(tank.ModelError):
            tank.leeson_dbc(5e9, 1e6, 0, 1e-3, 300, 4)
        with self.assertRaises(tank.ModelError):
            tank.leeson_dbc(5e9, 1e6, 10, float("nan"), 300, 4)

    def test_tank_power_uses_differential_swing(self):
        self.assertAlmostEqual(tank.tank_power(0.4, 600), 0.64 / 1200, places=12)

    def test_worst_error_both_orders(self):
        error, index = tank.worst_error_pct([5.00e9, 4.90e9], [5.01e9, 4.95e9])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(error, 100 * 0.05 / 4.95, places=6)
        error, index = tank.worst_error_pct([4.90e9, 5.00e9], [4.95e9, 5.01e9])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(error, 100 * 0.05 / 4.95, places=6)

    def test_worst_error_sign(self):
        # a model that reads low counts as much as one that reads high
        error, _ = tank.worst_error_pct([4.95e9], [5.00e9])
        self.assertAlmostEqual(error, 1.0, places=6)

    def test_worst_error_bad_input(self):
        with self.assertRaises(tank.ModelError):
            tank.worst_error_pct([5e9], [5e9, 4.9e9])
        with self.assertRaises(tank.ModelError):
            tank.worst_error_pct([], [])
        with self.assertRaises(tank.ModelError):
            tank.worst_error_pct([5e9], [0.0])


class Window(unittest.TestCase):

    def record(self, frequency, peak, length=40e-9, step=1e-12):
        count = int(length / step)
        time = [k * step for k in range(count)]
        difference = [peak * math.sin(2 * math.pi * frequency * t + 0.3) for t in time]
        return time, difference, [0.6] * count

    def test_known_sine(self):
        time, difference, bias = self.record(4.9e9, 0.84)
        f, swing, mean = wave.window_figures(time, difference, bias, 20e-9, 40e-9)
        self.assertAlmostEqual(f / 4.9e9, 1.0, places=4)
        self.assertAlmostEqual(swing, 0.42, places=3)
        self.assertAlmostEqual(mean, 0.6, places=9)

    def test_flat_record_fails(self):
        time, _, bias = self.record(4.9e9, 0.8)
        with self.assertRaises(tank.ModelError):
            wave.window_figures(time, [1e-3] * len(time), bias, 20e-9, 40e-9)

    def test_window_outside_record_fails(self):
        time, difference, bias = self.record(4.9e9, 0.8)
        with self.assertRaises(tank.ModelError):
            wave.window_figures(time, difference, bias, 50e-9, 60e-9)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def sample_values():
    grid = [-0.5, 0.0, 0.5]
    return {
        "inductance": 2e-9, "inductor_q": 10.0, "c_fixed": 500e-15,
        "c_load": 30e-15, "c_bit": [30e-15, 60e-15, 120e-15],
        "swing": [0.4] * 8, "pair_v": grid, "pair_c": [0.0, 0.0, 0.0],
        "varactor_v": grid,
        "varactor_c": [(0.0, [3e-13] * 3), (1.2, [3e-13] * 3)],
        "varactor_u": [(0.0, [-0.45, 0.0, 0.45]), (1.2, [-0.45, 0.0, 0.45])],
        "pair_i": [2e-3, 1e-3, 0.0], "common_f": [8e9, 12e9],
        "common_r": [(code, [5.0, 4.0]) for code in range(8)],
        "common_x": [(code, [-30.0, -20.0]) for code in range(8)],
    }


class ParameterFile(unittest.TestCase):

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.params")
            params.write(path, sample_values(), "test")
            values = params.read(path)
        self.assertAlmostEqual(values["c_fixed"], 500e-15, places=20)
        self.assertEqual(values["c_bit"][2], 120e-15)
        self.assertEqual(len(values["varactor_u"]), 2)
        self.assertEqual(values["common_x"][7], (7.0, [-30.0, -20.0]))

    def test_missing_common_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.params")
            params.write(path, sample_values(), "test")
            text = open(path).read().replace("common_r     3 ", "common_r     9 ")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(tank.ModelError):
                params.read(path)

    def test_missing_name_fails(self):
        values = sample_values()
        del values["c_load"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(tank.ModelError):
                params.write(os.path.join(folder, "p.params"), values, "test")

    def test_garbled_file_fails(self):
        with self.assertRaises(tank.ModelError):
            params.read(os.path.join(CASES, "model_garbled.params"))

    def test_missing_file_fails(self):
        with self.assertRaises(tank.ModelError):
            params.read(os.path.join(CASES, "model_absent.params"))


if __name__ == "__main__":
    unittest.main()
