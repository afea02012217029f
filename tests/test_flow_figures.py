import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "flow", "figures.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swapped(text):
    # The same paths with the second one first
    first, second = text.split("\nStartpoint:", 1)
    return "Startpoint:" + second.rstrip("\n") + "\n\n\n" + first


class Slack(unittest.TestCase):
    def test_known_setup(self):
        self.assertEqual(figures.worst_slack(case("flow_setup_slow.rpt"), "max", "slow"), 8.85)

    def test_known_hold(self):
        self.assertEqual(figures.worst_slack(case("flow_hold_fast.rpt"), "min", "fast"), 0.03)

    def test_worst_in_both_orders(self):
        for name, kind, corner, worst in (("flow_setup_slow.rpt", "max", "slow", 8.85),
                                           ("flow_hold_fast.rpt", "min", "fast", 0.03)):
            text = case(name)
            self.assertEqual(figures.worst_slack(swapped(text), kind, corner), worst)

    def test_negative_slack_keeps_its_sign(self):
        text = case("flow_hold_fast.rpt").replace("0.03   slack (MET)", "-0.05   slack (VIOLATED)")
        self.assertEqual(figures.worst_slack(text, "min", "fast"), -0.05)

    def test_sign_against_verdict_fails(self):
        text = case("flow_hold_fast.rpt").replace("0.03   slack (MET)", "0.03   slack (VIOLATED)")
        with self.assertRaises(figures.ReportError):
            figures.worst_slack(text, "min", "fast")

    def test_wrong_corner_or_check_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.worst_slack(case("flow_setup_slow.rpt"), "max", "fast")
        with self.assertRaises(figures.ReportError):
            figures.worst_slack(case("flow_hold_fast.rpt"), "max", "fast")

    def test_garbled_or_empty_fails(self):
        cut = case("flow_setup_slow.rpt").replace("8.85   slack (MET)", "8.85   slack (ME")
        for text in (cut, "No paths found.\n", ""):
            with self.assertRaises(figures.ReportError):
                figures.worst_slack(text, "max", "slow")


class Route(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(figures.route_violations(case("flow_route.log")), 0)
        text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
        self.assertEqual(figures.route_violations(text), 2)

    def test_no_count_fails(self):
        text = case("flow_route.log").replace("Number of violations", "Number of viol")
        with self.assertRaises(figures.ReportError):
            figures.route_violations(text)


class Command(unittest.TestCase):
    def run_script(self, *paths):
        return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)

    def test_prints_three_figures(self):
        result = self.run_script(os.path.join(CASES, "flow_setup_slow.rpt"),
                                 os.path.join(CASES, "flow_hold_fast.rpt"),
                                 os.path.join(CASES, "flow_route.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["setup_slack_ns = 8.850", "hold_slack_ns = 0.030", "route_violations = 0"])

    def test_missing_report_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(os.path.join(CASES, "flow_setup_slow.rpt"),
                                     os.path.join(folder, "seq_hold_fast.rpt"),
                                     os.path.join(CASES, "flow_route.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("seq_hold_fast.rpt", result.stderr)

    def test_failed_flow_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder,
                               FLOW_HOME=os.path.join(folder, "missing"))
            result = subprocess.run(["bash", os.path.join(ROOT, "flow", "wake_seq.sh")],
                                    capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
