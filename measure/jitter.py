"""Pattern jitter against a clock"""

import numpy as np

from measure.energy import _finite
from measure.skew import _times

MINIMUM_CROSSINGS = 8
MINIMUM_CLOCK_EDGES = 2


def pattern_jitter(data_crossings, clock_edges, ui):
    """Spread of data crossings against the clock edge before each of them.

    Each data crossing is timed from the latest clock edge at or before it and folded modulo
    ui, so that crossings half a clock period apart fold together. The spread is the shortest
    arc of the UI that holds every folded crossing, so crossings either side of the fold count
    as close. Returns dict(peak_to_peak_s, mean_s, centre_s): the spread, and the mean phase of
    the crossings and the middle of the arc, both in seconds after the clock edge (0 to ui). A crossing before the first clock edge or more than two UI after its clock edge
    (a missing clock edge) raises.
    """
    ui = _positive(ui, "ui")
    data = _times(data_crossings, "data crossings", MINIMUM_CROSSINGS)
    clock = _times(clock_edges, "clock edges", MINIMUM_CLOCK_EDGES)

    # time each crossing from its clock edge
    owner = np.searchsorted(clock, data, side="right") - 1
    if np.any(owner < 0):
        raise ValueError(f"the data crossing at {data[owner < 0][0]:.6g} s comes before the first clock edge")
    elapsed = data - clock[owner]
    late = elapsed >= 2 * ui
    if np.any(late):
        raise ValueError(f"the data crossing at {data[late][0]:.6g} s has no clock edge within "
                         f"{2 * ui:.4g} s before it")
    folded = np.sort(np.mod(elapsed, ui))

    # find the shortest arc that holds every crossing
    gaps = np.diff(np.concatenate([folded, [folded[0] + ui]]))
    widest = int(np.argmax(gaps))
    start = folded[(widest + 1) % folded.size]
    spread = ui - gaps[widest]
    offsets = np.mod(folded - start, ui)
    return {"peak_to_peak_s": float(spread), "mean_s": float(np.mod(start + offsets.mean(), ui)),
            "centre_s": float(np.mod(start + spread / 2, ui))}


def skew(data_phase, clock_phase, ui):
    """Signed difference of two phases, wrapped to -ui/2..ui/2; positive when data_phase is later."""
    ui = _positive(ui, "ui")
    first = _finite(data_phase, "data phase")
    second = _finite(clock_phase, "clock phase")
    return float(np.mod(first - second + ui / 2, ui) - ui / 2)


def _positive(value, label):
    value = _finite(value, label)
    if value <= 0:
        raise ValueError(f"{label} must be a positive number, not {value}")
    return value
