"""Supply energy per bit"""

import math

import numpy as np

from measure.waves import check_waveform


def per_bit(time, supplies, t_start, t_stop, bits, share=None):
    """Joules per bit drawn from the supplies between t_start and t_stop.

    supplies maps a name to (volts, current) or (volts, current, share). The current is
    i(source) as ngspice reports it for the voltage source that feeds the circuit, which is
    positive into the source's positive terminal, so it is negative while the source delivers
    power. The power drawn is therefore -volts * current. share is the fraction of that supply
    charged to one wire (1 for the data path, 1/16 for the clock path). A supply given without
    its own share takes the share argument, and with neither the call raises.
    """
    energies = per_supply(time, supplies, t_start, t_stop, share)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"the window must carry a whole number of bits from 1 up, not {bits!r}")
    return sum(energies.values()) / bits


def per_supply(time, supplies, t_start, t_stop, share=None):
    """Energy in joules charged to one wire from each supply, keyed by name.

    Takes the same arguments and sign convention as per_bit. A supply that absorbs energy over
    the window raises, because that means the current's sign is the wrong way round.
    """
    time = np.asarray(time, dtype=float)
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not supplies:
        raise ValueError("no supplies given")

    energies = {}
    for name, entry in supplies.items():
        if len(entry) == 3:
            volts, current, fraction = entry
        elif len(entry) == 2:
            volts, current = entry
            fraction = share
        else:
            raise ValueError(f"supply {name}: expected (volts, current) or "
                             f"(volts, current, share), got {len(entry)} items")
        if fraction is None:
            raise ValueError(f"supply {name} has no share and no default share was given")
        fraction = _finite(fraction, f"supply {name} share")
        if not 0 < fraction <= 1:
            raise ValueError(f"supply {name}: share {fraction} must lie in (0, 1]")
        volts = _finite(volts, f"supply {name} voltage")
        times, current = check_waveform(time, current, f"supply {name}")

        # integrate over the window
        if t_start < times[0] or t_stop > times[-1]:
            raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform "
                             f"({times[0]:.6g} to {times[-1]:.6g} s)")
        if t_stop <= t_start:
            raise ValueError(f"window ends at {t_stop:.6g} s, not after its start {t_start:.6g} s")
        inside = (times > t_start) & (times < t_stop)
        window = np.concatenate([[t_start], times[inside], [t_stop]])
        drawn = -volts * np.interp(window, times, current)
        joules = fraction * float(np.sum(np.diff(window) * (drawn[1:] + drawn[:-1]) / 2))
        if joules < 0:
            raise ValueError(f"supply {name} absorbs {-joules:.4g} J over the window; its current "
                             "must be i(source) as ngspice reports it, negative when delivering")
        energies[name] = joules
    return energies


def _finite(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{label} must be a finite number, not {value}")
    return value
