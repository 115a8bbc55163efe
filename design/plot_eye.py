#!/usr/bin/env python3
"""Eye at the receive pad from a lane run"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import edges, waves

UI = 500e-12
DEFAULT = ROOT / "build/signoff/lane.sim.lane/spec/lane/typical/lane/lane.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", default=str(DEFAULT))
    parser.add_argument("--out", default=str(ROOT / "doc/img/eye_typical.png"))
    parser.add_argument("--skip", type=float, default=40e-9, help="start-up time left out, s")
    parser.add_argument("--title", default="Receive pad, typical corner, transistor lane")
    args = parser.parse_args()

    # fold the pad voltage on its own crossing phase
    data = waves.read(args.waveform)
    time, pad = data["time"], data["v(rxpad)"]
    vref = float(np.mean(data["v(vref)"]))
    step = UI / 200
    grid = np.arange(args.skip, time[-1], step)
    values = np.interp(grid, time, pad)
    crossings = edges.crossings(grid, values, vref, "both")
    phase = edges.phase(crossings, UI)
    start = phase + UI * np.ceil((args.skip - phase) / UI) - UI / 2
    span = int(2 * UI / step)
    first = int(round((start - args.skip) / step))
    traces = [values[index:index + span] for index in range(first, len(values) - span, int(UI / step))]

    # draw
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    phase_ps = np.arange(span) * step * 1e12
    for trace in traces:
        axes.plot(phase_ps, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axhline(vref * 1e3, color="tab:red", linewidth=0.8, label=f"vref {vref * 1e3:.0f} mV")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("pad voltage (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out} from {len(traces)} UIs of {args.waveform}")


if __name__ == "__main__":
    main()
