"""Routed flow figures"""

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(route="flow_route.log", drc="flow_route_drc.rpt", slow="flow_timing_slow.rpt",
        fast="flow_timing_fast.rpt"):
    """Exit code, {figure: text} and all output of one run of the script on the test cases."""
    arguments = ["--route-log", str(CASES / route), "--drc", str(CASES / drc),
                 "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = flow_figures.main(arguments)
    values = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = value
    return code, values, out.getvalue() + err.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_figures_of_the_cases(self):
        code, values, _ = run()
        self.assertEqual(code, 0)
        self.assertEqual(values["route_violations"], "2")
        self.assertEqual(values["setup_slack_slow_ns"], "8.7648")
        self.assertEqual(values["hold_slack_slow_ns"], "0.8539")
        self.assertEqual(values["setup_slack_fast_ns"], "9.4642")
        self.assertEqual(values["hold_slack_fast_ns"], "0.2900")

    def test_clean_route(self):
        code, values, _ = run(route="flow_route_clean.log", drc="flow_route_drc_clean.rpt")
        self.assertEqual(code, 0)
        self.assertEqual(values["route_violations"], "0")


class WorstOf(unittest.TestCase):
    def test_worst_corner_first_and_last(self):
        # Setup is worst at the slow corner, listed first, and hold at the fast corner, listed last
        code, values, _ = run()
        self.assertEqual(code, 0)
        self.assertEqual(values["setup_slack_ns"], "8.7648")
        self.assertEqual(values["hold_slack_ns"], "0.2900")

    def test_worst_in_both_orders(self):
        self.assertEqual(flow_figures.worst({"slow": -0.25, "fast": 0.5}), (-0.25, "slow"))
        self.assertEqual(flow_figures.worst({"slow": 0.5, "fast": -0.25}), (-0.25, "fast"))


class Failures(unittest.TestCase):
    def assert_fails(self, message, **cases):
        code, values, output = run(**cases)
        self.assertEqual(code, 1)
        self.assertIn(message, output)
        self.assertNotIn("setup_slack_ns", values)
        self.assertNotIn("hold_slack_ns", values)

    def test_missing_report(self):
        self.assert_fails("cannot read", fast="flow_timing_absent.rpt")
        self.assert_fails("cannot read", drc="flow_route_drc_absent.rpt")

    def test_missing_section(self):
        self.assert_fails("no section 'slow report_worst_slack -min'", slow="flow_timing_no_hold.rpt")
        self.assert_fails("no section 'slow report_worst_slack -max'", slow="flow_timing_fast.rpt")

    def test_unfinished_route(self):
        self.assert_fails("complete detail routing", route="flow_route_unfinished.log")

    def test_route_report_disagrees(self):
        self.assert_fails("lists 0 violations", drc="flow_route_drc_clean.rpt")

    def test_garbled_numbers(self):
        self.assert_fails("'8.76x48'", slow="flow_timing_garbled.rpt")
        self.assert_fails("'2O'", route="flow_route_garbled.log")

    def test_nan(self):
        self.assert_fails("did not run", fast="flow_timing_nan.rpt")


if __name__ == "__main__":
    unittest.main()
