"""Clock receiver trim measurements"""

from pathlib import Path

import numpy as np

from measure import edges

CODES = 32


def duty_error(time, values, level, start):
    """High time less half the period of a clock after start, in seconds, from whole periods."""
    frequency, duty = edges.duty_cycle(time, values, level, start)
    return (duty / 100 - 0.5) / frequency


def threshold(lift, vdd, period):
    """Comparator input in seconds at which it turns, from the lift of the ckrx average in volts.

    One second of duty error on ckrx, and its opposite on ckrxb, part the averages by 2 vdd / period.
    """
    if not (np.isfinite([lift, vdd, period]).all() and vdd > 0 and period > 0):
        raise ValueError(f"threshold needs a finite lift and a positive vdd and period, not {lift}, {vdd}, {period}")
    return -lift * period / (2 * vdd)


def decisions(threshold, difference):
    """Duty comparator output at each trim code: 1 where its input is above threshold."""
    difference = np.asarray(difference, dtype=float)
    if difference.shape != (CODES,):
        raise ValueError(f"a trim sweep holds {CODES} codes, not {difference.shape}")
    if not np.all(np.isfinite(difference)):
        raise ValueError("the trim sweep holds NaN or infinity")
    return (difference > threshold).astype(int)


def write_hex(path, values):
    """cktrim.hex for $readmemh, one digit a line."""
    values = np.asarray(values, dtype=int)
    if values.shape != (CODES,) or not np.all((values == 0) | (values == 1)):
        raise ValueError(f"cktrim.hex holds {CODES} lines of 0 or 1")
    Path(path).write_text("".join(f"{value:x}\n" for value in values))


def comparator_input(ckrx_error, ckrxb_error):
    """What the duty comparator weighs: half of ckrx's duty error less ckrxb's."""
    return (ckrx_error - ckrxb_error) / 2


def interpolate(shift, points):
    """Comparator input at every code, piecewise linear in the shift through two or more (shift, input) points.

    Beyond the outermost points the end segments carry on as straight lines.
    """
    shift = np.asarray(shift, dtype=float)
    if len(points) < 2:
        raise ValueError(f"the line needs at least 2 points, not {len(points)}")
    known = np.array(sorted(points.values()), dtype=float)
    if not np.isfinite(known).all() or np.any(np.diff(known[:, 0]) == 0):
        raise ValueError("the points must be finite and at different shifts")
    result = np.interp(shift, known[:, 0], known[:, 1])
    for end, inner, outside in ((0, 1, shift < known[0, 0]), (-1, -2, shift > known[-1, 0])):
        slope = (known[end, 1] - known[inner, 1]) / (known[end, 0] - known[inner, 0])
        result[outside] = known[end, 1] + slope * (shift[outside] - known[end, 0])
    return result


def spacing_error(first, second, ui):
    """Mean delay from each rise of first to the next rise of second, less ui."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if second.size == 0:
        raise ValueError("the other clock does not rise")
    first = first[first < second.max()]
    if first.size < 4:
        raise ValueError(f"{first.size} rises are followed by a rise of the other clock, at least 4 are needed")
    following = second[np.searchsorted(second, first, side="right")]
    delays = following - first
    if np.any(delays > 2 * ui):
        raise ValueError("a rise has no rise of the other clock within two UI")
    return float(delays.mean() - ui)


def slicer_clock_errors(time, ckrx, ckrxb, level, start, stop, ui):
    """Duty error of ckrx and the spacing error of the ckrxb rises after the ckrx rises, both signed, in seconds."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.6g} s and {stop:.6g} s")
    time, ckrx, ckrxb = time[inside], np.asarray(ckrx)[inside], np.asarray(ckrxb)[inside]
    if not (np.isfinite(ckrx).all() and np.isfinite(ckrxb).all()):
        raise ValueError("a slicer clock holds NaN or infinity")
    duty = duty_error(time, ckrx, level, start)
    spacing = spacing_error(edges.crossings(time, ckrx, level, "rise"), edges.crossings(time, ckrxb, level, "rise"),
                            ui)
    return duty, spacing
