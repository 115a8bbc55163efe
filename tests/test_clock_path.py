"""Clock receive path deck and pad clock tests"""

import re

import numpy as np
import pytest

from measure import cktrim
from model import clock_path, link

PS = 1e-12


def ramp_response(rise_delay=0.0, fall_delay=0.0, edge=200 * PS, high=0.15):
    """Step responses of a lossless wire: raised-cosine edges of the given length, each delayed on its own."""
    grid = np.arange(4096) * link.STEP

    def step(delay):
        return high * (1 - np.cos(np.pi * np.clip((grid - delay) / edge, 0.0, 1.0))) / 2

    return {"rise": step(rise_delay), "fall": step(fall_delay), "origin": 0.0, "high": high, "step": link.STEP}


def pad_points(response, periods=4):
    mean, harmonics = clock_path.pad_clock(response)
    time = np.arange(0, periods * clock_path.PERIOD, 1 * PS)
    return mean, time, clock_path.harmonic_waveform(mean, harmonics, time)


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.0, 10 * PS), (10 * PS, 0.0)])
def test_pad_clock_keeps_the_edge_delays(rise_delay, fall_delay):
    print(f"pad clock: rise {rise_delay / PS:.0f} ps and fall {fall_delay / PS:.0f} ps late give "
          f"{(fall_delay - rise_delay) / PS:+.0f} ps of duty at half the swing")
    mean, time, values = pad_points(ramp_response(rise_delay, fall_delay))
    assert mean == pytest.approx(0.075 + 0.15 * (fall_delay - rise_delay) / clock_path.PERIOD, abs=0.1e-3)
    duty = cktrim.duty_error(time, values, 0.075, 0.5 * clock_path.PERIOD)
    assert duty == pytest.approx(fall_delay - rise_delay, abs=1 * PS)


def test_pad_clock_starts_rising_through_its_mean():
    print("pad clock: the source starts at the mean on its way up, and repeats every nanosecond")
    mean, time, values = pad_points(ramp_response())
    assert values[0] == pytest.approx(mean, abs=2e-3)
    assert values[20] > values[0]
    assert values[1000:2000] == pytest.approx(values[0:1000], abs=1e-9)


def test_pad_source_is_the_same_sum():
    print("pad source: the B-source text evaluates to the harmonic sum")
    mean, harmonics = clock_path.pad_clock(ramp_response())
    text = clock_path.pad_source(mean, harmonics)
    assert text.startswith("bpad pad 0 v = ")
    expression = text.split("=", 1)[1]
    for instant in (0.0, 137 * PS, 612 * PS):
        value = eval(expression.replace("time", repr(instant)), {"cos": np.cos})
        assert value == pytest.approx(clock_path.harmonic_waveform(mean, harmonics, instant), abs=1e-5)


def test_pad_clock_refuses_a_quiet_wire_or_too_few_harmonics(monkeypatch):
    print("pad clock: a response that does not swing, or a sum that misses the samples, fails")
    with pytest.raises(ValueError):
        clock_path.pad_clock(ramp_response(high=0.01))
    monkeypatch.setattr(clock_path, "HARMONICS", 2)
    with pytest.raises(ValueError, match="harmonics"):
        clock_path.pad_clock(ramp_response())


def test_decks_drive_the_pad_and_tie_the_code():
    print("decks: the drive lines set the pad, and the transient ties code 21")
    drive = ["vpad pad 0 0.075"]
    sweep = clock_path.sweep_deck(drive)
    transient = clock_path.transient_deck(21, drive)
    for deck in (sweep, transient):
        assert "vpad pad 0 0.075" in deck
        assert "xtree lc lcb ckrx ckrxb vdd 0 rx_clkbuf" in deck
    assert f"dc vindex 0 {cktrim.CODES - 1} 1" in sweep
    assert re.search(r"^\.param trim_code=21$", transient, re.MULTILINE)
