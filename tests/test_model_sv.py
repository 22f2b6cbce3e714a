# ==============================================================================
# test_model_sv.py    lo_vco in Icarus against closed forms
# ==============================================================================

import math
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "model", "lo_vco.sv")


def closed_form(node_capacitance, inductance=2e-9, quality=10.0):
    series = 2 * math.pi * 4.9e9 * inductance / quality
    square = 2 / (inductance * node_capacitance) - (series / inductance) ** 2
    return math.sqrt(square) / (2 * math.pi)


@unittest.skipUnless(shutil.which("iverilog"), "Icarus is not installed")
class ModelInIcarus(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_top(self, top, plusargs):
        binary = os.path.join(self.folder, "sim.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, top], check=True)
        result = subprocess.run(["vvp", "-n", binary] + plusargs,
                                capture_output=True, text=True, cwd=self.folder)
        return result.returncode, result.stdout + result.stderr

    def sweep(self, path):
        return self.run_top(os.path.join(ROOT, "model", "sweep_tb.sv"),
                            ["+vco_params=" + path, "+vsearch=0.4"])

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def constant_text(self):
        with open(os.path.join(CASES, "model_constant.params")) as handle:
            return handle.read()

    def search_lines(self, output):
        return {int(w[1]): float(w[2]) for w in
                (line.split() for line in output.splitlines()) if w[:1] == ["search"]}

    def test_constant_capacitance_frequency(self):
        # 500 + 30 + 300 fF at code 0, plus 30, 60 and 120 fF per bit
        status, output = self.sweep(os.path.join(CASES, "model_constant.params"))
        self.assertEqual(status, 0, output)
        found = self.search_lines(output)
        self.assertAlmostEqual(found[0] / closed_form(830e-15), 1, places=6)
        self.assertAlmostEqual(found[5] / closed_form(980e-15), 1, places=6)
        self.assertAlmostEqual(found[7] / closed_form(1040e-15), 1, places=6)

    def test_linear_cv_keeps_its_centre(self):
        # a varactor C-V linear in the tank voltage with a linear channel
        # holds no offset, so its first harmonic is its value at 0 V
        text = self.constant_text().replace(
            "varactor_c   0 3e-13 3e-13 3e-13", "varactor_c   0 2e-13 3e-13 4e-13").replace(
            "varactor_c   1.2 3e-13 3e-13 3e-13", "varactor_c   1.2 2e-13 3e-13 4e-13")
        status, output = self.sweep(self.write("linear.params", text))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(self.search_lines(output)[0] / closed_form(830e-15), 1,
                               places=5)

    def linear_common_mode(self, pair_i, resistance, reactance):
        # varactor 200 + 200 v fF at every vtune, common-mode Z flat in f
        text = self.constant_text().replace(
            "varactor_c   0 3e-13 3e-13 3e-13", "varactor_c   0 2e-13 3e-13 4e-13").replace(
            "varactor_c   1.2 3e-13 3e-13 3e-13", "varactor_c   1.2 2e-13 3e-13 4e-13").replace(
            "pair_i       0 0 0", "pair_i       " + pair_i)
        for code in range(8):
            text = text.replace("common_r     %d 0 0" % code,
                                "common_r     %d %g %g" % (code, resistance, resistance))
            text = text.replace("common_x     %d 0 0" % code,
                                "common_x     %d %g %g" % (code, reactance, reactance))
        status, output = self.sweep(self.write("common.params", text))
        self.assertEqual(status, 0, output)
        return self.search_lines(output)[0]

    def test_varactor_second_harmonic(self):
        # I2 = j w C1 a^2 / 2 into X gives V2 = X w C1 a^2 / 2, and the first
        # harmonic moves by C1 V2 / 2
        omega = 2 * math.pi * closed_form(830e-15)
        v2 = -100 * omega * 200e-15 * 0.4 ** 2 / 2
        found = self.linear_common_mode("0 0 0", 0, -100)
        self.assertAlmostEqual(found / closed_form(830e-15 + 200e-15 * v2 / 2), 1,
                               places=5)

    def test_pair_second_harmonic(self):
        # 4 mA/V |v| has 4 mA/V a 4 / (3 pi) at 2 f, V2 = -R I2
        v2 = -100 * 4e-3 * 0.4 * 4 / (3 * math.pi)
        found = self.linear_common_mode("2e-3 0 2e-3", 100, 0)
        self.assertAlmostEqual(found / closed_form(830e-15 + 200e-15 * v2 / 2), 1,
                               places=5)

    def test_common_row_missing_fails(self):
        text = "\n".join(line for line in self.constant_text().splitlines()
                         if not line.startswith("common_x     5"))
        status, output = self.sweep(self.write("common.params", text))
        self.assertNotEqual(status, 0)
        self.assertIn("code 5 missing", output)

    def test_varactor_interpolates_in_vtune(self):
        # 0.4 V is a third of the way from 300 fF at 0 V to 600 fF at 1.2 V
        text = self.constant_text().replace(
            "varactor_c   1.2 3e-13 3e-13 3e-13", "varactor_c   1.2 6e-13 6e-13 6e-13")
        status, output = self.sweep(self.write("slope.params", text))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(self.search_lines(output)[0] / closed_form(930e-15), 1,
                               places=6)

    def test_phase_order_and_rates(self):
        status, output = self.run_top(os.path.join(CASES, "model_phase_tb.sv"),
                                      ["+vco_params=" + os.path.join(CASES, "model_constant.params")])
        self.assertEqual(status, 0, output)
        rises = [(float(w[2]), w[1]) for w in (line.split() for line in output.splitlines())
                 if w[:1] == ["rise"]]
        f = closed_form(980e-15)
        order = [name for _, name in sorted(rises)[:5]]
        self.assertEqual(order, ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n", "lo_i_p"])
        times = sorted(t for t, _ in rises)
        self.assertAlmostEqual((times[1] - times[0]) * 1e-9 * f, 0.5, places=4)
        lines = dict(line.split(None, 1) for line in output.splitlines() if " " in line)
        self.assertAlmostEqual(float(lines["f_vco"]) / f, 1, places=6)
        self.assertAlmostEqual(float(lines["div16"]) / (f / 16), 1, places=3)
        self.assertEqual(lines["off"].split()[:5], ["0"] * 5)

    def test_missing_file_fails(self):
        status, output = self.sweep(os.path.join(self.folder, "absent.params"))
        self.assertNotEqual(status, 0)
        self.assertIn("cannot open", output)

    def test_missing_plusarg_fails(self):
        status, output = self.run_top(os.path.join(ROOT, "model", "sweep_tb.sv"),
                                      ["+vsearch=0.4"])
        self.assertNotEqual(status, 0)
        self.assertIn("no +vco_params", output)

    def test_garbled_value_fails(self):
        status, output = self.sweep(os.path.join(CASES, "model_garbled.params"))
        self.assertNotEqual(status, 0)
        self.assertIn("not a number", output)

    def test_missing_parameter_fails(self):
        text = "\n".join(line for line in self.constant_text().splitlines()
                         if not line.startswith("c_load"))
        status, output = self.sweep(self.write("short.params", text))
        self.assertNotEqual(status, 0)
        self.assertIn("c_load missing", output)

    def test_wrong_count_fails(self):
        text = self.constant_text().replace("swing        0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4",
                                            "swing        0.4 0.4")
        status, output = self.sweep(self.write("count.params", text))
        self.assertNotEqual(status, 0)
        self.assertIn("needs 8", output)


if __name__ == "__main__":
    unittest.main()
