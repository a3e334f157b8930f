import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from flocdc import flowreport

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"

# stands in for flow/run.sh: copies the reports in FAKE_REPORTS into the flow folder and exits with FAKE_EXIT
FAKE_FLOW = """#!/usr/bin/env bash
set -e
reports="$FLOCDC_FLOW_DIR/reports/ihp-sg13g2/flocdc_ctrl/base"
mkdir -p "$reports"
for report in $FAKE_REPORTS; do cp "$report" "$reports/"; done
exit "${FAKE_EXIT:-0}"
"""


def write_truncated(path):
    """The known finish report cut off inside its last path, as a flow stopped mid-write leaves it."""
    lines = (CASES / "finish.rpt").read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:300]))
    return path


class Slacks(unittest.TestCase):

    def test_known_report(self):
        setup, hold = flowreport.slacks(CASES / "finish.rpt")
        self.assertEqual((setup.value, setup.corner, setup.line), (8.03, "slow", 196))
        self.assertEqual((hold.value, hold.corner, hold.line), (0.11, "fast", 133))

    def test_worst_listed_first_or_last(self):
        setup, hold = flowreport.slacks(CASES / "slow_worse.rpt")
        self.assertEqual((setup.value, setup.corner), (2.5, "slow"))
        self.assertEqual((hold.value, hold.corner), (0.25, "slow"))
        setup, hold = flowreport.slacks(CASES / "fast_worse.rpt")
        self.assertEqual((setup.value, setup.corner), (-0.35, "fast"))
        self.assertEqual((hold.value, hold.corner), (0.12, "fast"))

    def test_missing_report(self):
        with self.assertRaises(flowreport.ReportError):
            flowreport.slacks(CASES / "absent.rpt")

    def test_truncated_report(self):
        with tempfile.TemporaryDirectory() as folder:
            report = write_truncated(Path(folder) / "6_finish.rpt")
            with self.assertRaisesRegex(flowreport.ReportError, "path without a slack"):
                flowreport.slacks(report)

    def test_garbled_text(self):
        known = (CASES / "finish.rpt").read_text()
        garbled = {
            "sign": known.replace("0.11   slack (MET)", "-0.11   slack (MET)"),
            "no hold section": known.replace("finish report_checks -path_delay min", "finish report_checks"),
            "no corner": known.replace("Corner: fast", "Corner:"),
            "no paths": known.split("Startpoint:")[0],
        }
        for name, text in garbled.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                report = Path(folder) / "6_finish.rpt"
                report.write_text(text)
                with self.assertRaises(flowreport.ReportError):
                    flowreport.slacks(report)


class Violations(unittest.TestCase):

    def test_known_report(self):
        self.assertEqual(flowreport.violations(CASES / "route_drc.rpt"), 3)

    def test_clean_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "5_route_drc.rpt"
            report.write_text("")
            self.assertEqual(flowreport.violations(report), 0)
            report.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
            with self.assertRaises(flowreport.ReportError):
                flowreport.violations(report)
            report.unlink()
            with self.assertRaises(flowreport.ReportError):
                flowreport.violations(report)


class Bench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        base = Path(self.folder.name)
        self.project = base / "project"
        (self.project / "benches").mkdir(parents=True)
        (self.project / "flow").mkdir()
        shutil.copy(ROOT / "benches" / "flow.py", self.project / "benches")
        shutil.copytree(ROOT / "flocdc", self.project / "flocdc", ignore=shutil.ignore_patterns("__pycache__"))
        fake = self.project / "flow" / "run.sh"
        fake.write_text(FAKE_FLOW)
        fake.chmod(0o755)
        self.work = base / "run"
        self.work.mkdir()
        self.staged = base / "staged"
        self.clean_route = base / "clean_drc.rpt"
        self.clean_route.write_text("")

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, finish, route, exit_code=0):
        shutil.rmtree(self.staged, ignore_errors=True)
        self.staged.mkdir()
        for source, name in ((finish, "6_finish.rpt"), (route, "5_route_drc.rpt")):
            if source:
                shutil.copy(source, self.staged / name)
        reports = " ".join(str(report) for report in sorted(self.staged.iterdir()))
        environment = dict(os.environ, SIGNOFF_DIR=str(self.work), FAKE_EXIT=str(exit_code), FAKE_REPORTS=reports)
        return subprocess.run([sys.executable, "benches/flow.py"], cwd=self.project, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_figures(self):
        run = self.run_bench(CASES / "finish.rpt", self.clean_route)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("setup_slack_ns = 8.030\n", run.stdout)
        self.assertIn("hold_slack_ns = 0.110\n", run.stdout)
        self.assertIn("route_violations = 0\n", run.stdout)

    def test_failures(self):
        cases = {
            "flow fails": (CASES / "finish.rpt", self.clean_route, 2),
            "no route report": (CASES / "finish.rpt", None, 0),
            "no finish report": (None, self.clean_route, 0),
            "truncated": (write_truncated(Path(self.folder.name) / "truncated.rpt"), self.clean_route, 0),
        }
        for name, (finish, route, exit_code) in cases.items():
            with self.subTest(name):
                run = self.run_bench(finish, route, exit_code)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn("setup_slack_ns", run.stdout)


if __name__ == "__main__":
    unittest.main()
