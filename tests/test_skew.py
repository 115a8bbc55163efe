"""Clock and data timing tests"""

import numpy as np
import pytest

from measure import skew

PS = 1e-12
UI = 500 * PS


def crossings_at(phase, count=20, jitter=(0.0,)):
    """Data crossings at phase in every UI, with a repeating jitter pattern."""
    k = np.arange(count)
    return k * UI + phase + np.resize(np.asarray(jitter), count)


def test_clock_offset_known_answer():
    print("clock_offset: crossings at 30 ps put the centre at 280 ps, clock 7 ps late on average")
    data = crossings_at(30 * PS, jitter=[-8 * PS, 8 * PS, 3 * PS, -3 * PS])
    clock = np.arange(8) * UI + 280 * PS + np.array([10, -5, 20, 3, 10, -5, 20, 3]) * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["centre_s"] == pytest.approx(280 * PS, abs=0.01 * PS)
    assert result["offset_s"] == pytest.approx(7 * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("errors, mean, worst", [([-25, 5, 10, 3], -1.75, 25),
                                                 ([25, -5, -10, -3], 1.75, 25),
                                                 ([3, 10, 5, -25], -1.75, 25)])
def test_clock_offset_sign_and_worst(errors, mean, worst):
    print(f"clock_offset: offsets {errors} ps give mean {mean} ps and worst {worst} ps")
    data = crossings_at(100 * PS)
    clock = np.arange(4) * UI + 350 * PS + np.array(errors) * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["offset_s"] == pytest.approx(mean * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(worst * PS, abs=0.01 * PS)


def test_clock_offset_crossings_around_the_wrap():
    print("clock_offset: crossings at -10 and +10 ps average to 0, so the centre is 250 ps")
    data = crossings_at(0.0, jitter=[-10 * PS, 10 * PS]) + UI
    clock = np.arange(1, 9) * UI + 250 * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["centre_s"] == pytest.approx(250 * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(0.0, abs=0.01 * PS)


def test_clock_offset_nearest_centre():
    print("clock_offset: a clock 240 ps early reads as 240 ps early, not 260 ps late")
    data = crossings_at(0.0)
    clock = np.arange(4) * UI + 10 * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["offset_s"] == pytest.approx(-240 * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(240 * PS, abs=0.01 * PS)


def test_clock_offset_bad_input():
    print("clock_offset: 3 crossings, 3 clock edges, NaN, spread crossings, bad ui raise")
    data = crossings_at(30 * PS)
    clock = np.arange(4) * UI + 280 * PS
    with pytest.raises(ValueError, match="3 data crossings"):
        skew.clock_offset(data[:3], clock, UI)
    with pytest.raises(ValueError, match="3 clock edges"):
        skew.clock_offset(data, clock[:3], UI)
    with pytest.raises(ValueError, match="NaN"):
        skew.clock_offset(np.append(data, np.nan), clock, UI)
    spread = np.arange(16) * (UI + UI / 4)
    with pytest.raises(ValueError, match="no centre"):
        skew.clock_offset(spread, clock, UI)
    with pytest.raises(ValueError, match="ui"):
        skew.clock_offset(data, clock, 0.0)
    with pytest.raises(ValueError, match="increasing"):
        skew.clock_offset(data[::-1], clock, UI)


def test_launch_offset_known_answer():
    print("launch_offset: clock 240 ps after the data, 10 ps of spread")
    data = np.arange(10) * UI
    clock = data + 240 * PS + np.resize([0, 10 * PS, 4 * PS], 10)
    result = skew.launch_offset(data, clock, UI)
    assert result["mean_s"] == pytest.approx(np.mean(clock - data), abs=0.01 * PS)
    assert result["spread_s"] == pytest.approx(10 * PS, abs=0.01 * PS)


def test_launch_offset_swapped_arguments_differ():
    print("launch_offset: swapping data and clock gives 260 ps, not 240 ps")
    data = np.arange(10) * UI
    clock = data + 240 * PS
    assert skew.launch_offset(data, clock, UI)["mean_s"] == pytest.approx(240 * PS, abs=0.01 * PS)
    assert skew.launch_offset(clock, data, UI)["mean_s"] == pytest.approx(260 * PS, abs=0.01 * PS)


def test_launch_offset_trailing_data_edges():
    print("launch_offset: data edges after the last clock edge are left out")
    data = np.arange(10) * UI
    clock = data[:6] + 250 * PS
    result = skew.launch_offset(data, clock, UI)
    assert result == {"mean_s": pytest.approx(250 * PS), "spread_s": pytest.approx(0.0, abs=1e-18)}


def test_launch_offset_bad_input():
    print("launch_offset: a clock gap, too few pairs and NaN raise")
    data = np.arange(10) * UI
    clock = np.delete(data + 250 * PS, 4)
    with pytest.raises(ValueError, match="within one UI"):
        skew.launch_offset(data, clock, UI)
    few = np.append(data[:3] + 250 * PS, data[2] + 400 * PS)
    with pytest.raises(ValueError, match="3 data edges are followed"):
        skew.launch_offset(data, few, UI)
    with pytest.raises(ValueError, match="NaN"):
        skew.launch_offset(np.append(data, np.nan), data + 250 * PS, UI)


def test_delay_known_answer():
    print("delay: out edges 100, 130 and 115 ps after theirs average 115 ps")
    inputs = np.array([0.0, 1e-9, 2e-9])
    outputs = inputs + np.array([100, 130, 115]) * PS
    assert skew.delay(inputs, outputs) == pytest.approx(115 * PS, abs=0.01 * PS)


def test_delay_last_edge_may_be_cut():
    print("delay: the last in edge may have no out edge, the end of the run came first")
    inputs = np.array([0.0, 1e-9, 2e-9])
    outputs = inputs[:2] + 80 * PS
    assert skew.delay(inputs, outputs) == pytest.approx(80 * PS, abs=0.01 * PS)


def test_delay_bad_input():
    print("delay: swapped arguments, a glitch, a missed edge, empty and NaN raise")
    inputs = np.array([0.0, 1e-9, 2e-9])
    outputs = inputs + 100 * PS
    with pytest.raises(ValueError, match="belongs to no in edge"):
        skew.delay(outputs, inputs)
    with pytest.raises(ValueError, match="belongs to no in edge"):
        skew.delay(inputs, np.sort(np.append(outputs, 1.5e-9)))
    with pytest.raises(ValueError, match="no out edge before"):
        skew.delay(inputs, np.delete(outputs, 1))
    with pytest.raises(ValueError, match="0 out edges"):
        skew.delay(inputs, [])
    with pytest.raises(ValueError, match="belongs to no in edge"):
        skew.delay([3e-9], outputs)
    with pytest.raises(ValueError, match="NaN"):
        skew.delay(inputs, [np.nan, 1e-9, 2e-9])
