"""Trip point and resolution tests"""

import numpy as np
import pytest

from measure import trip


@pytest.mark.parametrize("direction", [1, -1])
def test_trip_point_known_answer(direction):
    print(f"trip_point: a clean change at 2.5 mV on a 1 mV ramp, direction {direction}")
    difference = direction * (np.arange(-10, 11) * 1e-3)
    decided = (difference > 2.5e-3).astype(int)
    result = trip.trip_point(difference, decided)
    assert result["trip"] == pytest.approx(2.5e-3)
    assert result["width"] == pytest.approx(1e-3)
    assert result["changes"] == 1


def test_trip_point_negative_offset():
    print("trip_point: a change at -3.5 mV keeps its sign")
    difference = np.arange(-10, 11) * 1e-3
    result = trip.trip_point(difference, (difference > -3.5e-3).astype(int))
    assert result["trip"] == pytest.approx(-3.5e-3)


def test_trip_point_chatter_widens():
    print("trip_point: decisions that change five times span the whole chatter")
    difference = np.arange(-10, 11) * 1e-3
    decided = (difference > 0).astype(int)
    decided[9] = 1
    decided[12] = 0
    result = trip.trip_point(difference, decided)
    assert result["width"] == pytest.approx(5e-3)
    assert result["trip"] == pytest.approx(0.5e-3)
    assert result["changes"] == 5


def test_trip_point_no_change():
    print("trip_point: a ramp whose decisions never change is refused")
    with pytest.raises(ValueError):
        trip.trip_point(np.linspace(-1, 1, 11), np.ones(11, dtype=int))


def test_trip_point_garbled():
    print("trip_point: mismatched lengths or a NaN are refused")
    with pytest.raises(ValueError):
        trip.trip_point(np.linspace(-1, 1, 11), np.ones(10, dtype=int))
    difference = np.linspace(-1, 1, 11)
    difference[3] = np.nan
    with pytest.raises(ValueError):
        trip.trip_point(difference, (np.arange(11) > 5).astype(int))


def test_resolution_known_answer():
    print("resolution: steps down to 0.5 mV right, 0.25 mV wrong, gives 0.5 mV")
    steps = np.array([5, -5, 2, -2, 1, -1, 0.5, -0.5, 0.25, -0.25, 0.1, -0.1]) * 1e-3
    decided = (steps > 0).astype(int)
    decided[9] = 1
    assert trip.resolution(steps, decided) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_resolution_takes_largest_wrong(order):
    print(f"resolution: wrong at 0.25 and 1 mV in order {order} gives 2 mV")
    steps = np.array([2, -2, 1, -1, 0.5, -0.5, 0.25, -0.25])[::order] * 1e-3
    decided = (steps > 0).astype(int)
    decided[list(steps).index(-1e-3)] = 1
    decided[list(steps).index(0.25e-3)] = 0
    assert trip.resolution(steps, decided) == pytest.approx(2e-3)


def test_resolution_inverted_fails():
    print("resolution: a comparator with its sign swapped is refused")
    steps = np.array([2, -2, 1, -1]) * 1e-3
    with pytest.raises(ValueError):
        trip.resolution(steps, (steps < 0).astype(int))


def test_resolution_all_correct():
    print("resolution: every step right gives the smallest step")
    steps = np.array([2, -2, 0.1, -0.1]) * 1e-3
    assert trip.resolution(steps, (steps > 0).astype(int)) == pytest.approx(0.1e-3)
