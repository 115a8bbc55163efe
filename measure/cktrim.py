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
    """Comparator input at every code, on the line through two (shift, input) points."""
    shift = np.asarray(shift, dtype=float)
    if len(points) != 2:
        raise ValueError(f"the line needs exactly 2 points, not {len(points)}")
    (first_shift, first), (second_shift, second) = points.values()
    if not np.isfinite([first_shift, first, second_shift, second]).all() or first_shift == second_shift:
        raise ValueError("the two points must be finite and at different shifts")
    slope = (second - first) / (second_shift - first_shift)
    return first + slope * (shift - first_shift)
