"""Crossing and edge-time tests"""

import numpy as np
import pytest

from measure import edges

PS = 1e-12


def trapezoid(rise, fall, high=1.2, step=1 * PS):
    """0 V until 100 ps, up in rise, high until 600 ps, down in fall, then 0 V to 1 ns."""
    time = np.arange(0, 1000 * PS + step / 2, step)
    values = np.interp(time, [0, 100 * PS, 100 * PS + rise, 600 * PS, 600 * PS + fall, 1000 * PS],
                       [0, 0, high, high, 0, 0])
    return time, values


def test_crossings_of_a_trapezoid():
    print("crossings: 50% of a 100 ps rise and 300 ps fall, each direction")
    time, values = trapezoid(100 * PS, 300 * PS)
    rise = edges.crossings(time, values, 0.6, "rise")
    fall = edges.crossings(time, values, 0.6, "fall")
    both = edges.crossings(time, values, 0.6, "both")
    assert rise == pytest.approx([150 * PS], abs=0.01 * PS)
    assert fall == pytest.approx([750 * PS], abs=0.01 * PS)
    assert both == pytest.approx([150 * PS, 750 * PS], abs=0.01 * PS)


def test_crossings_interpolate_between_samples():
    print("crossings: a level between two coarse samples is interpolated")
    time = np.array([0.0, 100 * PS, 200 * PS, 300 * PS])
    values = np.array([0.0, 0.2, 1.0, 0.0])
    assert edges.crossings(time, values, 0.4, "rise") == pytest.approx([125 * PS])
    assert edges.crossings(time, values, 0.4, "fall") == pytest.approx([260 * PS])


def test_crossings_of_a_sine():
    print("crossings: a 1 GHz sine crosses zero up at whole ns, down half a period later")
    time = np.linspace(0, 5e-9, 5001)
    values = np.sin(2 * np.pi * 1e9 * time - 1e-3)
    rise = edges.crossings(time, values, 0.0, "rise")
    fall = edges.crossings(time, values, 0.0, "fall")
    shift = 1e-3 / (2 * np.pi * 1e9)
    assert rise == pytest.approx(np.arange(5) * 1e-9 + shift, abs=0.01 * PS)
    assert fall == pytest.approx(np.arange(5) * 1e-9 + 0.5e-9 + shift, abs=0.01 * PS)


def test_sample_on_the_level_counts_once():
    print("crossings: a sample exactly at the level gives one crossing, not two")
    time = np.arange(5) * PS
    values = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert edges.crossings(time, values, 0.5, "rise") == pytest.approx([2 * PS])
    assert edges.crossings(time, values, 0.5, "fall") == pytest.approx([3 * PS])


def test_no_crossing_is_empty():
    print("crossings: a level above the signal gives no times")
    time, values = trapezoid(100 * PS, 100 * PS)
    assert edges.crossings(time, values, 1.5, "both").size == 0


def test_crossings_bad_input():
    print("crossings: bad direction, NaN level, NaN sample, short or ragged input raise")
    time, values = trapezoid(100 * PS, 100 * PS)
    with pytest.raises(ValueError, match="direction"):
        edges.crossings(time, values, 0.6, "up")
    with pytest.raises(ValueError, match="level"):
        edges.crossings(time, values, float("nan"))
    broken = values.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError, match="nan"):
        edges.crossings(time, broken, 0.6)
    with pytest.raises(ValueError, match="at least 2"):
        edges.crossings([0.0], [0.0], 0.6)
    with pytest.raises(ValueError, match="time points"):
        edges.crossings(time, values[:-1], 0.6)


@pytest.mark.parametrize("rise, fall", [(100 * PS, 300 * PS), (300 * PS, 100 * PS)])
def test_edge_time_unequal_edges(rise, fall):
    print(f"edge_time: 10-90% of a {rise / PS:.0f} ps rise and {fall / PS:.0f} ps fall")
    time, values = trapezoid(rise, fall)
    rises, falls = edges.edge_time(time, values, 0.0, 1.2)
    assert rises == pytest.approx([0.8 * rise], abs=0.01 * PS)
    assert falls == pytest.approx([0.8 * fall], abs=0.01 * PS)


def test_edge_time_of_an_rc_edge():
    print("edge_time: an RC step gives tau * ln 9")
    tau = 50 * PS
    time = np.arange(0, 2000 * PS, 0.5 * PS)
    values = np.where(time < 100 * PS, 0.0, 0.4 * (1 - np.exp(-(time - 100 * PS) / tau)))
    values = np.where(time < 1000 * PS, values,
                      values[np.searchsorted(time, 1000 * PS)] * np.exp(-(time - 1000 * PS) / tau))
    rises, falls = edges.edge_time(time, values, 0.0, 0.4)
    assert rises == pytest.approx([tau * np.log(9)], rel=2e-3)
    assert falls == pytest.approx([tau * np.log(9)], rel=2e-3)


def test_edge_time_ignores_ringing():
    print("edge_time: ringing across the 90% level counts one edge")
    time = np.arange(0, 1000 * PS, 1 * PS)
    values = np.interp(time, [0, 100 * PS, 200 * PS, 250 * PS, 300 * PS, 350 * PS, 1000 * PS],
                       [0, 0, 1.0, 0.85, 1.05, 0.95, 1.0])
    rises, falls = edges.edge_time(time, values, 0.0, 1.0)
    assert rises == pytest.approx([80 * PS], abs=0.01 * PS)
    assert falls.size == 0


def test_edge_time_skips_cut_edges():
    print("edge_time: an edge cut by the start of the capture is left out")
    time, values = trapezoid(200 * PS, 100 * PS)
    start = np.searchsorted(time, 200 * PS)
    rises, falls = edges.edge_time(time[start:], values[start:], 0.0, 1.2)
    assert rises.size == 0
    assert falls == pytest.approx([80 * PS], abs=0.01 * PS)


def test_edge_time_too_few_edges():
    print("edge_time: a flat or half-swing capture raises")
    time = np.arange(0, 100 * PS, PS)
    with pytest.raises(ValueError, match="no whole edge"):
        edges.edge_time(time, np.full(time.size, 0.3), 0.0, 1.2)
    half = np.interp(time, [0, 50 * PS, 100 * PS], [0.0, 0.8, 0.8])
    with pytest.raises(ValueError, match="no whole edge"):
        edges.edge_time(time, half, 0.0, 1.2)


def test_edge_time_swapped_levels():
    print("edge_time: low above high raises")
    time, values = trapezoid(100 * PS, 100 * PS)
    with pytest.raises(ValueError, match="above"):
        edges.edge_time(time, values, 1.2, 0.0)


def test_duty_cycle_of_a_known_clock():
    print("duty_cycle: 250 MHz at 30% high, both ways round")
    time = np.arange(0, 40e-9, 1e-12)
    phase = (time % 4e-9) / 4e-9
    high = np.where(phase < 0.3, 1.2, 0.0)
    frequency, duty = edges.duty_cycle(time, high, 0.6, 1e-9)
    assert frequency == pytest.approx(250e6, rel=1e-3)
    assert duty == pytest.approx(30, abs=0.1)
    frequency, duty = edges.duty_cycle(time, 1.2 - high, 0.6, 1e-9)
    assert duty == pytest.approx(70, abs=0.1)


def test_duty_cycle_refuses_a_stopped_clock():
    print("duty_cycle: a clock that stops after two edges is refused")
    time = np.arange(0, 40e-9, 1e-12)
    stopped = np.where(time < 5e-9, (time % 4e-9 < 2e-9) * 1.2, 0.0)
    with pytest.raises(ValueError, match="rising crossings"):
        edges.duty_cycle(time, stopped, 0.6, 0.0)


def test_phase_wraps_around_the_period():
    print("phase: instants either side of a UI boundary average to the boundary, not to mid-UI")
    ui = 500 * PS
    instants = np.array([3 * ui - 10 * PS, 7 * ui + 10 * PS, 11 * ui - 10 * PS, 12 * ui + 10 * PS])
    centre = edges.phase(instants, ui)
    assert min(centre, ui - centre) < 1e-15
    assert edges.phase(instants + 120 * PS, ui) == pytest.approx(120 * PS, abs=1e-15)
    with pytest.raises(ValueError):
        edges.phase([], ui)
