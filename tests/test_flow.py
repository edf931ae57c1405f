import importlib.util
import os
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class Report(unittest.TestCase):
    def test_each_corner_and_check_kept_apart(self):
        slack, antenna = flow.report_figures(case("flow_report_good.txt"))
        self.assertEqual(slack[("slow", "setup")], 13.2028)
        self.assertEqual(slack[("slow", "hold")], 0.2887)
        self.assertEqual(slack[("fast", "setup")], 14.7574)
        self.assertEqual(slack[("fast", "hold")], 0.1355)
        self.assertEqual(antenna, 0)

    def test_lines_in_the_other_order_and_negative_slack(self):
        slack, antenna = flow.report_figures(case("flow_report_swapped.txt"))
        self.assertEqual(slack[("slow", "setup")], -1.5)
        self.assertEqual(slack[("fast", "hold")], -0.042)
        self.assertEqual(antenna, 3)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.report_figures(case("flow_report_cut.txt"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.report_figures(case("flow_report_garbled.txt"))

    def test_slack_of_an_untimed_design_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.report_figures(case("flow_report_unclocked.txt"))


class Route(unittest.TestCase):
    def test_final_count_not_an_iteration(self):
        self.assertEqual(flow.route_violations(case("flow_route_clean.json"), ""), 0)
        self.assertEqual(flow.route_violations(case("flow_route_four.json"), "violation type: Short\n"), 4)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route_cut.json"), "")

    def test_garbled_metrics_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route_garbled.json"), "")

    def test_report_against_a_zero_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route_clean.json"), "violation type: Short\n")


class Tools(unittest.TestCase):
    def test_missing_flow_fails(self):
        with mock.patch.dict(os.environ, {"FLOW_HOME": str(CASES)}):
            with self.assertRaises(flow.FlowError):
                flow.main()


if __name__ == "__main__":
    unittest.main()
