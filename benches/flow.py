#!/usr/bin/env python3
"""The controller through the stock OpenROAD flow, with its worst slacks and routing violations."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import flowreport  # noqa: E402

REPORTS = Path("reports/ihp-sg13g2/flocdc_ctrl/base")


def main():
    # A fresh folder every run, so that no report of an earlier run can be read.
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    began = time.monotonic()
    with open(work / "flow.log", "w") as log:
        run = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                             env={**os.environ, "FLOCDC_FLOW_DIR": str(work)})
    wall = time.monotonic() - began
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode:
        raise flowreport.ReportError(f"the flow stopped with exit code {run.returncode}, see {work / 'flow.log'}")

    setup, hold = flowreport.slacks(work / REPORTS / "6_finish.rpt")
    route = flowreport.violations(work / REPORTS / "5_route_drc.rpt")
    for name, slack in (("setup", setup), ("hold", hold)):
        print(f"flow: worst {name} slack at {slack.corner}, 6_finish.rpt line {slack.line}", file=sys.stderr)

    print(f"setup_slack_ns = {setup.value:.3f}")
    print(f"hold_slack_ns = {hold.value:.3f}")
    print(f"route_violations = {route}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except flowreport.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
