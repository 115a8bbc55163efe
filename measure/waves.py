"""ngspice waveform files"""

import math
from pathlib import Path

import numpy as np


def read(path):
    """Vectors of an ngspice wrdata file, keyed by name as written, with "time".

    The file must come from `set wr_singlescale`, `set wr_vecnames` and `wrdata`, so it holds
    one header line of names and then rows with the time column first.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the file is empty")

    # check the header
    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: the first line holds numbers, not names; "
                         "write the file with set wr_vecnames")
    if names[0] != "time":
        raise ValueError(f"{path}: the first column is {names[0]!r}, not time; "
                         "write a transient with set wr_singlescale")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: the header repeats {', '.join(repeated)}; "
                         "write the file with set wr_singlescale")
    if len(lines) < 3:
        raise ValueError(f"{path}: the header is followed by {len(lines) - 1} data rows, "
                         "a waveform needs at least 2")

    # split the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields under a header "
                             f"of {len(names)} names")
        rows.append(fields)

    # convert, naming any bad field
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                if not _is_number(field):
                    raise ValueError(f"{path}, line {number}: {field!r} is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}, line {row + 2}: {names[column]} is {table[row, column]}")

    time = table[:, 0]
    _check_increasing(time, f"{path}: time", first_line=2)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def resample(time, values, step):
    """Values on a uniform grid from time[0] in steps of step, by linear interpolation.

    Returns (grid, resampled). The grid stops at the last point that the waveform covers.
    """
    time, values = check_waveform(time, values)
    step = float(step)
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"resample step must be a positive number, not {step}")
    count = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(f"resample step {step:g} s is longer than the waveform "
                         f"({time[-1] - time[0]:g} s)")
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def check_waveform(time, values, name="waveform"):
    """Time and values as float arrays, after the checks every measurement needs."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"{name}: time and values must be one-dimensional")
    if time.size != values.size:
        raise ValueError(f"{name}: {time.size} time points but {values.size} values")
    if time.size < 2:
        raise ValueError(f"{name}: {time.size} points, a waveform needs at least 2")
    if not np.all(np.isfinite(time)):
        raise ValueError(f"{name}: time holds NaN or infinity")
    if not np.all(np.isfinite(values)):
        index = int(np.argmax(~np.isfinite(values)))
        raise ValueError(f"{name}: value {values[index]} at t = {time[index]:g} s")
    _check_increasing(time, f"{name}: time")
    return time, values


def _check_increasing(time, label, first_line=None):
    steps = np.diff(time)
    if np.all(steps > 0):
        return
    index = int(np.argmax(steps <= 0))
    where = f"line {index + first_line + 1}" if first_line is not None else f"point {index + 1}"
    raise ValueError(f"{label} is not increasing at {where} ({time[index]:.9g} then "
                     f"{time[index + 1]:.9g}); a repeated time needs more digits (option numdgt)")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
