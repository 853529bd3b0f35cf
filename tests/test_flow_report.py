"""Tests of the logic flow's report reader"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "flow_report.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


class FlowReportTest(unittest.TestCase):

    def assert_figures(self, folder, setup, hold, violations):
        result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            f"setup_slack_ns = {setup}",
            f"hold_slack_ns = {hold}",
            f"route_violations = {violations}",
        ])

    def assert_refused(self, folder, words):
        result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def test_known_answer(self):
        print("the slacks of a clean run, worst over both corners")
        self.assert_figures(CASES / "known", "1.909", "0.125", 0)

    def test_slow_corner_worse(self):
        print("setup and hold both worse at the slow corner, negative and with violations")
        self.assert_figures(CASES / "slow_worse", "-0.250", "-0.040", 3)

    def test_fast_corner_worse(self):
        print("setup and hold both worse at the fast corner")
        self.assert_figures(CASES / "fast_worse", "0.700", "0.020", 0)

    def test_missing_corner_fails(self):
        print("a missing fast report is refused")
        self.assert_refused(CASES / "missing", "fast.rpt: cannot be read")

    def test_garbled_line_fails(self):
        print("a line that is not key = value is refused")
        self.assert_refused(CASES / "garbled", "slow.rpt:2: unparsed line")

    def test_empty_report_fails(self):
        print("an empty report is refused")
        self.assert_refused(CASES / "empty", "slow.rpt: no corner, setup_slack_ns, hold_slack_ns")

    def test_wrong_corner_fails(self):
        print("a fast report that holds the slow corner is refused")
        self.assert_refused(CASES / "wrong_corner", "holds the slow corner, not fast")

    def test_bad_values_fail(self):
        print("a slack or a count that is not a number is refused")
        for name, text, words in (
            ("slow.rpt", "corner = slow\nsetup_slack_ns = nan\nhold_slack_ns = 0.5\n", "not a number of ns"),
            ("route.rpt", "route_violations = -1\n", "not a count"),
            ("route.rpt", "route_violations = 0\nroute_violations = 0\n", "given twice"),
        ):
            with self.subTest(file=name, text=text), tempfile.TemporaryDirectory() as scratch:
                folder = Path(scratch)
                for source in (CASES / "known").iterdir():
                    (folder / source.name).write_text(source.read_text())
                (folder / name).write_text(text)
                self.assert_refused(folder, words)

    def test_missing_folder_fails(self):
        print("a folder with no reports is refused")
        with tempfile.TemporaryDirectory() as scratch:
            self.assert_refused(Path(scratch) / "absent", "cannot be read")


if __name__ == "__main__":
    unittest.main(verbosity=1)
