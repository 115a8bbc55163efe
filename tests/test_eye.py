"""Eye measurement tests"""

import math

import numpy as np
import pytest

from measure import eye, prbs

UI = 500e-12
POINTS = 200


def pattern():
    """Long runs both ways around a lone one and a lone zero, then PRBS7."""
    bits = [0] * 20 + [1] + [0] * 20 + [1] * 20 + [0] + [1] * 20
    return np.array(bits + prbs.prbs7(127).tolist(), dtype=np.uint8)


def rc_response(bits, tau, delay=0.0, low=0.0, high=1.0, step=1e-12):
    """First-order RC response to NRZ bits, bit k driven from delay + k * UI."""
    time = np.arange(0, delay + len(bits) * UI + step / 2, step)
    values = np.full(time.size, low)
    start = low
    for k, bit in enumerate(bits):
        target = high if bit else low
        inside = (time >= delay + k * UI) & (time <= delay + (k + 1) * UI)
        values[inside] = target + (start - target) * np.exp(-(time[inside] - delay - k * UI) / tau)
        start = target + (start - target) * math.exp(-UI / tau)
    return time, values


def expected_width(tau, fraction):
    """Open from the phase where 1 - exp(-x) clears the threshold to the end of the UI."""
    return 1 - tau * math.log(1 / (1 - fraction)) / UI


@pytest.mark.parametrize("tau_ui, threshold", [(0.25, 0.5), (0.25, 0.8), (1.0, 0.5)])
def test_rc_eye_known_answer(tau_ui, threshold):
    print(f"measure: RC eye with tau = {tau_ui} UI at threshold {threshold}")
    tau = tau_ui * UI
    bits = pattern()
    time, values = rc_response(bits, tau)
    result = eye.measure(time, values, UI, 0.0, bits, threshold)

    # take the worst one rising from 0 and the worst zero falling from 1
    last_phase = (POINTS - 1) / POINTS * UI
    height = 1 - 2 * math.exp(-last_phase / tau)
    width = expected_width(tau, threshold)
    opening = UI - width * UI
    assert result["height_v"] == pytest.approx(height, rel=1e-4)
    assert result["width_ui"] == pytest.approx(width, abs=1.01 / POINTS)
    assert result["centre_s"] == pytest.approx((opening + UI) / 2, abs=UI / POINTS)


def test_rc_eye_numbers_by_hand():
    print("measure: tau = UI/4 gives 0.963 V, 0.827 UI and 293 ps")
    bits = pattern()
    time, values = rc_response(bits, 0.25 * UI)
    result = eye.measure(time, values, UI, 0.0, bits, 0.5)
    assert result["height_v"] == pytest.approx(0.9626, abs=2e-4)
    assert result["width_ui"] == pytest.approx(0.8267, abs=0.006)
    assert result["centre_s"] == pytest.approx(293.3e-12, abs=2.5e-12)


def test_eye_follows_t0_and_levels():
    print("measure: a 0.2 V swing delayed by 137 ps keeps its width and scales its height")
    bits = pattern()
    time, values = rc_response(bits, 0.25 * UI, delay=137e-12, low=0.0, high=0.2)
    result = eye.measure(time, values, UI, 137e-12, bits, 0.1)
    assert result["height_v"] == pytest.approx(0.2 * 0.9626, abs=1e-4)
    assert result["width_ui"] == pytest.approx(0.8267, abs=0.006)
    assert result["centre_s"] == pytest.approx(293.3e-12, abs=2.5e-12)


def test_clean_square_eye_is_fully_open():
    print("measure: an ideal square NRZ is one UI wide and centred at its largest opening")
    bits = pattern()
    picoseconds = np.arange(len(bits) * 500)
    time = picoseconds * 1e-12
    values = bits[picoseconds // 500] * 1.0
    result = eye.measure(time, values, UI, 0.0, bits, 0.5)
    assert result["width_ui"] == 1.0
    assert result["height_v"] == pytest.approx(1.0, abs=0.02)
    assert 0 <= result["centre_s"] < UI


@pytest.mark.parametrize("threshold, margin", [(0.35, 0.15), (0.6, 0.2), (0.4, 0.2)])
def test_margin_about_the_threshold(threshold, margin):
    print(f"measure: square eye from 0.2 to 0.8 V about {threshold} V has {margin} V margin")
    bits = pattern()
    picoseconds = np.arange(len(bits) * 500)
    values = 0.2 + 0.6 * bits[picoseconds // 500]
    result = eye.measure(picoseconds * 1e-12, values, UI, 0.0, bits, threshold)
    assert result["margin_v"] == pytest.approx(margin, abs=1e-9)
    assert result["height_v"] == pytest.approx(0.6, abs=1e-9)


def test_margin_at_the_centre_of_an_rc_eye():
    print("measure: RC eye margin is taken at the open run's centre, not at the widest level")
    bits = pattern()
    tau = 0.25 * UI
    time, values = rc_response(bits, tau)
    result = eye.measure(time, values, UI, 0.0, bits, 0.3)
    phase = result["centre_s"] / UI
    lowest_one = 1 - math.exp(-phase / 0.25)
    assert result["margin_v"] == pytest.approx(min(lowest_one - 0.3, 0.3 - (1 - lowest_one)), abs=0.01)
    assert result["margin_v"] < result["height_v"] / 2


def test_inverted_bits_close_the_eye():
    print("measure: swapping ones and zeros closes the eye")
    bits = pattern()
    time, values = rc_response(bits, 0.25 * UI)
    result = eye.measure(time, values, UI, 0.0, 1 - bits, 0.5)
    assert result["height_v"] <= 0
    assert result["width_ui"] == 0
    assert math.isnan(result["centre_s"])
    assert result["margin_v"] <= 0


@pytest.mark.parametrize("threshold", [1.2, -0.2])
def test_threshold_outside_levels(threshold):
    print(f"measure: threshold {threshold} V outside 0 to 1 V gives width 0")
    bits = pattern()
    time, values = rc_response(bits, 0.25 * UI)
    result = eye.measure(time, values, UI, 0.0, bits, threshold)
    assert result["width_ui"] == 0
    assert result["height_v"] == pytest.approx(0.9626, abs=2e-4)


def test_circular_run():
    print("longest_circular_run: a run across the wrap beats a longer-looking split")
    mask = np.array([1, 1, 0, 1, 1, 1, 0, 0, 1, 1], dtype=bool)
    assert eye.longest_circular_run(mask) == (8, 4)
    assert eye.longest_circular_run(mask[::-1]) == (8, 4)
    assert eye.longest_circular_run(np.zeros(5, dtype=bool)) == (0, 0)
    assert eye.longest_circular_run(np.ones(5, dtype=bool)) == (0, 5)
    assert eye.longest_circular_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 3)
    assert eye.longest_circular_run([0, 1, 1, 1, 0, 1, 1, 0]) == (1, 3)


def test_eye_centre_across_the_wrap():
    print("measure: an eye open across the UI boundary is centred on the boundary")
    bits = pattern()
    picoseconds = np.arange(len(bits) * 500)
    time = picoseconds * 1e-12

    # close only the middle of each UI, so the open run wraps
    phase = (picoseconds % 500) / 500
    swing = np.where(np.abs(phase - 0.5) < 0.2, 0.0, 1.0)
    values = 0.5 + (bits[picoseconds // 500] - 0.5) * swing
    result = eye.measure(time, values, UI, 0.0, bits, 0.5)
    assert result["width_ui"] == pytest.approx(0.6, abs=0.011)
    assert min(result["centre_s"], UI - result["centre_s"]) < 2 * UI / POINTS


def test_eye_bad_input():
    print("measure: short capture, few bits, bad values, NaN, t0 outside, one-sided bits raise")
    bits = pattern()
    time, values = rc_response(bits, 0.25 * UI)
    with pytest.raises(ValueError, match="whole UIs"):
        short = time < 7.5 * UI
        eye.measure(time[short], values[short], UI, 0.0, bits, 0.5)
    with pytest.raises(ValueError, match="don't cover"):
        eye.measure(time, values, UI, 0.0, bits[:-10], 0.5)
    with pytest.raises(ValueError, match="0 or 1"):
        eye.measure(time, values, UI, 0.0, np.where(bits == 1, 2, 0), 0.5)
    with pytest.raises(ValueError, match="0 or 1"):
        eye.measure(time, values, UI, 0.0, np.append(bits[:-1], np.nan), 0.5)
    broken = values.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError, match="nan"):
        eye.measure(time, broken, UI, 0.0, bits, 0.5)
    with pytest.raises(ValueError, match="before the waveform"):
        eye.measure(time[100:], values[100:], UI, 0.0, bits, 0.5)
    with pytest.raises(ValueError, match="every bit is 1"):
        eye.measure(time, values, UI, 0.0, np.ones(bits.size), 0.5)
    with pytest.raises(ValueError, match="ui"):
        eye.measure(time, values, 0.0, 0.0, bits, 0.5)
    with pytest.raises(ValueError, match="points per UI"):
        eye.measure(time, values, UI, 0.0, bits, 0.5, points_per_ui=50)
