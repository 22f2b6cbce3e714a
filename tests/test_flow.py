# ==============================================================================
# test_flow.py    Report reader of the OpenROAD flow
# ==============================================================================

import os
import sys
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ViolationTest(unittest.TestCase):

    def test_drc_records_counted(self):
        self.assertEqual(run_flow.drc_violations(case("flow_drc_four.rpt")), 4)

    def test_empty_drc_report_is_clean(self):
        self.assertEqual(run_flow.drc_violations(""), 0)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(FlowError):
            run_flow.drc_violations(case("flow_drc_garbled.rpt"))
        with self.assertRaises(FlowError):
            run_flow.drc_violations("Segmentation fault\n")

    def test_final_counts_added(self):
        count = run_flow.violations(case("flow_drc_four.rpt"),
                                    case("flow_route.log"),
                                    case("flow_antenna.rpt"))
        self.assertEqual(count, 5)

    def test_clean_route(self):
        self.assertEqual(
            run_flow.violations("", case("flow_route_clean.log"), ""), 0)

    def test_report_and_log_must_agree(self):
        with self.assertRaises(FlowError):
            run_flow.violations("", case("flow_route.log"),
                                case("flow_antenna.rpt"))
        with self.assertRaises(FlowError):
            run_flow.violations("", case("flow_route_clean.log"),
                                case("flow_antenna.rpt"))

    def test_missing_antenna_check_fails(self):
        log = "\n".join(line for line in case("flow_route_clean.log").splitlines()
                        if "ANT-0002" not in line)
        with self.assertRaises(FlowError):
            run_flow.violations("", log, "")

    def test_missing_router_count_fails(self):
        with self.assertRaises(FlowError):
            run_flow.violations("", "[INFO ANT-0002] Found 0 net violations.\n", "")


class SlackTest(unittest.TestCase):

    def test_known_slacks_with_sign(self):
        table = run_flow.slacks(case("flow_sta_slow.log"))
        self.assertAlmostEqual(table[("div16", "setup")], -0.1234)
        self.assertAlmostEqual(table[("ref_clk", "hold")], 0.297611)
        self.assertAlmostEqual(table[("ref_clk", "setup")], 10.705371)

    def test_worst_over_corners_in_both_orders(self):
        slow = run_flow.slacks(case("flow_sta_slow.log"))
        fast = run_flow.slacks(case("flow_sta_fast.log"))
        for corners in ({"slow": slow, "fast": fast},
                        {"fast": fast, "slow": slow}):
            self.assertAlmostEqual(run_flow.worst(corners, "setup"), -0.1234)
            self.assertAlmostEqual(run_flow.worst(corners, "hold"), 0.0412)

    def test_garbled_slack_fails(self):
        with self.assertRaises(FlowError):
            run_flow.slacks(case("flow_sta_garbled.log"))

    def test_unconstrained_group_fails(self):
        with self.assertRaises(FlowError):
            run_flow.slacks(case("flow_sta_unconstrained.log"))

    def test_missing_clock_fails(self):
        text = "\n".join(line for line in case("flow_sta_fast.log").splitlines()
                         if "div16 hold" not in line)
        with self.assertRaises(FlowError):
            run_flow.slacks(text)
        with self.assertRaises(FlowError):
            run_flow.slacks("")

    def test_repeated_slack_fails(self):
        text = case("flow_sta_fast.log") + "slack div16 hold 0.5\n"
        with self.assertRaises(FlowError):
            run_flow.slacks(text)

    def test_no_corner_fails(self):
        with self.assertRaises(FlowError):
            run_flow.worst({}, "setup")

    def test_timing_script_derates(self):
        script = run_flow.STA_SCRIPT.format(
            liberty="slow.lib", netlist="6_final.v", design="lo_search",
            sdc="lo_search.sdc", spef="6_final.spef", clocks="ref_clk div16")
        self.assertIn("set_timing_derate -early 0.95", script)
        self.assertIn("set_timing_derate -late  1.05", script)
        self.assertIn("read_spef 6_final.spef", script)
        self.assertIn("foreach clock {ref_clk div16}", script)


class InputTest(unittest.TestCase):

    def test_known_areas(self):
        figures = run_flow.areas(case("flow_metrics.json"))
        self.assertEqual(figures["cells"], 156)
        self.assertAlmostEqual(figures["cell_area_um2"], 2763.33)
        self.assertAlmostEqual(figures["core_area_um2"], 8360.76)

    def test_incomplete_metrics_fail(self):
        with self.assertRaises(FlowError):
            run_flow.areas('{"finish__design__core__area": 8360.76}')
        with self.assertRaises(FlowError):
            run_flow.areas("{not json")

    def test_missing_report_fails(self):
        with self.assertRaises(FlowError):
            run_flow.read(os.path.join(HERE, "cases", "flow_absent.rpt"))

    def test_missing_flow_home_fails(self):
        with mock.patch.dict(os.environ, {"FLOW_HOME": ""}):
            with mock.patch("sys.stderr"):
                self.assertEqual(run_flow.main(), 1)


if __name__ == "__main__":
    unittest.main()
