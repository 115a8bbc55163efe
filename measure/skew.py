"""Clock and data timing"""

import math

import numpy as np

from measure import edges

MINIMUM_EDGES = 4


def opening(data_crossings, ui):
    """Centre and width of the widest opening between data crossings folded modulo ui.

    The crossings are folded onto one UI and sorted, and the widest gap between neighbouring
    crossings, read as a circle, is the opening. Returns dict(centre_s, width_s), with the
    centre's phase from 0 to ui. A tie goes to the gap that starts at the earliest phase.
    """
    ui = _positive(ui, "ui")
    data = _times(data_crossings, "data crossings")

    # find the widest gap on the circle
    phases = np.sort(np.mod(data, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    centre = float(np.mod(phases[widest] + gaps[widest] / 2, ui))
    return {"centre_s": centre, "width_s": float(gaps[widest])}


def clock_offset(data_crossings, clock_edges, ui):
    """Distance of each clock edge from the centre of the data opening, positive when late.

    The centre is that of the widest opening of the crossings (see opening), and each clock
    edge is compared with the nearest centre. Returns dict(worst_s, mean_s, centre_s, width_s):
    the signed offset of the edge farthest from the centre, the mean offset, and the opening.
    """
    ui = _positive(ui, "ui")
    clock = _times(clock_edges, "clock edges")
    found = opening(data_crossings, ui)

    # wrap each clock edge to the nearest centre
    offsets = np.mod(clock - found["centre_s"] + ui / 2, ui) - ui / 2
    farthest = int(np.argmax(np.abs(offsets)))
    return {"worst_s": float(offsets[farthest]), "mean_s": float(offsets.mean()), **found}


def worst_clock_offset(data_crossings, slicer_edges, ui):
    """Largest distance of any slicer's clock edge from the centre of the data opening.

    slicer_edges maps a slicer's name to its clock edges; every slicer samples the same data
    crossings. Returns dict(worst_s, slicers): the largest magnitude over every slicer, and each
    slicer's own clock_offset result.
    """
    if not slicer_edges:
        raise ValueError("no slicer clock edges given")
    slicers = {name: clock_offset(data_crossings, edges, ui) for name, edges in slicer_edges.items()}
    worst = max(abs(result["worst_s"]) for result in slicers.values())
    return {"worst_s": float(worst), "slicers": slicers}


def slicer_offsets(time, slicer, clocks, threshold, start, stop, ui):
    """Worst slicer clock offset from waveforms, between start and stop.

    slicer is the differential slicer input, whose zero crossings are the data crossings; clocks maps
    each slicer's name to its clock waveform, timed at its rises through threshold. Returns
    (worst_clock_offset result, each slicer's rises inside the window).
    """
    crossings = edges.crossings(time, slicer, 0.0, "both")
    crossings = crossings[(crossings > start) & (crossings < stop)]
    rises = {}
    for name, values in clocks.items():
        found = edges.crossings(time, values, threshold, "rise")
        rises[name] = found[(found > start) & (found < stop)]
    return worst_clock_offset(crossings, rises, ui), rises


def launch_offset(data_edges, clock_edges, ui):
    """Delay from each data edge to the next clock edge, as dict(mean_s, spread_s).

    spread_s is the largest delay minus the smallest. Data edges after the last clock edge are
    left out. A data edge with no clock edge within one UI means the clock has a gap, which raises.
    """
    ui = _positive(ui, "ui")
    data = _times(data_edges, "data edges")
    clock = _times(clock_edges, "clock edges")

    data = data[data <= clock[-1]]
    following = clock[np.searchsorted(clock, data, side="left")]
    delays = following - data
    late = delays > ui
    if np.any(late):
        raise ValueError(f"no clock edge within one UI ({ui:.4g} s) after the data edge at "
                         f"{data[late][0]:.6g} s")
    if delays.size < MINIMUM_EDGES:
        raise ValueError(f"{delays.size} data edges are followed by a clock edge, "
                         f"at least {MINIMUM_EDGES} are needed")
    return {"mean_s": float(delays.mean()), "spread_s": float(delays.max() - delays.min())}


def delay(in_edges, out_edges):
    """Mean delay of each out edge after its own in edge.

    Each in edge owns the first out edge at or after it, which must come before the next in
    edge, so the delay must be shorter than the spacing of the in edges. Only the last in edge
    may go without an out edge (the waveform can end first). An out edge that no in edge owns
    raises, because it means a glitch or a missing in edge.
    """
    inputs = _times(in_edges, "in edges", minimum=1)
    outputs = _times(out_edges, "out edges", minimum=1)

    # pair each in edge with its out edge
    owned = np.searchsorted(outputs, inputs, side="left")
    delays = []
    for number, (moment, index) in enumerate(zip(inputs, owned)):
        last = number == inputs.size - 1
        if index == outputs.size:
            if last:
                break
            raise ValueError(f"the in edge at {moment:.6g} s has no out edge")
        if not last and outputs[index] >= inputs[number + 1]:
            raise ValueError(f"the in edge at {moment:.6g} s has no out edge before the next "
                             f"in edge at {inputs[number + 1]:.6g} s")
        delays.append(outputs[index] - moment)

    # refuse unclaimed out edges
    claimed = np.zeros(outputs.size, dtype=bool)
    claimed[owned[:len(delays)]] = True
    if not claimed.all():
        stray = outputs[~claimed][0]
        raise ValueError(f"the out edge at {stray:.6g} s belongs to no in edge")
    return float(np.mean(delays))


def margins(changes, samples):
    """Smallest setup and hold of data changes against the instants that sample the data, in seconds.

    Hold is a change's time after the sample before it and setup the time left to the sample after
    it. A change with no sample on one side is left out, and at least MINIMUM_EDGES changes must
    have both.
    """
    changes = _times(changes, "data changes", minimum=1)
    samples = _times(samples, "sampling instants", minimum=2)
    after = np.searchsorted(samples, changes, side="right")
    inside = (after > 0) & (after < samples.size)
    if inside.sum() < MINIMUM_EDGES:
        raise ValueError(f"{int(inside.sum())} data changes lie between sampling instants, "
                         f"at least {MINIMUM_EDGES} are needed")
    hold = changes[inside] - samples[after[inside] - 1]
    setup = samples[after[inside]] - changes[inside]
    return {"setup_s": float(setup.min()), "hold_s": float(hold.min()), "changes": int(inside.sum())}


def _times(values, label, minimum=MINIMUM_EDGES):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} are ragged or not numbers") from None
    if times.ndim != 1:
        raise ValueError(f"{label} must be a one-dimensional sequence, not shape {times.shape}")
    if times.size < minimum:
        raise ValueError(f"{times.size} {label}, at least {minimum} are needed")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{label} hold NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{label} must be in increasing time order")
    return times


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be a positive number, not {value}")
    return value
