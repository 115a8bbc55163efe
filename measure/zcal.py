"""Calibration tables and comparator trip points"""

import math
from pathlib import Path

import numpy as np

CODES = 64
TABLE_LINES = 2 * CODES
LEGS = ("pu", "pd", "t")


def read_sweep(path, names):
    """Columns of a DC sweep written by wrdata with wr_vecnames and wr_singlescale, keyed by names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep file {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: the header lacks {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: the sweep holds NaN or infinity")
    return {name: rows[:, header.index(name)] for name in names}


def decisions(difference, trip):
    """Comparator output for each input difference: 1 where it lies above the trip point."""
    difference = np.asarray(difference, dtype=float)
    if difference.shape != (CODES,):
        raise ValueError(f"a table needs {CODES} input differences, not {difference.shape}")
    if not (np.all(np.isfinite(difference)) and math.isfinite(trip)):
        raise ValueError("an input difference or the trip point is not a finite number")
    return (difference > trip).astype(np.uint8)


def table(swap0, swap1):
    """One leg's 128-line table, swap 0 first, from the raw decisions of both swap states."""
    swap0, swap1 = np.asarray(swap0), np.asarray(swap1)
    if swap0.shape != (CODES,) or swap1.shape != (CODES,):
        raise ValueError(f"each swap state needs {CODES} decisions")
    merged = np.concatenate([swap0, swap1]).astype(int)
    if not np.all((merged == 0) | (merged == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    return merged


def write_hex(path, values):
    """A table file for $readmemh, one digit a line."""
    values = np.asarray(values, dtype=int)
    if values.shape != (TABLE_LINES,):
        raise ValueError(f"a table file holds {TABLE_LINES} lines, not {values.shape}")
    Path(path).write_text("".join(f"{value:x}\n" for value in values))


def read_hex(path):
    """A table file back as integers; a missing, short or garbled file raises."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != TABLE_LINES or any(line not in ("0", "1") for line in lines):
        raise ValueError(f"{path}: expected {TABLE_LINES} lines of 0 or 1")
    return np.array([int(line) for line in lines])


def search(values):
    """Six-bit successive approximation in each swap state, summed into the 7-bit code."""
    values = np.asarray(values, dtype=int)
    if values.shape != (TABLE_LINES,):
        raise ValueError(f"a table holds {TABLE_LINES} decisions")
    results = []
    for swap in (0, 1):
        code = 0
        for bit in range(5, -1, -1):
            trial = code | (1 << bit)
            if values[swap * CODES + trial] ^ swap:
                code = trial
        results.append(code)
    return results[0] + results[1], results


def gray_order(values):
    """Values of a sweep taken in Gray-code order, put back in code order."""
    values = np.asarray(values)
    if values.shape[0] != CODES:
        raise ValueError(f"a sweep block holds {CODES} points, not {values.shape[0]}")
    ordered = np.empty_like(values)
    for index in range(CODES):
        ordered[index ^ (index >> 1)] = values[index]
    return ordered
