"""Clock and data timing tests"""

import numpy as np
import pytest

from measure import skew
from tests.test_lane import clock_wave

PS = 1e-12
UI = 500 * PS


def crossings_at(phase, count=20, jitter=(0.0,)):
    """Data crossings at phase in every UI, with a repeating jitter pattern."""
    k = np.arange(count)
    return k * UI + phase + np.resize(np.asarray(jitter), count)


def test_opening_known_answer():
    print("opening: crossings from 20 to 80 ps leave a 440 ps opening centred at 300 ps")
    data = crossings_at(50 * PS, jitter=[-30 * PS, 30 * PS, 0.0, 10 * PS])
    result = skew.opening(data, UI)
    assert result["centre_s"] == pytest.approx(300 * PS, abs=0.01 * PS)
    assert result["width_s"] == pytest.approx(440 * PS, abs=0.01 * PS)


def test_opening_skewed_crossings():
    print("opening: a lopsided cluster moves the centre to the widest gap, not to the mean + UI/2")
    # nine crossings at 0 ps and one at 100 ps: mean 10 ps, but the opening runs 100 to 500 ps
    data = crossings_at(0.0, jitter=[0.0] * 9 + [100 * PS])
    result = skew.opening(data, UI)
    assert result["centre_s"] == pytest.approx(300 * PS, abs=0.01 * PS)
    assert result["width_s"] == pytest.approx(400 * PS, abs=0.01 * PS)


def test_opening_around_the_wrap():
    print("opening: crossings at -10 and +10 ps leave the opening 10 to 490 ps, centre 250 ps")
    data = crossings_at(0.0, jitter=[-10 * PS, 10 * PS]) + UI
    result = skew.opening(data, UI)
    assert result["centre_s"] == pytest.approx(250 * PS, abs=0.01 * PS)
    assert result["width_s"] == pytest.approx(480 * PS, abs=0.01 * PS)


def test_clock_offset_known_answer():
    print("clock_offset: centre 280 ps, clock edges 10, -5, 20 and 3 ps off, worst 20 ps late")
    data = crossings_at(30 * PS, jitter=[-8 * PS, 8 * PS, 3 * PS, -3 * PS])
    clock = np.arange(8) * UI + 280 * PS + np.array([10, -5, 20, 3, 10, -5, 20, 3]) * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["centre_s"] == pytest.approx(280 * PS, abs=0.01 * PS)
    assert result["mean_s"] == pytest.approx(7 * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("errors, worst", [([-25, 5, 10, 3], -25), ([25, -5, -10, -3], 25),
                                           ([3, 10, 5, -25], -25), ([3, 24, 5, -25], -25)])
def test_clock_offset_worst_keeps_its_sign(errors, worst):
    print(f"clock_offset: offsets {errors} ps give the worst edge {worst} ps")
    data = crossings_at(100 * PS)
    clock = np.arange(4) * UI + 350 * PS + np.array(errors) * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["worst_s"] == pytest.approx(worst * PS, abs=0.01 * PS)


def test_clock_offset_skewed_crossings_against_the_mean():
    print("clock_offset: a lopsided cluster puts a clock at mean + UI/2 40 ps early, not on centre")
    data = crossings_at(0.0, jitter=[0.0] * 9 + [100 * PS])
    clock = np.arange(4) * UI + 260 * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["worst_s"] == pytest.approx(-40 * PS, abs=0.01 * PS)


def test_clock_offset_nearest_centre():
    print("clock_offset: a clock 240 ps early reads as 240 ps early, not 260 ps late")
    data = crossings_at(0.0)
    clock = np.arange(4) * UI + 10 * PS
    result = skew.clock_offset(data, clock, UI)
    assert result["mean_s"] == pytest.approx(-240 * PS, abs=0.01 * PS)
    assert result["worst_s"] == pytest.approx(-240 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("even, odd", [(10, -30), (-30, 10), (30, -10), (-10, 30)])
def test_worst_clock_offset_unequal_slicers(even, odd):
    print(f"worst_clock_offset: slicers {even} and {odd} ps from the centre give 30 ps either way")
    data = crossings_at(30 * PS, jitter=[-8 * PS, 8 * PS])
    edges = {"ckrx": np.arange(0, 8, 2) * UI + (280 + even) * PS,
             "ckrxb": np.arange(1, 9, 2) * UI + (280 + odd) * PS}
    result = skew.worst_clock_offset(data, edges, UI)
    assert result["worst_s"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert result["worst_s"] >= 0
    assert result["slicers"]["ckrx"]["worst_s"] == pytest.approx(even * PS, abs=0.01 * PS)
    assert result["slicers"]["ckrxb"]["worst_s"] == pytest.approx(odd * PS, abs=0.01 * PS)


def test_worst_clock_offset_one_late_edge():
    print("worst_clock_offset: one edge 45 ps late among on-centre edges gives 45 ps")
    data = crossings_at(0.0)
    late = np.arange(1, 9, 2) * UI + 250 * PS
    late[2] += 45 * PS
    edges = {"ckrx": np.arange(0, 8, 2) * UI + 250 * PS, "ckrxb": late}
    assert skew.worst_clock_offset(data, edges, UI)["worst_s"] == pytest.approx(45 * PS, abs=0.01 * PS)


def test_clock_offset_bad_input():
    print("clock_offset: 3 crossings, 3 clock edges, NaN, bad ui, reversed and no slicers raise")
    data = crossings_at(30 * PS)
    clock = np.arange(4) * UI + 280 * PS
    with pytest.raises(ValueError, match="3 data crossings"):
        skew.clock_offset(data[:3], clock, UI)
    with pytest.raises(ValueError, match="3 clock edges"):
        skew.clock_offset(data, clock[:3], UI)
    with pytest.raises(ValueError, match="NaN"):
        skew.clock_offset(np.append(data, np.nan), clock, UI)
    with pytest.raises(ValueError, match="ui"):
        skew.clock_offset(data, clock, 0.0)
    with pytest.raises(ValueError, match="increasing"):
        skew.clock_offset(data[::-1], clock, UI)
    with pytest.raises(ValueError, match="no slicer"):
        skew.worst_clock_offset(data, {}, UI)
    with pytest.raises(ValueError, match="3 clock edges"):
        skew.worst_clock_offset(data, {"ckrx": clock, "ckrxb": clock[:3]}, UI)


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


@pytest.mark.parametrize("early, late", [("ckrx", "ckrxb"), ("ckrxb", "ckrx")])
def test_slicer_offsets_from_waveforms(early, late):
    print(f"slicer_offsets: data crossings at 100 ps in each UI, {early} 20 ps early, {late} 40 ps late")
    time = np.arange(0, 12e-9, 1 * PS)
    slicer = np.sin(np.pi * (time - 100 * PS) / UI)
    centre = 100 * PS + UI / 2
    clocks = {early: clock_wave(time, centre - 20 * PS + 2 * UI * np.arange(12), UI),
              late: clock_wave(time, centre + UI + 40 * PS + 2 * UI * np.arange(12), UI)}
    result, rises = skew.slicer_offsets(time, slicer, clocks, 0.6, 1e-9, 10e-9, UI)
    assert result["slicers"][early]["worst_s"] == pytest.approx(-20 * PS, abs=1 * PS)
    assert result["slicers"][late]["worst_s"] == pytest.approx(40 * PS, abs=1 * PS)
    assert result["worst_s"] == pytest.approx(40 * PS, abs=1 * PS)
    for values in rises.values():
        assert values.min() > 1e-9 and values.max() < 10e-9


def test_slicer_offsets_window_without_clock_fails():
    print("slicer_offsets: a window that holds no clock rise raises")
    time = np.arange(0, 6e-9, 1 * PS)
    slicer = np.sin(np.pi * (time - 100 * PS) / UI)
    clocks = {"ckrx": clock_wave(time, 350 * PS + 2 * UI * np.arange(6), UI)}
    with pytest.raises(ValueError, match="clock edges"):
        skew.slicer_offsets(time, slicer, clocks, 0.6, 5.9e-9, 6e-9, UI)


def test_margins_known_answer():
    print("margins: samples every 800 ps, changes 300 ps after each, one 250 ps after: hold 250 ps, setup 500 ps")
    samples = np.arange(10) * 800 * PS
    changes = samples[:-1] + 300 * PS
    changes[4] -= 50 * PS
    result = skew.margins(changes, samples)
    assert result["hold_s"] == pytest.approx(250 * PS, abs=0.01 * PS)
    assert result["setup_s"] == pytest.approx(500 * PS, abs=0.01 * PS)
    assert result["changes"] == 9


@pytest.mark.parametrize("shifts, setup, hold", [([-100, 40, 0, 0, 0], 160, 100),
                                                 ([0, 0, 0, 40, -100], 160, 100),
                                                 ([100, -40, 0, 0, 0], 100, 160)])
def test_margins_take_the_worst_of_each_side(shifts, setup, hold):
    print(f"margins: changes 200 ps after samples 400 ps apart, moved by {shifts} ps, give setup {setup} ps "
          f"and hold {hold} ps")
    samples = np.arange(6) * 400 * PS
    changes = samples[:5] + 200 * PS + np.array(shifts) * PS
    result = skew.margins(changes, samples)
    assert result["setup_s"] == pytest.approx(setup * PS, abs=0.01 * PS)
    assert result["hold_s"] == pytest.approx(hold * PS, abs=0.01 * PS)


def test_margins_leave_out_changes_outside_the_samples():
    print("margins: changes before the first sample and after the last are left out")
    samples = np.arange(1, 7) * 400 * PS
    changes = np.concatenate([[50 * PS], samples[:-1] + 150 * PS, [samples[-1] + 10 * PS]])
    result = skew.margins(changes, samples)
    assert result["changes"] == 5
    assert result["hold_s"] == pytest.approx(150 * PS, abs=0.01 * PS)
    assert result["setup_s"] == pytest.approx(250 * PS, abs=0.01 * PS)


def test_margins_refuse_too_few_or_garbled_instants():
    print("margins: too few changes between samples, unordered or NaN instants fail")
    samples = np.arange(6) * 400 * PS
    with pytest.raises(ValueError, match="at least"):
        skew.margins([100 * PS, 500 * PS], samples)
    with pytest.raises(ValueError, match="increasing"):
        skew.margins([900 * PS, 100 * PS, 500 * PS, 1300 * PS], samples)
    with pytest.raises(ValueError, match="NaN"):
        skew.margins([100 * PS, np.nan, 900 * PS, 1300 * PS], samples)
    with pytest.raises(ValueError, match="sampling instants"):
        skew.margins([100 * PS], [])
