"""Clock trim measurement tests"""

import numpy as np
import pytest

from measure import cktrim

PS = 1e-12


def clock(high, period=1000 * PS, periods=12, edge=40 * PS, step=1 * PS):
    """Trapezoid clock, 0 to 1.2 V, with the given high time at the 0.6 V crossings."""
    corners_time, corners_value = [0.0], [0.0]
    for k in range(periods):
        start = 100 * PS + k * period
        corners_time += [start, start + edge, start + high, start + high + edge]
        corners_value += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, periods * period + 100 * PS, step)
    return time, np.interp(time, corners_time, corners_value)


@pytest.mark.parametrize("high, expected", [(530 * PS, 30 * PS), (470 * PS, -30 * PS)])
def test_duty_error_known_answer(high, expected):
    print(f"duty error: high time {high / PS:.0f} ps of 1 ns gives {expected / PS:+.0f} ps")
    time, values = clock(high)
    assert cktrim.duty_error(time, values, 0.6, 2e-9) == pytest.approx(expected, abs=0.2 * PS)


def test_duty_error_of_the_complement_is_opposite():
    print("duty error: the inverted clock has the opposite sign")
    time, values = clock(530 * PS)
    assert cktrim.duty_error(time, 1.2 - values, 0.6, 2e-9) == pytest.approx(-30 * PS, abs=0.2 * PS)


def test_duty_error_rejects_a_garbled_wave():
    print("duty error: a NaN in the waveform and a clock with too few periods both fail")
    time, values = clock(500 * PS)
    values[3000] = np.nan
    with pytest.raises(ValueError):
        cktrim.duty_error(time, values, 0.6, 2e-9)
    time, values = clock(500 * PS, periods=2)
    with pytest.raises(ValueError):
        cktrim.duty_error(time, values, 0.6, 0.0)


@pytest.mark.parametrize("ckrx, ckrxb, expected", [(10 * PS, -6 * PS, 8 * PS), (-6 * PS, 10 * PS, -8 * PS)])
def test_comparator_input_in_both_orders(ckrx, ckrxb, expected):
    print(f"comparator input: ckrx {ckrx / PS:+.0f} ps, ckrxb {ckrxb / PS:+.0f} ps give {expected / PS:+.0f} ps")
    assert cktrim.comparator_input(ckrx, ckrxb) == pytest.approx(expected)


def test_threshold_known_answer():
    print("threshold: 6 mV of lift at 1.2 V and 1 ns stands for -2.5 ps, the sign follows the lift")
    assert cktrim.threshold(6e-3, 1.2, 1e-9) == pytest.approx(-2.5 * PS)
    assert cktrim.threshold(-6e-3, 1.2, 1e-9) == pytest.approx(2.5 * PS)
    with pytest.raises(ValueError):
        cktrim.threshold(float("nan"), 1.2, 1e-9)
    with pytest.raises(ValueError):
        cktrim.threshold(6e-3, 0.0, 1e-9)


def test_decisions_follow_the_threshold():
    print("decisions: input falling 5 ps a code from +40 ps turns at code 8, or 9 with a -3 ps threshold")
    difference = (40 - 5 * np.arange(cktrim.CODES)) * PS
    table = cktrim.decisions(0.0, difference)
    assert table.tolist() == [1] * 8 + [0] * 24
    assert cktrim.decisions(-3 * PS, difference).tolist() == [1] * 9 + [0] * 23


def test_decisions_reject_a_short_or_garbled_sweep():
    print("decisions: 31 codes or a NaN fail")
    with pytest.raises(ValueError):
        cktrim.decisions(0.0, np.zeros(31))
    garbled = np.zeros(cktrim.CODES)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        cktrim.decisions(0.0, garbled)


def test_interpolate_known_line():
    print("interpolate: the line through (0 V, 4 ps) and (16 mV, -36 ps) at -8 mV and 8 mV")
    points = {16: (0.0, 4 * PS), 24: (16e-3, -36 * PS)}
    values = cktrim.interpolate([-8e-3, 8e-3], points)
    assert values == pytest.approx([24 * PS, -16 * PS])


def test_interpolate_rejects_bad_points():
    print("interpolate: one point, two at the same shift, or a NaN fail")
    with pytest.raises(ValueError):
        cktrim.interpolate([0.0], {16: (0.0, 1.0)})
    with pytest.raises(ValueError):
        cktrim.interpolate([0.0], {16: (0.0, 1.0), 24: (0.0, 2.0)})
    with pytest.raises(ValueError):
        cktrim.interpolate([0.0], {16: (0.0, float("nan")), 24: (1.0, 2.0)})


def test_write_hex(tmp_path):
    print("write_hex: 32 lines of one digit, and a 2 or a short table fail")
    table = np.array([1] * 11 + [0] * 21)
    cktrim.write_hex(tmp_path / "cktrim.hex", table)
    assert (tmp_path / "cktrim.hex").read_text().splitlines() == [str(value) for value in table]
    with pytest.raises(ValueError):
        cktrim.write_hex(tmp_path / "bad.hex", np.array([2] + [0] * 31))
    with pytest.raises(ValueError):
        cktrim.write_hex(tmp_path / "short.hex", np.zeros(31, dtype=int))


def test_interpolate_follows_each_segment_in_either_order():
    print("interpolate: three points with a kink, given in either order, and both ends extended")
    points = {16: (0.0, 0.0), 24: (16e-3, -32 * PS), 20: (8e-3, -8 * PS)}
    shifts = [-8e-3, 4e-3, 12e-3, 24e-3]
    expected = [8 * PS, -4 * PS, -20 * PS, -56 * PS]
    assert cktrim.interpolate(shifts, points) == pytest.approx(expected)
    reverse = dict(reversed(list(points.items())))
    assert cktrim.interpolate(shifts, reverse) == pytest.approx(expected)


def test_spacing_error_known_answer():
    print("spacing: ckrxb 520 ps after each ckrx rise is +20 ps, 480 ps is -20 ps")
    first = np.arange(10) * 1000 * PS
    assert cktrim.spacing_error(first, first + 520 * PS, 500 * PS) == pytest.approx(20 * PS)
    assert cktrim.spacing_error(first, first + 480 * PS, 500 * PS) == pytest.approx(-20 * PS)
    with pytest.raises(ValueError):
        cktrim.spacing_error(first, first[:2] + 500 * PS, 500 * PS)


def slicer_clocks(high, spacing, periods=20, edge=40 * PS):
    """ckrx with the given high time, and ckrxb high for 1 ns less that, rising one UI plus spacing after ckrx."""
    time = np.arange(0, periods * 1000 * PS, 1 * PS)

    def trapezoid(rises, high_time):
        level = np.zeros_like(time)
        for rise in rises:
            level += np.clip((time - rise) / edge + 0.5, 0, 1)
            level -= np.clip((time - rise - high_time) / edge + 0.5, 0, 1)
        return 1.2 * level

    rises = 200 * PS + np.arange(periods - 1) * 1000 * PS
    return time, trapezoid(rises, high), trapezoid(rises + 500 * PS + spacing, 1000 * PS - high)


@pytest.mark.parametrize("high, spacing", [(510 * PS, 6 * PS), (493 * PS, -9 * PS)])
def test_slicer_clock_errors_known_answer(high, spacing):
    print(f"slicer clocks: ckrx high {high / PS:.0f} ps, ckrxb rises {spacing / PS:+.0f} ps off one UI")
    time, ckrx, ckrxb = slicer_clocks(high, spacing)
    duty, found = cktrim.slicer_clock_errors(time, ckrx, ckrxb, 0.6, 3e-9, 18e-9, 500 * PS)
    assert duty == pytest.approx(high - 500 * PS, abs=0.2 * PS)
    assert found == pytest.approx(spacing, abs=0.2 * PS)


def test_slicer_clock_errors_tell_the_clocks_apart():
    print("slicer clocks: swapping ckrx and ckrxb turns the spacing error round")
    time, ckrx, ckrxb = slicer_clocks(500 * PS, 12 * PS)
    _, forward = cktrim.slicer_clock_errors(time, ckrx, ckrxb, 0.6, 3e-9, 18e-9, 500 * PS)
    _, backward = cktrim.slicer_clock_errors(time, ckrxb, ckrx, 0.6, 3e-9, 18e-9, 500 * PS)
    assert forward == pytest.approx(12 * PS, abs=0.2 * PS)
    assert backward == pytest.approx(-12 * PS, abs=0.2 * PS)


def test_slicer_clock_errors_refuse_a_bad_window_or_a_flat_clock():
    print("slicer clocks: an empty window, a stopped ckrxb or a NaN fails")
    time, ckrx, ckrxb = slicer_clocks(500 * PS, 0.0)
    with pytest.raises(ValueError):
        cktrim.slicer_clock_errors(time, ckrx, ckrxb, 0.6, 30e-9, 40e-9, 500 * PS)
    with pytest.raises(ValueError):
        cktrim.slicer_clock_errors(time, ckrx, np.zeros_like(ckrxb), 0.6, 3e-9, 18e-9, 500 * PS)
    garbled = ckrx.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        cktrim.slicer_clock_errors(time, garbled, ckrxb, 0.6, 3e-9, 18e-9, 500 * PS)
