"""Level crossings and edge times"""

import math

import numpy as np

from measure.waves import check_waveform

DIRECTIONS = ("rise", "fall", "both")


def crossings(time, values, level, direction="rise"):
    """Times at which values cross level, by linear interpolation between samples.

    A sample exactly at the level counts as below it, so a touch from below is no crossing.
    """
    time, values = check_waveform(time, values)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {', '.join(DIRECTIONS)}, not {direction!r}")
    level = _finite(level, "crossing level")

    above = values > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if direction == "rise":
        index = rising
    elif direction == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # interpolate inside each straddling step
    start, stop = values[index], values[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_time(time, values, low, high):
    """10-90% rise and fall times of every whole edge, as two arrays (rise, fall).

    low and high are the settled levels (0% and 100%). A rise runs from the last upward 10%
    crossing to the next upward 90% crossing, so ringing at either level is not counted twice.
    Edges cut by the start or end of the waveform are left out.
    """
    time, values = check_waveform(time, values)
    low = _finite(low, "low level")
    high = _finite(high, "high level")
    if high <= low:
        raise ValueError(f"high level {high} must lie above low level {low}")
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)

    # merge the four kinds of crossing in time order
    events = []
    for level, name in ((ten, "10"), (ninety, "90")):
        for direction in ("rise", "fall"):
            for moment in crossings(time, values, level, direction):
                events.append((moment, direction + name))
    events.sort()

    # pair them into edges
    rises, falls = [], []
    rise_start = fall_start = None
    for moment, kind in events:
        if kind == "rise10":
            rise_start = moment
        elif kind == "fall10":
            if fall_start is not None:
                falls.append(moment - fall_start)
            fall_start = rise_start = None
        elif kind == "fall90":
            fall_start = moment
        elif kind == "rise90":
            if rise_start is not None:
                rises.append(moment - rise_start)
            rise_start = fall_start = None

    if not rises and not falls:
        raise ValueError(f"no whole edge between the 10% ({ten:.4g}) and 90% ({ninety:.4g}) "
                         f"levels in {time[-1] - time[0]:.4g} s of waveform")
    return np.array(rises), np.array(falls)


def _finite(value, label):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{label} must be a finite number, not {value}")
    return value


def duty_cycle(time, values, level, start):
    """Frequency in Hz and duty cycle in percent of a clock after start, from whole periods.

    Each period runs from one rising crossing to the next, and its high time from that rise to
    the fall between them.
    """
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rises = rises[rises > start]
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising crossings after {start:.6g} s, at least 3 are needed")
    periods = np.diff(rises)
    highs = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings between rises at {rise:.6g} s and "
                             f"{following:.6g} s, exactly one is needed")
        highs.append(inside[0] - rise)
    return 1 / periods.mean(), 100 * float(np.mean(highs)) / periods.mean()


def phase(instants, period):
    """Circular mean of instants modulo period, in seconds from 0 to period."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("phase needs at least one finite instant")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be a positive number, not {period}")
    angle = np.angle(np.exp(2j * np.pi * instants / period).mean())
    return float(angle / (2 * np.pi) * period) % period
