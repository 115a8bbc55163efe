"""Rail impedance tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from design import rail_impedance

CASES = Path(__file__).resolve().parent / "cases"
L, C, R = 200e-12, 154e-12, 5.0
RESONANCE = 1 / (2 * math.pi * math.sqrt(L * C))


def tank(frequencies):
    """Parallel RLC impedance magnitude."""
    omega = 2 * math.pi * np.asarray(frequencies)
    return 1 / np.abs(1 / R + 1 / (1j * omega * L) + 1j * omega * C)


def test_peak_of_a_tank():
    print("impedance_peak: a 5 ohm, 200 pH, 154 pF tank peaks at 5 ohm near 0.907 GHz")
    frequencies = np.logspace(7, 10, 3001)
    peak, frequency = rail_impedance.impedance_peak(frequencies, tank(frequencies))
    assert peak == pytest.approx(R, rel=1e-3)
    assert frequency == pytest.approx(RESONANCE, rel=5e-3)
    assert RESONANCE == pytest.approx(0.907e9, rel=2e-3)


def test_higher_peak_wins_in_both_orders():
    print("impedance_peak: of two peaks the higher one is found, whichever comes first")
    frequencies = np.linspace(1e8, 2e9, 20)
    low_first = np.ones(20)
    low_first[4], low_first[15] = 3.0, 2.0
    high_first = low_first[::-1].copy()
    assert rail_impedance.impedance_peak(frequencies, low_first) == (3.0, pytest.approx(frequencies[4]))
    assert rail_impedance.impedance_peak(frequencies, high_first) == (3.0, pytest.approx(frequencies[15]))


@pytest.mark.parametrize("frequencies, magnitudes", [([], []), ([1e9], [1.0]), ([1e9, 2e9], [1.0]),
                                                     ([2e9, 1e9], [1.0, 2.0]), ([1e9, 2e9], [1.0, np.nan])])
def test_peak_refuses_bad_sweeps(frequencies, magnitudes):
    print(f"impedance_peak: {frequencies} against {magnitudes} raises")
    with pytest.raises(ValueError):
        rail_impedance.impedance_peak(frequencies, magnitudes)


def test_reads_a_sweep():
    print("read_impedance: the case file's two probes, the second half the first")
    frequencies, probes = rail_impedance.read_impedance(CASES / "rail_impedance.txt")
    assert sorted(probes) == ["vddq_d", "vddq_rep"]
    assert probes["vddq_rep"] == pytest.approx(tank(frequencies), rel=1e-6)
    assert probes["vddq_d"] == pytest.approx(probes["vddq_rep"] / 2, rel=1e-6)
    assert rail_impedance.impedance_at(frequencies, probes["vddq_rep"], frequencies[3]) == pytest.approx(
        probes["vddq_rep"][3], rel=1e-9)


def test_missing_or_garbled_sweep_fails(tmp_path):
    print("read_impedance: a missing file, a garbled row and a file without header all raise")
    with pytest.raises(FileNotFoundError):
        rail_impedance.read_impedance(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="other than numbers"):
        rail_impedance.read_impedance(CASES / "rail_impedance_garbled.txt")
    headless = tmp_path / "headless.txt"
    headless.write_text("1e7 0.1 0.05\n2e7 0.2 0.1\n")
    with pytest.raises(ValueError, match="header"):
        rail_impedance.read_impedance(headless)


def test_bank_and_loop_of_the_network(monkeypatch):
    print("rail figures: 16 cells for each of 17 wires, 200 pH with two bumps a group, 118.75 pH with 8 and 16")
    assert rail_impedance.bank_capacitance() == pytest.approx(17 * 16 * 0.6e-12, rel=1e-9)
    counts = dict(rail_impedance.lane_deck.BUMP_COUNTS)
    monkeypatch.setattr(rail_impedance.lane_deck, "BUMP_COUNTS", {name: 2 for name in counts})
    assert rail_impedance.loop_inductance() == pytest.approx(200e-12, rel=1e-9)
    monkeypatch.setattr(rail_impedance.lane_deck, "BUMP_COUNTS", dict(counts, vddq_tx=8, vss_tx=16))
    assert rail_impedance.loop_inductance() == pytest.approx(118.75e-12, rel=1e-9)
