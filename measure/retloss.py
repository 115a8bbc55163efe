"""Return loss at a pad from its impedance against frequency.

The return-loss decks write the pad impedance with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE z_re z_im

which gives a text file of whitespace-separated columns. The first line names the
columns, and the first name must be ``frequency``. Every further line holds three
numbers: the frequency in Hz, then the real and imaginary parts of the pad impedance in
ohm. Lines that start with ``#`` are comments. Rows may come in any order of frequency.

Return loss is -20 log10 |(Z - Z0) / (Z + Z0)| with Z0 = 50 ohm, and the worst figure is
the smallest return loss at or below the frequency limit.
"""

import math
import sys
from pathlib import Path

REFERENCE_OHM = 50.0


class ReturnLossError(ValueError):
    """The impedance file is missing, empty or not in the expected format."""


def read(path):
    """Rows of (frequency, complex impedance) from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ReturnLossError(f"{path}: no impedance file (did the deck run its wrdata line?)")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise ReturnLossError(f"{path}: the impedance file is empty")

    names = lines[0].split()
    if len(names) != 3 or names[0].lower() != "frequency":
        raise ReturnLossError(f"{path}: the first line must name three columns, frequency first, "
                              f"not {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise ReturnLossError(f"{path}: row {number} has {len(fields)} columns, not 3: {line!r}")
        try:
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise ReturnLossError(f"{path}: row {number} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise ReturnLossError(f"{path}: row {number} holds a value that is not finite: {line!r}")
        if frequency <= 0:
            raise ReturnLossError(f"{path}: row {number} has a frequency that is not positive")
        rows.append((frequency, complex(real, imaginary)))
    if not rows:
        raise ReturnLossError(f"{path}: the impedance file has a header but no data")
    return rows


def return_loss_db(impedance, reference=REFERENCE_OHM):
    """Return loss in dB of one complex impedance against the reference."""
    reflection = abs((impedance - reference) / (impedance + reference))
    if reflection == 0:
        return math.inf
    return -20 * math.log10(reflection)


def worst_db(path, fmax=2e9, reference=REFERENCE_OHM):
    """Smallest return loss in dB at or below fmax."""
    rows = [(frequency, impedance) for frequency, impedance in read(path) if frequency <= fmax]
    if not rows:
        raise ReturnLossError(f"{path}: no point at or below {fmax:.4g} Hz")
    return min(return_loss_db(impedance, reference) for _, impedance in rows)


def worst_case(files, fmax=2e9, reference=REFERENCE_OHM):
    """Return loss of every case and the name of the worst, from a dict of case name to file.

    Every case must have its file; one missing or garbled file raises, so a case that did not
    run never leaves the worst figure looking better than it is.
    """
    if not files:
        raise ReturnLossError("no return-loss case was given")
    figures = {case: worst_db(path, fmax, reference) for case, path in files.items()}
    worst = min(figures, key=lambda case: (figures[case], case))
    return figures, worst


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(f"{name}: worst return loss {worst_db(name):.3f} dB up to 2 GHz", flush=True)
