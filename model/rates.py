"""Bit rates of the link"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rate:
    """One bit rate a wire: the forwarded clock runs at half of it and the logic at a sixteenth and an eighth."""
    name: str
    ui: float

    @property
    def period(self):
        return 2 * self.ui

    @property
    def word(self):
        return 8 * self.ui

    @property
    def gbps(self):
        return 1e-9 / self.ui


RATES = {"2": Rate("2", 500e-12), "2.5": Rate("2.5", 400e-12)}
DEFAULT = RATES["2"]


def rate(name):
    """The rate of a name in Gb/s ("2", "2.5"); any other name fails."""
    if name not in RATES:
        raise ValueError(f"no bit rate {name!r}; the link runs at {' or '.join(RATES)} Gb/s")
    return RATES[name]
