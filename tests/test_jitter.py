"""Pattern jitter tests"""

import numpy as np
import pytest

from measure import jitter

PS = 1e-12
UI = 500 * PS


def clock(count=40, phase=0.0):
    """Clock edges every two UI."""
    return phase + 2 * UI * np.arange(count)


def data(offsets, first=3 * UI):
    """One data crossing a UI, each offsets[k] after its UI boundary."""
    offsets = np.asarray(offsets, dtype=float) * PS
    return first + UI * np.arange(offsets.size) + offsets


def test_known_answer():
    print("pattern_jitter: crossings 240 to 270 ps after the clock give 30 ps peak to peak, mean 255 ps")
    result = jitter.pattern_jitter(data([240, 270, 250, 260, 245, 265, 255, 255]), clock(), UI)
    assert result["peak_to_peak_s"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert result["mean_s"] == pytest.approx(255 * PS, abs=0.01 * PS)
    assert result["centre_s"] == pytest.approx(255 * PS, abs=0.01 * PS)


def test_factor_of_two():
    print("pattern_jitter: doubling every deviation doubles the spread")
    offsets = np.array([240, 270, 250, 260, 245, 265, 255, 255])
    single = jitter.pattern_jitter(data(offsets), clock(), UI)["peak_to_peak_s"]
    double = jitter.pattern_jitter(data(255 + 2 * (offsets - 255)), clock(), UI)["peak_to_peak_s"]
    assert single == pytest.approx(30 * PS, abs=0.01 * PS)
    assert double == pytest.approx(60 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("offsets", [[300, 250, 250, 250, 250, 250, 250, 210],
                                     [210, 250, 250, 250, 250, 250, 250, 300],
                                     [250, 250, 300, 250, 210, 250, 250, 250]])
def test_extremes_in_any_order(offsets):
    print(f"pattern_jitter: offsets {offsets} ps give 90 ps whatever the order")
    result = jitter.pattern_jitter(data(offsets), clock(), UI)
    assert result["peak_to_peak_s"] == pytest.approx(90 * PS, abs=0.01 * PS)


def test_spread_across_the_fold():
    print("pattern_jitter: crossings 10 ps before and after the clock edge are 20 ps apart, not 480 ps")
    result = jitter.pattern_jitter(data([490, 10, 495, 5, 500 - 1e-3, 0.5, 492, 8]), clock(), UI)
    assert result["peak_to_peak_s"] == pytest.approx(20 * PS, abs=0.01 * PS)
    assert min(result["mean_s"], UI - result["mean_s"]) < 5 * PS


def test_late_and_early_clock_have_opposite_sign():
    print("pattern_jitter: a clock 40 ps later moves the mean 40 ps earlier, and skew keeps the sign")
    crossings = data([250, 252, 248, 250, 251, 249, 250, 250])
    on_time = jitter.pattern_jitter(crossings, clock(), UI)["mean_s"]
    late = jitter.pattern_jitter(crossings, clock(phase=40 * PS), UI)["mean_s"]
    assert late - on_time == pytest.approx(-40 * PS, abs=0.01 * PS)
    assert jitter.skew(late, on_time, UI) == pytest.approx(-40 * PS, abs=0.01 * PS)
    assert jitter.skew(on_time, late, UI) == pytest.approx(40 * PS, abs=0.01 * PS)
    assert jitter.skew(490 * PS, 10 * PS, UI) == pytest.approx(-20 * PS, abs=0.01 * PS)


def test_half_period_folds_onto_the_other_clock_phase():
    print("pattern_jitter: a crossing in the second UI of a clock period folds onto the first")
    crossings = np.array([3, 5, 7, 9, 11, 13, 15, 17]) * UI + 250 * PS
    result = jitter.pattern_jitter(crossings, clock(), UI)
    assert result["peak_to_peak_s"] == pytest.approx(0.0, abs=0.01 * PS)
    assert result["mean_s"] == pytest.approx(250 * PS, abs=0.01 * PS)


def test_bad_input():
    print("pattern_jitter: too few crossings, unordered, NaN, text, a gap in the clock and a bad UI raise")
    good = data([250] * 8)
    with pytest.raises(ValueError, match="at least"):
        jitter.pattern_jitter(good[:5], clock(), UI)
    with pytest.raises(ValueError, match="increasing"):
        jitter.pattern_jitter(good[::-1], clock(), UI)
    with pytest.raises(ValueError, match="NaN"):
        jitter.pattern_jitter(np.append(good, np.nan), clock(), UI)
    with pytest.raises(ValueError, match="not numbers"):
        jitter.pattern_jitter(["a"] * 8, clock(), UI)
    with pytest.raises(ValueError, match="ragged"):
        jitter.pattern_jitter([[1.0, 2.0], [3.0]], clock(), UI)
    with pytest.raises(ValueError, match="before the first clock edge"):
        jitter.pattern_jitter(good, clock(phase=4 * UI), UI)
    with pytest.raises(ValueError, match="no clock edge"):
        jitter.pattern_jitter(good, clock(count=3), UI)
    with pytest.raises(ValueError, match="positive"):
        jitter.pattern_jitter(good, clock(), -UI)
    with pytest.raises(ValueError, match="finite"):
        jitter.skew(float("nan"), 0.0, UI)
