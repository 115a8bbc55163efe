"""Divider study: edge counts to a pass or fail, and the highest passing frequency"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import divider_study as study


def log_for(counts):
    """An ngspice log with one point line for every listed frequency."""
    lines = ["Circuit: divider"]
    for frequency, (ups, downs) in zip(study.FREQUENCIES_GHZ, counts):
        lines.append(f"point {frequency}e9 {ups} {downs} -4.5e-04")
    return "\n".join(lines)


def test_counts_decide_each_point():
    print("a divide-by-two shows half as many output edges as counted input periods")
    half = study.COUNT_PERIODS / 2
    counts = [(half, half)] * len(study.FREQUENCIES_GHZ)
    counts[3] = (study.COUNT_PERIODS, study.COUNT_PERIODS)
    points = study.parse_points(log_for(counts))
    assert [good for _, good, _ in points][:4] == [True, True, True, False]
    assert points[0][2] == pytest.approx(0.45)


def test_highest_passing_stops_at_the_first_failure():
    print("a pass above a failure does not count")
    points = [(1.0, True, 0.4), (2.0, True, 0.4), (3.0, False, 0.4), (4.0, True, 0.4)]
    assert study.highest_passing(points) == 2.0
    assert study.highest_passing(list(reversed(points))) == 4.0


def test_missing_points_raise():
    print("a log with a frequency missing is refused")
    half = study.COUNT_PERIODS / 2
    log = log_for([(half, half)] * (len(study.FREQUENCIES_GHZ) - 1))
    with pytest.raises(RuntimeError, match="points"):
        study.parse_points(log)


def test_garbled_point_raises():
    print("a point line with a word in place of a number is refused")
    half = study.COUNT_PERIODS / 2
    log = log_for([(half, half)] * len(study.FREQUENCIES_GHZ)).replace("-4.5e-04", "nan?", 1)
    with pytest.raises(ValueError):
        study.parse_points(log)
