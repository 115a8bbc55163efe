"""Divide-by-two period check"""

import math
from dataclasses import dataclass

import numpy as np

from measure import edges, waves
from measure.waves import check_waveform

# largest error of an output period, as a fraction of two input periods
TOLERANCE = 0.05
# fewest output periods that a counted window must give
LEAST_PERIODS = 6
# differential outputs as the bench writes them
OUTPUTS = {"i": ("v(ip)", "v(in)"), "q": ("v(qp)", "v(qn)")}


@dataclass
class Division:
    periods: np.ndarray
    expected: float
    worst: float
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


def division(time, values, frequency, start, stop, tolerance=TOLERANCE, least=LEAST_PERIODS):
    """Whether a differential output toggles at half the input frequency all through a window.

    Every time between successive rising zero crossings in the window must lie within tolerance
    of two input periods, and so must the stretches before the first crossing and after the last
    at most, so that an output that stops or starts late in the window fails too. A window that
    could hold fewer than least whole output periods raises, as it proves nothing.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"input frequency {frequency} is not a positive number")
    expected = 2.0 / frequency

    # check that the window can hold enough periods
    whole = math.floor((stop - start) / expected * (1 + 1e-9)) - 1
    if whole < least:
        raise ValueError(f"the window of {(stop - start) * 1e9:.4g} ns holds {max(whole, 0)} whole output "
                         f"periods of {expected * 1e12:.1f} ps for certain, {least} needed")

    # measure every period
    rises = rising_zeros(time, values, start, stop)
    periods = np.diff(rises)
    errors = np.abs(periods / expected - 1)
    worst = float(errors.max()) if errors.size else math.inf
    limit = expected * (1 + tolerance)

    # judge them
    if rises.size == 0:
        return Division(periods, expected, worst, False, "no rising zero crossing in the window")
    if rises[0] - start > limit:
        return Division(periods, expected, worst, False,
                        f"first rising crossing {(rises[0] - start) * 1e12:.1f} ps into the window")
    if stop - rises[-1] > limit:
        return Division(periods, expected, worst, False,
                        f"last rising crossing {(stop - rises[-1]) * 1e12:.1f} ps before the window's end")
    if periods.size < least:
        return Division(periods, expected, worst, False, f"{periods.size} output periods, {least} needed")
    if worst > tolerance:
        index = int(np.argmax(errors))
        return Division(periods, expected, worst, False,
                        f"period {index + 1} of {periods.size} is {periods[index] * 1e12:.1f} ps, "
                        f"not {expected * 1e12:.1f} ps within {tolerance:.0%}")
    return Division(periods, expected, worst, True,
                    f"{periods.size} periods within {worst:.2%} of {expected * 1e12:.1f} ps")


def outputs(path, frequency, start, stop, tolerance=TOLERANCE, least=LEAST_PERIODS):
    """division() of the I and Q outputs in a wrdata file of the divider bench."""
    data = waves.read(path)
    missing = [name for pair in OUTPUTS.values() for name in pair if name not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {output: division(data["time"], data[plus] - data[minus], frequency, start, stop, tolerance, least)
            for output, (plus, minus) in OUTPUTS.items()}
