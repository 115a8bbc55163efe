#!/usr/bin/env python3
"""Training trace of the bring-up sequencer"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = ("time_us", "state", "pu_code", "pd_code", "t_code", "vref_code", "trim_code")
STATES = {1: "pull-up", 2: "pull-down", 3: "termination", 4: "trim", 7: "wait", 8: "reference",
          9: "framing", 10: "mission", 11: "clock", 15: "error"}
DEFAULT = ROOT / "build/logic/run/trace_typical.csv"


def read_trace(path):
    """Rows of the +trace CSV as a dict of columns; time must not run backwards."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path} does not start with the header {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise ValueError(f"{path} holds no samples")
    columns = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            values = [float(row[0])] + [int(field) for field in row[1:]]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {row}") from None
        if columns["time_us"] and values[0] < columns["time_us"][-1]:
            raise ValueError(f"{path} line {number} goes back in time")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    return columns


def state_spans(columns):
    """(state, start, end) for each stretch of one state."""
    spans = []
    times, states = columns["time_us"], columns["state"]
    for index, state in enumerate(states):
        if spans and spans[-1][0] == state:
            continue
        if spans:
            spans[-1][2] = times[index]
        spans.append([state, times[index], times[-1]])
    return [tuple(span) for span in spans]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", nargs="?", default=str(DEFAULT))
    parser.add_argument("--out", default=str(ROOT / "doc/img/training_trace.png"))
    parser.add_argument("--title", default="Bring-up of the receiving die, logic bench on the model's typical tables")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the trace
    columns = read_trace(args.trace)
    print(f"read {len(columns['time_us'])} samples from {args.trace}")

    # draw each code as steps and states as bands, calibration on the left and the whole run on the right
    spans = state_spans(columns)
    calibrated = next((start for state, start, _ in spans if state not in (0, 1, 2, 3, 4, 11)), columns["time_us"][-1])
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100, sharey=True,
                                  gridspec_kw={"width_ratios": (1, 1.4)})
    for axes, (left, right) in zip(panels, ((0.0, calibrated + 0.5), (0.0, columns["time_us"][-1] * 1.02))):
        for name, colour in (("pu_code", "tab:blue"), ("pd_code", "tab:orange"), ("t_code", "tab:green"),
                             ("vref_code", "tab:red"), ("trim_code", "tab:purple")):
            axes.step(columns["time_us"], columns[name], where="post", color=colour, linewidth=0.9,
                      label=name.replace("_code", ""))
        for number, (state, start, end) in enumerate(spans):
            if number % 2:
                axes.axvspan(start, end, color="0.92", linewidth=0)
            if state in STATES and min(end, right) - max(start, left) > 0.12 * (right - left):
                axes.text((max(start, left) + min(end, right)) / 2, 131, STATES[state], fontsize=7,
                          ha="center", va="bottom")
        axes.set_xlim(left, right)
        axes.set_xlabel("simulated time (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylim(0, 145)
    panels[0].set_ylabel("code")
    panels[1].legend(fontsize=7, loc="center left")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plot_training.py: {error}")
