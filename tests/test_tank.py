# ==============================================================================
# test_tank.py    Tank arithmetic and netlist reading
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from lomeasure import tank  # noqa: E402

NETLIST = """
.subckt vco_core tank_p tank_n vbias vtune code2 code1 code0 codeb2 codeb1
+ codeb0 vss
* pair
xm_p tank_p gate_p vss vss sg13_lv_nmos w=28u l=0.13u ng=14
xcv_p tank_p var_p cap_cmim w=36.5u l=36.5u
.ends vco_core
.subckt tank_inductor tank_p tank_n ct
l_p tank_p mid_p 1n
r_p mid_p ct 3.08
.ends tank_inductor
"""


class TankTest(unittest.TestCase):

    def test_parallel_resistance_at_band_edge(self):
        self.assertAlmostEqual(tank.parallel_resistance(2e-9, 6.16, 4.80e9),
                               590.6, delta=0.5)

    def test_node_capacitance_at_centre(self):
        self.assertAlmostEqual(tank.node_capacitance(2e-9, 6.16, 4.90e9) * 1e15,
                               1044.6, delta=1.0)

    def test_frequency_falls_with_capacitance(self):
        f = tank.frequency_for(1000e-15, 5e9, 1210e-15)
        self.assertAlmostEqual(f / 1e9, 5 / 1.1, places=6)

    def test_rejects_non_physical_tank(self):
        with self.assertRaises(ValueError):
            tank.parallel_resistance(2e-9, 0, 4.8e9)
        with self.assertRaises(ValueError):
            tank.node_capacitance(-2e-9, 6.16, 4.8e9)


class FirstHarmonicTest(unittest.TestCase):

    volts = [-1 + 0.01 * k for k in range(201)]

    def test_constant(self):
        c = [5.0] * len(self.volts)
        self.assertAlmostEqual(
            tank.first_harmonic_capacitance(self.volts, c, 0.0, 0.5), 5.0, 6)

    def test_odd_part_cancels(self):
        c = [2.0 + 3.0 * v for v in self.volts]
        self.assertAlmostEqual(
            tank.first_harmonic_capacitance(self.volts, c, 0.0, 0.6), 2.0, 4)

    def test_square_law_weighting(self):
        # (1/pi) integral of A^2 cos^2 sin^2 over a cycle is A^2/4
        c = [v * v for v in self.volts]
        self.assertAlmostEqual(
            tank.first_harmonic_capacitance(self.volts, c, 0.0, 0.8),
            0.16, delta=2e-3)

    def test_step_at_centre_averages(self):
        c = [1.0 if v > 0 else 3.0 for v in self.volts]
        self.assertAlmostEqual(
            tank.first_harmonic_capacitance(self.volts, c, 0.0, 0.5), 2.0,
            delta=0.02)

    def test_sweep_must_span_the_swing(self):
        with self.assertRaises(ValueError):
            tank.first_harmonic_capacitance(self.volts, [1] * 201, 0.5, 0.6)

    def test_series(self):
        self.assertAlmostEqual(tank.series(2.0, 2.0), 1.0)


class NetlistTest(unittest.TestCase):

    def test_numbers(self):
        self.assertAlmostEqual(tank.spice_number("1n"), 1e-9)
        self.assertAlmostEqual(tank.spice_number("28u"), 28e-6)
        self.assertAlmostEqual(tank.spice_number("3.08"), 3.08)
        self.assertAlmostEqual(tank.spice_number("1meg"), 1e6)
        with self.assertRaises(tank.NetlistError):
            tank.spice_number("abc")

    def test_instance(self):
        nodes, model, params = tank.instance(NETLIST, "vco_core", "xm_p")
        self.assertEqual(model, "sg13_lv_nmos")
        self.assertEqual(nodes, ["tank_p", "gate_p", "vss", "vss"])
        self.assertEqual(params["ng"], "14")

    def test_element_value(self):
        self.assertAlmostEqual(
            tank.element_value(NETLIST, "tank_inductor", "l_p"), 1e-9)
        self.assertAlmostEqual(
            tank.element_value(NETLIST, "tank_inductor", "r_p"), 3.08)

    def test_missing_instance_and_cell(self):
        with self.assertRaises(tank.NetlistError):
            tank.instance(NETLIST, "vco_core", "xm_q")
        with self.assertRaises(tank.NetlistError):
            tank.instance(NETLIST, "nocell", "xm_p")

    def test_unclosed_subckt(self):
        with self.assertRaises(tank.NetlistError):
            tank.instance(".subckt vco_core a b\nxm_p a b c d m w=1u\n",
                          "vco_core", "xm_p")


if __name__ == "__main__":
    unittest.main()
