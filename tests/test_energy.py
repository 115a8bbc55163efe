"""Energy per bit tests"""

import numpy as np
import pytest

from measure import energy

NS = 1e-9
TIME = np.linspace(0, 10 * NS, 1001)


def test_constant_draw():
    print("per_bit: 1 mA from 1.2 V for 6 ns over 12 bits is 0.6 pJ a bit")
    supplies = {"vdd": (1.2, np.full(TIME.size, -1e-3), 1.0)}
    assert energy.per_bit(TIME, supplies, 2 * NS, 8 * NS, 12) == pytest.approx(0.6e-12, rel=1e-9)


def test_sign_convention_both_ways():
    print("per_bit: a delivering source (negative i) counts, an absorbing one raises")
    delivering = {"vdd": (1.2, np.full(TIME.size, -2e-3), 1.0)}
    absorbing = {"vdd": (1.2, np.full(TIME.size, 2e-3), 1.0)}
    assert energy.per_bit(TIME, delivering, 0.0, 10 * NS, 20) == pytest.approx(1.2e-12, rel=1e-9)
    with pytest.raises(ValueError, match="vdd absorbs"):
        energy.per_bit(TIME, absorbing, 0.0, 10 * NS, 20)


def test_data_and_clock_shares():
    print("per_bit: 0.4 V at 3 mA plus 1/16 of 1.2 V at 20 mA, each supply counted once")
    supplies = {"vddq": (0.4, np.full(TIME.size, -3e-3), 1.0),
                "vdd_clock": (1.2, np.full(TIME.size, -20e-3), 1 / 16)}
    expected = (0.4 * 3e-3 + 1.2 * 20e-3 / 16) * 4 * NS / 8
    assert energy.per_bit(TIME, supplies, 1 * NS, 5 * NS, 8) == pytest.approx(expected, rel=1e-9)
    parts = energy.per_supply(TIME, supplies, 1 * NS, 5 * NS)
    assert parts["vddq"] == pytest.approx(0.4 * 3e-3 * 4 * NS, rel=1e-9)
    assert parts["vdd_clock"] == pytest.approx(1.2 * 20e-3 / 16 * 4 * NS, rel=1e-9)


def test_window_ends_between_samples():
    print("per_bit: a current ramp integrated over a window that ends between samples")
    time = np.array([0.0, 4 * NS, 10 * NS])
    current = -1e-3 * time / (10 * NS)
    supplies = {"vdd": (1.0, current, 1.0)}
    start, stop = 1.5 * NS, 7.25 * NS
    expected = 1e-3 / (10 * NS) * (stop ** 2 - start ** 2) / 2
    assert energy.per_bit(time, supplies, start, stop, 1) == pytest.approx(expected, rel=1e-9)


def test_default_share():
    print("per_bit: a supply without its own share takes the share argument")
    supplies = {"vdd": (1.2, np.full(TIME.size, -16e-3))}
    full = energy.per_bit(TIME, supplies, 0.0, 10 * NS, 10, share=1.0)
    sixteenth = energy.per_bit(TIME, supplies, 0.0, 10 * NS, 10, share=1 / 16)
    assert full == pytest.approx(1.2 * 16e-3 * 1 * NS, rel=1e-9)
    assert sixteenth == pytest.approx(full / 16, rel=1e-9)
    with pytest.raises(ValueError, match="no share"):
        energy.per_bit(TIME, supplies, 0.0, 10 * NS, 10)


def test_bad_input():
    print("per_bit: bad window, bits, NaN, share and shapes raise")
    good = {"vdd": (1.2, np.full(TIME.size, -1e-3), 1.0)}
    with pytest.raises(ValueError, match="outside the waveform"):
        energy.per_bit(TIME, good, -1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="outside the waveform"):
        energy.per_bit(TIME, good, 1 * NS, 11 * NS, 4)
    with pytest.raises(ValueError, match="not after its start"):
        energy.per_bit(TIME, good, 5 * NS, 5 * NS, 4)
    for bits in (0, -3, 2.5, True):
        with pytest.raises(ValueError, match="whole number of bits"):
            energy.per_bit(TIME, good, 1 * NS, 5 * NS, bits)
    broken = np.full(TIME.size, -1e-3)
    broken[500] = np.nan
    with pytest.raises(ValueError, match="supply vdd: value nan"):
        energy.per_bit(TIME, {"vdd": (1.2, broken, 1.0)}, 1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="voltage"):
        energy.per_bit(TIME, {"vdd": (float("nan"), broken, 1.0)}, 1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="t_start"):
        energy.per_bit(TIME, good, float("nan"), 5 * NS, 4)
    for share in (0.0, 1.5):
        with pytest.raises(ValueError, match="share"):
            energy.per_bit(TIME, {"vdd": (1.2, np.full(TIME.size, -1e-3), share)},
                           1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="time points"):
        energy.per_bit(TIME, {"vdd": (1.2, np.full(10, -1e-3), 1.0)}, 1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="no supplies"):
        energy.per_bit(TIME, {}, 1 * NS, 5 * NS, 4)
    with pytest.raises(ValueError, match="4 items"):
        energy.per_bit(TIME, {"vdd": (1.2, TIME, 1.0, 2)}, 1 * NS, 5 * NS, 4)
