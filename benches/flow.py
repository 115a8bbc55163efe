#!/usr/bin/env python3
"""Flow bench"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow

PLATFORM_RUN = Path("ihp-sg13g2") / "phy_ctrl" / "base"


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "flow"
    environment = dict(os.environ, FLOW_WORK=str(work))

    # Place and route the logic
    start = time.monotonic()
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), "finish"], env=environment)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: finished in {time.monotonic() - start:.0f} s, {used.ru_utime + used.ru_stime:.0f} CPU s",
          flush=True)
    if result.returncode:
        sys.exit(f"flow: the stock flow stopped with exit code {result.returncode}")

    # Read the flow's own reports
    try:
        violations = flow.route_violations(work / "logs" / PLATFORM_RUN / "5_2_route.json")
        derate = flow.derate_pct(work / "results" / PLATFORM_RUN / "6_final.sdc")
        slacks = flow.slacks(work / "reports" / PLATFORM_RUN / "corners.rpt")
        sizes = flow.sizes(work / "logs" / PLATFORM_RUN / "6_report.json")
    except flow.FlowReportError as error:
        sys.exit(f"flow: {error}")

    report("route_violations", violations)
    report("derate_pct", derate)
    for name, value in slacks.items():
        report(name, value)
    for name, value in sizes.items():
        report(name, value)
    report("flow_cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
