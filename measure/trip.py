"""Comparator trip points from clocked decisions"""

import numpy as np


def trip_point(difference, decided):
    """Input difference at which a ramp's decisions change, and the width over which they change.

    The trip lies midway between the last decision before the first change and the first after
    the last change. The width spans those two decisions, so a clean comparator reports the ramp's
    own step and one that chatters reports the whole span.
    """
    difference = np.asarray(difference, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if difference.ndim != 1 or difference.shape != decided.shape or difference.size < 3:
        raise ValueError("a ramp needs matching differences and decisions, at least three")
    if not np.all(np.isfinite(difference)):
        raise ValueError("an input difference is not a finite number")
    changes = np.flatnonzero(decided[1:] != decided[:-1])
    if changes.size == 0:
        raise ValueError("the decisions never change over the ramp, so the trip lies outside it")
    first, last = changes[0], changes[-1] + 1
    low, high = difference[first], difference[last]
    return {"trip": (low + high) / 2, "width": abs(high - low), "changes": int(changes.size)}


def resolution(steps, decided):
    """Smallest input step that the comparator decides correctly, with every larger step correct too.

    Each step is the input difference from the trip point; a correct decision is 1 for a positive
    step and 0 for a negative one.
    """
    steps = np.asarray(steps, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if steps.ndim != 1 or steps.shape != decided.shape or steps.size == 0:
        raise ValueError("resolution needs matching steps and decisions")
    if np.any(steps == 0) or not np.all(np.isfinite(steps)):
        raise ValueError("a step is zero or not a finite number, so it has no correct decision")
    correct = decided == (steps > 0)
    sizes = np.abs(steps)
    wrong = sizes[~correct]
    resolved = sizes[sizes > wrong.max()] if wrong.size else sizes
    if resolved.size == 0:
        raise ValueError(f"even the largest step, {sizes.max():.3g}, is decided wrongly")
    return float(resolved.min())
