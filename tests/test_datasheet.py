# ==============================================================================
# test_datasheet.py    Readers and tables of the datasheet script
# ==============================================================================

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

SLOPE = {"name": "slope", "figure": "lo.slope", "max": -5, "unit": "mV/C"}
SPREAD = {"name": "spread", "figure": "quad.spread", "max": 3, "unit": "deg"}
MARGIN = {"name": "margin", "figure": "calmc.margin", "min": 20, "unit": "%"}
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vref = 0.8 }

[[bench]]
name = "lo"
deck = "benches/lo.sp"

[[spec]]
name = "slope"
figure = "lo.slope"
max = -5
unit = "mV/C"
about = "a slope (transistors)"

[[spec]]
name = "absent"
figure = "lo.absent"
min = 0
about = "a row with no figure (transistors)"
"""

SHEET_MARKERS = ["corners", "characteristics", "descriptions", "unmet", "figure tuning", "figure startup",
                 "figure phases", "figure noise", "figure quadrature", "figure calmc"]


def case(name):
    return os.path.join(CASES, name)


class ValuesTest(unittest.TestCase):

    def test_value_keeps_sign_and_unit(self):
        values = datasheet.read_values(case("datasheet_values.csv"))
        entry = values["slope"]["ss_hot"]
        self.assertEqual(entry["values"], [-3.25])
        self.assertEqual(entry["unit"], "mV/C")
        self.assertEqual(entry["kind"], "value")

    def test_statistic_and_samples_are_grouped(self):
        values = datasheet.read_values(case("datasheet_values.csv"))
        self.assertEqual(datasheet.span(values["spread"]["ss_hot"]), (-2.25, 8.75))
        self.assertEqual(values["margin"]["tt"]["kind"], "samples")
        self.assertEqual(sorted(values["margin"]["tt"]["values"]), [15.5, 22.5, 24.5])

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "bad value"):
            datasheet.read_values(case("datasheet_values_garbled.csv"))

    def test_unknown_where_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "where"):
            datasheet.read_values(case("datasheet_values_where.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(case("datasheet_no_such.csv"))

    def test_header_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(path, "w") as handle:
                handle.write("row,where,value,unit,netlist\n")
            with self.assertRaisesRegex(datasheet.DatasheetError, "no values"):
                datasheet.read_values(path)


class SummaryTest(unittest.TestCase):

    def setUp(self):
        self.values = datasheet.read_values(case("datasheet_values.csv"))

    def test_worst_of_two_corners_in_both_orders(self):
        low = {"kind": "value", "values": [1.0], "netlist": "schematic"}
        high = {"kind": "value", "values": [3.0], "netlist": "schematic"}
        upper = {"figure": "x.y", "max": 5}
        lower = {"figure": "x.y", "min": 0}
        for corners in ({"tt": low, "ss_hot": high}, {"ss_hot": high, "tt": low}):
            self.assertEqual(datasheet.worst(upper, corners), (3.0, "ss_hot"))
            self.assertEqual(datasheet.worst(lower, corners), (1.0, "tt"))

    def test_min_typ_max_of_signed_values(self):
        summary = datasheet.row_summary("slope", SLOPE, self.values["slope"], CORNERS)
        self.assertEqual(summary["minimum"], -20.75)
        self.assertEqual(summary["typical"], -12.5)
        self.assertEqual(summary["maximum"], -3.25)
        self.assertEqual(summary["status"], "missed at ss_hot, no figure at ss_cold")

    def test_sigma_bounds_give_mean_and_extremes(self):
        summary = datasheet.row_summary("spread", SPREAD, self.values["spread"], ["tt", "ss_hot"])
        self.assertEqual((summary["minimum"], summary["typical"], summary["maximum"]), (-2.25, 2.5, 8.75))
        self.assertEqual(summary["status"], "missed at ss_hot")

    def test_samples_pick_the_least_for_a_lower_limit(self):
        summary = datasheet.row_summary("margin", MARGIN, self.values["margin"], ["tt", "ss_hot"])
        self.assertEqual(summary["minimum"], 15.5)
        self.assertEqual(summary["maximum"], 28.0)
        self.assertEqual(summary["status"], "missed at tt")

    def test_row_with_no_figure_reads_not_measured(self):
        summary = datasheet.row_summary("slope", SLOPE, {}, CORNERS)
        self.assertIsNone(summary["minimum"])
        self.assertEqual(summary["status"], datasheet.NOT_MEASURED)
        self.assertEqual(datasheet.number_text(summary["minimum"]), datasheet.NOT_MEASURED)

    def test_met_row(self):
        corners = {"tt": {"kind": "value", "values": [2.0], "netlist": "schematic"}}
        summary = datasheet.row_summary("x", {"figure": "a.b", "max": 3}, corners, ["tt"])
        self.assertEqual(summary["status"], "met")


class FiguresTest(unittest.TestCase):

    def test_log_figures(self):
        figures = datasheet.read_figures(case("datasheet_model.log"))
        self.assertEqual(figures["pn_dbc"], -112.31)
        self.assertEqual(figures["pn_code"], 0)

    def test_missing_log_reads_none(self):
        self.assertIsNone(datasheet.read_figures(case("datasheet_no_such.log")))

    def test_not_finite_figure_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not finite"):
            datasheet.read_figures(case("datasheet_model_garbled.log"))

    def test_failed_run_log_reads_empty(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "post.log")
            with open(path, "w") as handle:
                handle.write("post: lo_i_p has no edge\n")
            self.assertEqual(datasheet.read_figures(path), {})
            with self.assertRaisesRegex(datasheet.NotMeasured, "gives no startup_ns"):
                datasheet.needed_figures(path, ("startup_ns",))

    def test_sample_lacking_its_figure_is_set_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            for sample, text in ((1, "margin_min_pct = 22.5\n"), (2, "landed = 0\n"), (3, "")):
                os.makedirs(os.path.join(folder, "tt_sample_%d" % sample))
                with open(os.path.join(folder, "tt_sample_%d" % sample, "command.log"), "w") as handle:
                    handle.write(text)
            found = datasheet.sample_figures(folder, "tt", "margin_min_pct")
        self.assertEqual(found, ([(1, 22.5)], [2, 3]))

    def test_garbled_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "tt_sample_1"))
            with open(os.path.join(folder, "tt_sample_1", "post.log"), "w") as handle:
                handle.write("phase_error_deg = 1.2.3\n")
            with self.assertRaisesRegex(datasheet.DatasheetError, "bad figure"):
                datasheet.sample_figures(folder, "tt", "phase_error_deg")

    def test_samples_in_numeric_order(self):
        with tempfile.TemporaryDirectory() as folder:
            for sample, value in ((10, 1.5), (2, 2.5), (1, 3.5)):
                os.makedirs(os.path.join(folder, "tt_sample_%d" % sample))
                with open(os.path.join(folder, "tt_sample_%d" % sample, "post.log"), "w") as handle:
                    handle.write("phase_error_deg = %g\n" % value)
            found = datasheet.sample_figures(folder, "tt", "phase_error_deg")
        self.assertEqual(found, ([(1, 3.5), (2, 2.5), (10, 1.5)], []))


class LeesonTest(unittest.TestCase):

    CONSTANTS = (5.0e9, 1e6, 4.0)

    def test_known_answer_and_slope(self):
        figures = datasheet.read_figures(case("datasheet_model.log"))
        curve = datasheet.leeson_curve(figures, 27, self.CONSTANTS, offsets=[1e6, 1e7])
        self.assertAlmostEqual(curve[0], -112.31, delta=0.03)
        self.assertAlmostEqual(curve[1] - curve[0], -20.0, places=6)

    def test_curve_that_disagrees_with_the_bench_fails(self):
        figures = datasheet.read_figures(case("datasheet_model_changed.log"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "bench printed"):
            datasheet.leeson_curve(figures, 27, self.CONSTANTS)

    def test_missing_swing_fails(self):
        figures = datasheet.read_figures(case("datasheet_model.log"))
        figures["pn_code"] = 5
        with self.assertRaisesRegex(datasheet.DatasheetError, "swing_5_v"):
            datasheet.leeson_curve(figures, 27, self.CONSTANTS)

    def test_model_constants(self):
        self.assertEqual(datasheet.model_constants(), self.CONSTANTS)


class SheetTest(unittest.TestCase):

    def make_run(self, folder, values):
        os.makedirs(os.path.join(folder, "run", "spec"))
        shutil.copy(values, os.path.join(folder, "run", "spec", "values.csv"))
        with open(os.path.join(folder, "config.toml"), "w") as handle:
            handle.write(CONFIG)
        sheet = os.path.join(folder, "sheet.rst")
        with open(sheet, "w") as handle:
            for name in SHEET_MARKERS:
                handle.write("%s\n\n%s\n" % (datasheet.begin_marker(name), datasheet.end_marker(name)))
        return datasheet.run_folder(os.path.join(folder, "run"), "abc1234"), sheet

    def test_sheet_from_a_folder_with_one_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            run, sheet = self.make_run(folder, case("datasheet_values.csv"))
            datasheet.generate([run], sheet, os.path.join(folder, "config.toml"))
            with open(sheet) as handle:
                text = handle.read()
        self.assertIn("* - slope\n     - -12.5\n     - -12.5\n     - -12.5\n", text)
        self.assertIn("     - lo, abc1234\n     - met\n", text)
        self.assertIn("* - absent\n     - not measured in this run\n", text)
        self.assertIn("The startup plot is not measured in this run (no lo bench at tt).", text)
        self.assertNotIn("datasheet_startup.png", text)

    def test_failed_lo_run_reads_not_measured(self):
        with tempfile.TemporaryDirectory() as folder:
            run, sheet = self.make_run(folder, case("datasheet_values.csv"))
            lo = os.path.join(folder, "run", "spec", "lo", "tt")
            os.makedirs(lo)
            for name in ("lo_wave.txt", "post.log"):
                with open(os.path.join(lo, name), "w") as handle:
                    handle.write("")
            datasheet.generate([run], sheet, os.path.join(folder, "config.toml"))
            with open(sheet) as handle:
                text = handle.read()
        self.assertIn("The startup plot is not measured in this run (spec/lo/tt/post.log gives no startup_ns, "
                      "done_ns, code).", text)

    def test_missing_marker_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run, sheet = self.make_run(folder, case("datasheet_values.csv"))
            with open(sheet) as handle:
                text = handle.read().replace(datasheet.end_marker("unmet") + "\n", "")
            with open(sheet, "w") as handle:
                handle.write(text)
            with self.assertRaisesRegex(datasheet.DatasheetError, "markers for unmet"):
                datasheet.generate([run], sheet, os.path.join(folder, "config.toml"))

    def test_bad_commit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "commit"):
                datasheet.run_folder(folder, "latest")


if __name__ == "__main__":
    unittest.main()
