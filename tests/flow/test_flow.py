import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "flow_report.py")

# loaded by path, so that benches/ stays off sys.path for other test folders
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(folder, slack="flow_slack.rpt", drc="flow_drc_clean.rpt", log="flow_route_clean.log", routed=True):
    """A run folder as the stock flow leaves it, from the report excerpts."""
    reports = os.path.join(folder, "reports", flow.STAGE)
    logs = os.path.join(folder, "logs", flow.STAGE)
    results = os.path.join(folder, "results", flow.STAGE)
    for path in (reports, logs, results):
        os.makedirs(path, exist_ok=True)
    if slack:
        shutil.copy(os.path.join(CASES, slack), os.path.join(reports, "6_corner_slack.rpt"))
    if drc:
        shutil.copy(os.path.join(CASES, drc), os.path.join(reports, "5_route_drc.rpt"))
    if log:
        shutil.copy(os.path.join(CASES, log), os.path.join(logs, "5_2_route.log"))
    if routed:
        with open(os.path.join(results, "6_final.odb"), "wb") as handle:
            handle.write(b"odb")


class Slack(unittest.TestCase):
    def test_known_answer(self):
        table = flow.parse_slack(case("flow_slack.rpt"))
        self.assertAlmostEqual(table[("slow", "setup")], 5.9153, places=4)
        self.assertAlmostEqual(table[("fast", "hold")], 0.1454, places=4)
        self.assertAlmostEqual(flow.worst_slack(table, "setup"), 5.9153, places=4)
        self.assertAlmostEqual(flow.worst_slack(table, "hold"), 0.1454, places=4)

    def test_worst_in_either_corner(self):
        table = flow.parse_slack(case("flow_slack_swapped.rpt"))
        self.assertAlmostEqual(flow.worst_slack(table, "setup"), 5.9153, places=4)
        self.assertAlmostEqual(flow.worst_slack(table, "hold"), 0.1454, places=4)

    def test_negative_stays_negative(self):
        table = flow.parse_slack(case("flow_slack_negative.rpt"))
        self.assertAlmostEqual(flow.worst_slack(table, "setup"), -0.3120, places=4)
        self.assertAlmostEqual(flow.worst_slack(table, "hold"), -0.0450, places=4)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_slack(case("flow_slack_no_fast_hold.rpt"))

    def test_garbled_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_slack(case("flow_slack_garbled.rpt"))

    def test_check_without_path_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_slack(case("flow_slack_no_path.rpt"))

    def test_empty_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_slack("")


class Violations(unittest.TestCase):
    def test_drc_known_answer(self):
        self.assertEqual(flow.count_drc(case("flow_drc.rpt"), case("flow_route.log")), 3)

    def test_drc_clean(self):
        self.assertEqual(flow.count_drc(case("flow_drc_clean.rpt"), case("flow_route_clean.log")), 0)

    def test_drc_report_and_log_disagree(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc(case("flow_drc_clean.rpt"), case("flow_route.log"))

    def test_drc_garbled_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc(case("flow_drc_garbled.rpt"), case("flow_route.log"))

    def test_antenna_takes_last_check(self):
        self.assertEqual(flow.count_antenna(case("flow_route.log")), 1)
        self.assertEqual(flow.count_antenna(case("flow_route_clean.log")), 0)

    def test_antenna_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_antenna(case("flow_route_no_antenna.log"))


class RunFolder(unittest.TestCase):
    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, slack="flow_slack_negative.rpt", drc="flow_drc.rpt", log="flow_route.log")
            figures = flow.measure(folder)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.3120, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.0450, places=4)
        self.assertEqual(figures["drc_violations"], 3)
        self.assertEqual(figures["antenna_violations"], 1)
        self.assertEqual(figures["violations"], 4)

    def test_unrouted_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder, routed=False)
            with self.assertRaises(flow.FlowError):
                flow.measure(folder)

    def test_missing_report_prints_no_figure(self):
        for missing in ("slack", "drc", "log"):
            with tempfile.TemporaryDirectory() as folder:
                run_folder(folder, **{missing: None})
                result = subprocess.run(
                    [sys.executable, SCRIPT, folder],
                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, missing)
            self.assertNotIn("=", result.stdout, missing)

    def test_clean_run_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            result = subprocess.run(
                [sys.executable, SCRIPT, folder],
                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("setup_slack_ns = 5.9153", lines)
        self.assertIn("hold_slack_ns = 0.1454", lines)
        self.assertIn("violations = 0", lines)


if __name__ == "__main__":
    unittest.main()
