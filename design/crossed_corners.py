#!/usr/bin/env python3
"""Crossed-corner runs of the block benches"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice

# Crossings that the four locked corners leave out. slow_cold (slow devices at -40 C) is a locked corner
# and runs in every CI run, so it is not repeated here.
CROSSINGS = {
    "fast_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                     "params": {"vddq": 0.38, "rext_pct": -1.0}},
    "fast_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                 "params": {"vddq": 0.42, "rext_pct": 1.0}},
    "slow_bcs": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                 "params": {"vddq": 0.38, "rext_pct": -1.0}},
}


def environment(name, corner, folder, header, netlist):
    """Variables that signoff would set for a corner of this name."""
    variables = dict(os.environ)
    variables.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
                      "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
                      "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                      "SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": "1"})
    for key, value in corner["params"].items():
        variables[f"SIGNOFF_{key.upper()}"] = str(value)
    return variables


def run_bench(name, corner, bench, out):
    """One command bench at one crossing; its log and exit status."""
    folder = out / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_text(name, corner))
    netlist = spice.all_cells_netlist(folder / "cells.spice")
    print(f"start {bench} at {name}", flush=True)
    result = subprocess.run([sys.executable, "benches/lane.py", bench], cwd=ROOT, capture_output=True, text=True,
                            env=environment(name, corner, folder, header, netlist))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(f"done {bench} at {name}: exit {result.returncode}", flush=True)
    return name, bench, result.returncode, result.stdout + result.stderr


def figures(log):
    """Figures of a bench log, in printed order."""
    found = {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossed", type=Path)
    parser.add_argument("--jobs", default=4, type=int)
    parser.add_argument("--bench", action="append", help="bench modes of benches/lane.py (default: every group)")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    benches = args.bench or list(spice_groups())
    jobs = [(name, corner, bench, out) for name, corner in CROSSINGS.items() for bench in benches]

    # run every bench at every crossing
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_bench(*job), jobs))

    # print the figures side by side
    table = {}
    for name, bench, status, log in results:
        table.setdefault(bench, {})[name] = (status, figures(log))
    for bench, by_crossing in table.items():
        print(f"\n## {bench}")
        names = list(CROSSINGS)
        print("| figure | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 1) + "|")
        keys = []
        for status, found in by_crossing.values():
            keys += [key for key in found if key not in keys]
        for key in keys:
            cells = [f"{by_crossing[name][1][key]:.4g}" if key in by_crossing[name][1] else "not printed"
                     for name in names]
            print(f"| {key} | " + " | ".join(cells) + " |")
        print("| exit status | " + " | ".join(str(by_crossing[name][0]) for name in names) + " |")
    return 0


def spice_groups():
    sys.path.insert(0, str(ROOT / "benches"))
    from benches import lane
    return lane.GROUPS


if __name__ == "__main__":
    sys.exit(main())
