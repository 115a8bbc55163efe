"""Eye of a known bit sequence"""

import math

import numpy as np

from measure.waves import check_waveform

MINIMUM_UI = 8
MINIMUM_POINTS_PER_UI = 100


def measure(time, values, ui, t0, bits, threshold, points_per_ui=200):
    """Eye height, width and centre at a node that carries a known bit sequence.

    Bit k occupies [t0 + k*ui, t0 + (k+1)*ui). Every whole UI from t0 to the end of the
    waveform is folded onto a grid of points_per_ui phases, and bits must hold a bit for each.
    Bits past the end of the waveform are not used.
    At every phase the lowest "one" and the highest "zero" are taken over all UIs, whatever
    their neighbours. Returns dict(height_v, width_ui, centre_s, margin_v):

    - height_v is the largest opening (lowest one minus highest zero) over the phases,
    - width_ui is the longest circular run of phases with lowest one > threshold > highest zero,
    - centre_s is the middle of that run, as a time from the start of the UI,
    - margin_v is the smaller distance from the threshold to the lowest one and to the highest zero
      at the centre (the worse of the two grid phases when the centre falls between them).

    A closed eye gives height_v <= 0, width_ui 0, centre_s NaN and margin_v <= 0, the best margin
    over the phases. When every phase is open the centre is the phase of the largest opening.
    """
    time, values = check_waveform(time, values, "eye waveform")
    ui = _finite(ui, "ui")
    t0 = _finite(t0, "t0")
    threshold = _finite(threshold, "threshold")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    if points_per_ui < MINIMUM_POINTS_PER_UI:
        raise ValueError(f"{points_per_ui} points per UI, at least {MINIMUM_POINTS_PER_UI} are needed")
    bits = _binary(bits)

    # count the whole UIs in the waveform
    if t0 < time[0]:
        raise ValueError(f"t0 = {t0:.6g} s lies before the waveform starts ({time[0]:.6g} s)")
    count = int(math.floor((time[-1] - t0) / ui + 1e-9))
    if count < MINIMUM_UI:
        raise ValueError(f"the waveform holds {max(count, 0)} whole UIs after t0, "
                         f"an eye needs at least {MINIMUM_UI}")
    if bits.size < count:
        raise ValueError(f"{bits.size} bits don't cover the {count} UIs of the waveform after t0")
    bits = bits[:count]
    if np.all(bits == bits[0]):
        raise ValueError(f"every bit is {bits[0]}, so there is no eye to measure")

    # fold onto the phase grid
    phases = np.arange(points_per_ui) / points_per_ui
    instants = t0 + (np.arange(count)[:, None] + phases[None, :]) * ui
    folded = np.interp(instants, time, values)
    lowest_one = folded[bits == 1].min(axis=0)
    highest_zero = folded[bits == 0].max(axis=0)

    # measure height, width and centre
    opening = lowest_one - highest_zero
    height = float(opening.max())
    is_open = (lowest_one > threshold) & (highest_zero < threshold)
    margins = np.minimum(lowest_one - threshold, threshold - highest_zero)
    start, length = longest_circular_run(is_open)
    if length == 0:
        centre = math.nan
        margin = float(margins.max())
    elif length == points_per_ui:
        best = int(np.argmax(opening))
        centre = float(phases[best] * ui)
        margin = float(margins[best])
    else:
        middle = (start + (length - 1) / 2) % points_per_ui
        centre = middle / points_per_ui * ui
        nearest = {int(math.floor(middle)), int(math.ceil(middle)) % points_per_ui}
        margin = float(min(margins[index] for index in nearest))
    return {"height_v": height, "width_ui": length / points_per_ui, "centre_s": centre, "margin_v": margin}


def longest_circular_run(mask):
    """(start, length) of the longest run of True in mask, read as a circle.

    A tie goes to the run met first after the first closed phase. An all-False mask gives (0, 0)
    and an all-True one (0, len).
    """
    mask = np.asarray(mask, dtype=bool)
    size = mask.size
    if size == 0:
        raise ValueError("the phase mask is empty")
    if mask.all():
        return 0, size
    if not mask.any():
        return 0, 0

    # start the walk just after a closed phase, so no run is split by the wrap
    first_closed = int(np.argmin(mask))
    best_start, best_length = 0, 0
    run_start, run_length = None, 0
    for step in range(1, size + 1):
        index = (first_closed + step) % size
        if mask[index]:
            if run_length == 0:
                run_start = index
            run_length += 1
            if run_length > best_length:
                best_start, best_length = run_start, run_length
        else:
            run_length = 0
    return best_start, best_length


def _binary(bits):
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("eye bits are ragged or not numbers") from None
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"eye bits must be a non-empty sequence, not shape {bits.shape}")
    good = (bits == 0) | (bits == 1)
    if not np.all(good):
        raise ValueError(f"eye bits must be 0 or 1, found {np.unique(bits[~good])[:5].tolist()}")
    return bits.astype(np.uint8)


def _finite(value, label):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{label} must be a finite number, not {value}")
    return value
