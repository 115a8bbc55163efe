"""Lane comparison input tests"""

import numpy as np
import pytest

from model import compare_lane


def test_lane_timing_of_known_clocks():
    time = np.arange(0, 60e-9, 5e-12)
    ck250 = np.where(((time - 7.1e-9) % 4e-9) < 2e-9, 1.2, 0.0)
    ck250[time < 7.1e-9] = 0.0
    txpad = np.where((((time - 0.13e-9) // 0.5e-9) % 2) == 1, 0.25, 0.0)
    timing = compare_lane.lane_timing({"time": time, "v(ck250)": ck250, "v(txpad)": txpad}, 1.2, 0.4)
    print(f"ck250 first rise {timing.ck250_first_rise * 1e9:.3f} ns, transmit grid {timing.tx_grid * 1e12:.1f} ps")
    assert timing.ck250_first_rise == pytest.approx(7.1e-9, abs=10e-12)
    assert timing.tx_grid == pytest.approx(0.13e-9, abs=5e-12)


def test_lane_timing_refuses_a_dead_transmitter():
    time = np.arange(0, 60e-9, 5e-12)
    ck250 = np.where(((time - 7.1e-9) % 4e-9) < 2e-9, 1.2, 0.0)
    print("a transmit pad that never switches must be refused")
    with pytest.raises(ValueError, match="hardly switches"):
        compare_lane.lane_timing({"time": time, "v(ck250)": ck250, "v(txpad)": np.zeros_like(time)}, 1.2, 0.4)
    with pytest.raises(KeyError):
        compare_lane.lane_timing({"time": time, "v(txpad)": np.zeros_like(time)}, 1.2, 0.4)
