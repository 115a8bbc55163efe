"""Figures of the logic's place and route from the stock flow's reports.

Three files of a finished run are read:

- the detailed router's metrics (``5_2_route.json``), whose key
  ``detailedroute__route__drc_errors`` counts the violation markers left after routing;
- the constraints that OpenROAD wrote after the last step (``6_final.sdc``), whose
  ``set_timing_derate`` lines give the on-chip variation that every step timed with;
- the corner report that flow/report.tcl writes (``corners.rpt``), one line
  ``CHECK_slack_CORNER_ns = VALUE`` for setup and hold at slow and fast.

The derate figure is the smallest margin that the written constraints hold on any
delay: 100 (1 - factor) for an early factor and 100 (factor - 1) for a late one, over
cell and net delays of data and clock paths. A kind of delay with no global derate
counts as 0%.
"""

import json
import math
import re
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
# the final report's size figures, by the name that the bench prints
SIZES = {"die_area_um2": "finish__design__die__area", "cell_area_um2": "finish__design__instance__area__stdcell",
         "cells": "finish__design__instance__count__stdcell"}
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
DELAYS = ("cell_delay", "net_delay")
PATHS = ("data", "clock")
TIMINGS = ("early", "late")
# slack beyond this is OpenSTA's stand-in for a check with no path
UNCONSTRAINED_NS = 1e6


class FlowReportError(ValueError):
    """A report of the flow is missing, incomplete or not in the expected format."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report (did the flow finish?)")
    return path.read_text()


def _metrics(path):
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from error


def route_violations(path):
    """Violation markers that the detailed router left."""
    metrics = _metrics(path)
    if ROUTE_KEY not in metrics:
        raise FlowReportError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def sizes(path):
    """Die area, cell area and cell count from the final report's metrics."""
    metrics = _metrics(path)
    found = {}
    for name, key in SIZES.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FlowReportError(f"{path}: {key} is {value!r}")
        found[name] = float(value)
    return found


def derates(text):
    """Global derate factors of written constraints, by (delay, path, timing)."""
    factors = {}
    for number, line in enumerate(text.replace("\\\n", " ").splitlines(), 1):
        if not line.strip().startswith("set_timing_derate"):
            continue
        # a derate on named cells or instances leaves the global ones as they are
        if "[" in line:
            continue
        words = line.split()[1:]
        flags = {word[1:] for word in words if word.startswith("-") and not re.fullmatch(r"-[\d.]+", word)}
        values = [word for word in words if word[1:] not in flags]
        if len(values) != 1:
            raise FlowReportError(f"line {number}: cannot read {line.strip()!r}")
        try:
            factor = float(values[0])
        except ValueError as error:
            raise FlowReportError(f"line {number}: no factor in {line.strip()!r}") from error
        unknown = flags - {*DELAYS, *PATHS, *TIMINGS, "rise", "fall", "cell_check"}
        if unknown:
            raise FlowReportError(f"line {number}: cannot read {line.strip()!r}")
        if "cell_check" in flags:
            continue
        delays = [delay for delay in DELAYS if delay in flags] or list(DELAYS)
        paths = [path for path in PATHS if path in flags] or list(PATHS)
        for timing in [timing for timing in TIMINGS if timing in flags] or TIMINGS:
            for delay in delays:
                for path in paths:
                    key = (delay, path, timing)
                    # a rise or fall derate alone binds only if it is the weaker
                    factors[key] = factor if key not in factors else (
                        max(factors[key], factor) if timing == "early" else min(factors[key], factor))
    return factors


def derate_pct(path):
    """Smallest derate margin, in percent, over every kind of delay."""
    factors = derates(_text(path))
    margins = []
    for delay in DELAYS:
        for kind in PATHS:
            for timing in TIMINGS:
                factor = factors.get((delay, kind, timing))
                if factor is None:
                    margins.append(0.0)
                elif timing == "early":
                    margins.append(100.0 * (1.0 - factor))
                else:
                    margins.append(100.0 * (factor - 1.0))
    # factors are written to four decimals, so a margin is exact to a millionth of a percent
    return round(min(margins), 6)


def slacks(path):
    """Worst setup and hold slack at slow and fast from the corner report."""
    found = {}
    for line in _text(path).splitlines():
        match = re.fullmatch(r"\s*((?:setup|hold)_slack_\w+_ns)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name not in SLACKS:
            raise FlowReportError(f"{path}: unknown figure {name}")
        if name in found:
            raise FlowReportError(f"{path}: {name} given twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowReportError(f"{path}: {name} = {value!r} is not a number") from error
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise FlowReportError(f"{path}: {name} = {value}, so no path was timed")
        found[name] = number
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in SLACKS}
