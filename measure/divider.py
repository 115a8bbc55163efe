"""Divide-by-two lock check"""

import math
from dataclasses import dataclass

import numpy as np

from measure import edges, waves
from measure.waves import check_waveform

# largest error of an output period, as a fraction of two input periods
TOLERANCE = 0.05
# largest distance of a rising crossing from a grid of two input periods laid from the first one
# A divider out of lock runs at its own frequency (periods of 745 to 752 ps at fast), which passes the period
# tolerance for inputs of 2.6 to 2.8 GHz. An output at 0.49 f leaves this grid within 3 periods.
GRID_TOLERANCE = 0.05
# fewest output periods that a counted window must give
LEAST_PERIODS = 6
# least differential peak-to-peak swing of a CML output in each of its periods
# A converter's input pair steers its whole tail only beyond about 0.3 V of differential input (DC sweep
# of cml2cmos at slow), so a smaller output leaves ck500 to the converter's own gain and offset.
LEAST_SWING = 0.6
# least differential peak-to-peak swing of a converter's CMOS output in each of its periods
# The serialisers take one side of ck500 as a CMOS clock, so both sides must toggle. One side stuck while
# the other swings from rail to rail reads at most vdd (1.32 V at fast) and crosses zero on the grid.
LEAST_CONVERTER_SWING = 1.5
# differential outputs as the bench writes them, with the least swing of each
OUTPUTS = {"i": ("v(ip)", "v(in)", LEAST_SWING),
           "q": ("v(qp)", "v(qn)", LEAST_SWING),
           "ck500i": ("v(ck500i)", "v(ck500ib)", LEAST_CONVERTER_SWING),
           "ck500q": ("v(ck500q)", "v(ck500qb)", LEAST_CONVERTER_SWING)}


@dataclass
class Division:
    rises: np.ndarray
    periods: np.ndarray
    expected: float
    worst: float
    drift: float
    swing: float
    passed: bool
    reason: str


def rising_zeros(time, values, start, stop):
    """Rising zero crossings of a differential output inside the window start to stop."""
    time, values = check_waveform(time, values, "divider output")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise ValueError(f"the window {start:g} to {stop:g} s is empty")

    # allow for the digits that wrdata prints of the last time point
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ValueError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, "
                         f"which does not hold the window {start:g} to {stop:g} s")

    rises = edges.crossings(time, values, 0.0, "rise")
    return rises[(rises >= start) & (rises <= stop)]


def grid_drift(rises, expected):
    """Distance of each rising crossing from a grid of pitch expected that starts on the first one."""
    rises = np.asarray(rises, dtype=float)
    return rises - rises[0] - expected * np.arange(rises.size) if rises.size else rises


def smallest_swing(time, values, rises, start, stop):
    """Smallest peak-to-peak swing of the periods between successive rises, or of the window, and its period."""
    bounds = list(rises) if len(rises) >= 2 else [start, stop]
    swings = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = values[(time >= begin) & (time <= end)]
        swings.append(float(inside.max() - inside.min()) if inside.size else 0.0)
    index = int(np.argmin(swings))
    return swings[index], index


def division(time, values, frequency, start, stop, tolerance=TOLERANCE, least=LEAST_PERIODS,
             least_swing=LEAST_SWING, grid_tolerance=GRID_TOLERANCE):
    """Whether a differential output is locked at half the input frequency all through a window.

    Every rising zero crossing in the window must lie within grid_tolerance of a grid of two input
    periods that starts on the first crossing, and every period between them within tolerance of
    two input periods. The stretches before the first crossing and after the last may be at most
    that long, so an output that stops or starts late fails. The output must swing least_swing
    peak to peak in every period. A window that could hold fewer than least whole output periods
    raises, as it proves nothing.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"input frequency {frequency} is not a positive number")
    if not (math.isfinite(least_swing) and least_swing > 0):
        raise ValueError(f"least swing {least_swing} is not a positive number")
    expected = 2.0 / frequency

    # check that the window can hold enough periods
    whole = math.floor((stop - start) / expected * (1 + 1e-9)) - 1
    if whole < least:
        raise ValueError(f"the window of {(stop - start) * 1e9:.4g} ns holds {max(whole, 0)} whole output "
                         f"periods of {expected * 1e12:.1f} ps for certain, {least} needed")

    # measure crossings, periods, drift and swing
    rises = rising_zeros(time, values, start, stop)
    time, values = check_waveform(time, values, "divider output")
    periods = np.diff(rises)
    errors = np.abs(periods / expected - 1)
    worst = float(errors.max()) if errors.size else math.inf
    offsets = grid_drift(rises, expected)
    drift = float(np.abs(offsets).max() / expected) if rises.size else math.inf
    swing, narrowest = smallest_swing(time, values, rises, start, stop)
    limit = expected * (1 + tolerance)

    def verdict(passed, reason):
        return Division(rises, periods, expected, worst, drift, swing, passed, reason)

    # judge the swing first, as crossings of a tiny output mean nothing
    if swing < least_swing:
        where = f"in period {narrowest + 1} of {rises.size - 1}" if rises.size >= 2 else "over the window"
        return verdict(False, f"swing {swing * 1e3:.4g} mV peak to peak {where}, {least_swing * 1e3:.4g} mV needed")

    # judge the crossings and periods
    if rises.size == 0:
        return verdict(False, "no rising zero crossing in the window")
    if rises[0] - start > limit:
        return verdict(False, f"first rising crossing {(rises[0] - start) * 1e12:.1f} ps into the window")
    if stop - rises[-1] > limit:
        return verdict(False, f"last rising crossing {(stop - rises[-1]) * 1e12:.1f} ps before the window's end")
    if periods.size < least:
        return verdict(False, f"{periods.size} output periods, {least} needed")
    if worst > tolerance:
        index = int(np.argmax(errors))
        return verdict(False, f"period {index + 1} of {periods.size} is {periods[index] * 1e12:.1f} ps, "
                              f"not {expected * 1e12:.1f} ps within {tolerance:.0%}")

    # judge every crossing against the grid
    if drift > grid_tolerance:
        index = int(np.argmax(np.abs(offsets)))
        return verdict(False, f"rising crossing {index + 1} of {rises.size} is {offsets[index] * 1e12:+.1f} ps "
                              f"off the grid of {expected * 1e12:.1f} ps from the first, "
                              f"more than {grid_tolerance:.0%} of a period")

    return verdict(True, f"{periods.size} periods within {worst:.2%} of {expected * 1e12:.1f} ps, "
                         f"crossings within {drift:.2%} of the grid, swing {swing * 1e3:.4g} mV")


def outputs(path, frequency, start, stop, tolerance=TOLERANCE, least=LEAST_PERIODS, grid_tolerance=GRID_TOLERANCE):
    """division() of the I and Q outputs and of their ck500 converters in a wrdata file of the divider bench."""
    data = waves.read(path)
    missing = [name for plus, minus, _ in OUTPUTS.values() for name in (plus, minus) if name not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {output: division(data["time"], data[plus] - data[minus], frequency, start, stop, tolerance, least,
                             swing, grid_tolerance)
            for output, (plus, minus, swing) in OUTPUTS.items()}
