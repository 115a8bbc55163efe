"""Channel model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
import skrf

from model import channel

ROOT = Path(__file__).resolve().parents[1]

PULSE_DECK = ROOT / "tests" / "cases" / "channel_pulse.sp"
VIN, AIN, VOUT, AOUT = (channel.PORTS.index(name) for name in ("vin", "ain", "vout", "aout"))

decibels = channel.decibels


def distributed_line(frequencies, trace=channel.TRACE, length=channel.LENGTH):
    """S-parameters of the same per-metre values as a continuous line."""
    result = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        debye = 1 + trace.dielectric_fraction / (1 + 1j * frequency / trace.dielectric_pole)
        series = np.eye(3) * trace.series_impedance(frequency)
        shunt = np.zeros((3, 3), dtype=complex)
        for i, line in enumerate(channel.LINES):
            shunt[i, i] += 1j * omega * trace.ground_capacitance(line) * debye
        for pair in channel.PAIRS:
            i, j = (channel.LINES.index(line) for line in pair)
            series[i, j] = series[j, i] = 1j * omega * trace.mutual_coupling(pair) * trace.inductance
            coupling = 1j * omega * trace.coupling_capacitance(pair) * debye
            shunt[[i, j], [i, j]] += coupling
            shunt[[i, j], [j, i]] -= coupling
        zero = np.zeros((3, 3))
        transfer = scipy.linalg.expm(np.block([[zero, -series], [-shunt, zero]]) * length)
        a, b, c, d = transfer[:3, :3], transfer[:3, 3:], transfer[3:, :3], transfer[3:, 3:]
        inverse = np.linalg.inv(b)
        near = np.hstack([-inverse @ a, inverse])
        far = -np.hstack([c - d @ inverse @ a, d @ inverse])
        result.append(np.vstack([near, far]))
    return skrf.network.y2s(np.array(result), z0=channel.IMPEDANCE)


def pulse_source(deck):
    """Delay, edge and flat top of the victim's trapezoid, read from the deck."""
    match = re.search(r"^vvictim victim 0 pulse\(0 1 (\S+)p (\S+)p (\S+)p (\S+)p", deck.read_text(), re.M)
    assert match, f"no victim pulse in {deck}"
    delay, rise, fall, top = (float(value) * 1e-12 for value in match.groups())
    assert rise == fall
    return delay, rise, top


def pulse_spectrum(frequencies, delay, rise, top):
    """Fourier transform of a 1 V trapezoid, in V/Hz."""
    width = top + rise
    centre = delay + rise + top / 2
    return (width * np.sinc(frequencies * width) * np.sinc(frequencies * rise)
            * np.exp(-2j * math.pi * frequencies * centre))


def test_figures_at_one_gigahertz():
    figures = channel.figures()
    print(f"insertion loss {figures['insertion_db']:.3f} dB against -3.0 +/- 0.2")
    print(f"far-end coupling {figures['far_end_a_db']:.3f} dB (a) and "
          f"{figures['far_end_b_db']:.3f} dB (b) against -26.0 +/- 0.2")
    assert abs(figures["insertion_db"] + 3.0) <= 0.2
    assert abs(figures["far_end_a_db"] + 26.0) <= 0.2
    assert abs(figures["far_end_b_db"] + 26.0) <= 0.2


def test_ladder_matches_distributed_line():
    cutoff = channel.cutoff_frequency()
    print(f"ladder cutoff {cutoff / 1e9:.1f} GHz, must be above 20 GHz")
    assert cutoff > 20e9

    frequencies = np.linspace(0.1e9, 5e9, 25)
    ladder = channel.network(frequencies).s
    line = distributed_line(frequencies)
    loss_error = np.abs(decibels(ladder[:, VOUT, VIN]) - decibels(line[:, VOUT, VIN])).max()
    phase_error = np.degrees(np.abs(np.angle(ladder[:, VOUT, VIN] / line[:, VOUT, VIN]))).max()
    far_end_error = np.abs(decibels(ladder[:, VOUT, AIN]) - decibels(line[:, VOUT, AIN])).max()
    print(f"ladder against continuous line to 5 GHz: insertion loss {loss_error:.3f} dB, "
          f"phase {phase_error:.2f} degrees, far-end coupling {far_end_error:.3f} dB")
    assert loss_error < 0.1
    assert phase_error < 1.0
    assert far_end_error < 0.2


def test_pulse_against_inverse_fft(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    channel3 = channel.write_spice(tmp_path / "channel3.spice").read_text()
    channel1 = channel.write_spice(tmp_path / "channel1.spice", name="channel1", neighbours="ground")
    (tmp_path / "channel.spice").write_text(channel3 + channel1.read_text())
    shutil.copy(PULSE_DECK, tmp_path / "pulse.sp")

    # Run the ngspice ladder
    print("running ngspice on the pulse deck")
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "pulse.txt")
    assert data.shape[1] == 4 and data[-1, 0] >= 3.99e-9, "garbled ngspice output"

    # Build the same waveforms from the networks
    step, points = 5e-12, 2048
    frequencies = np.arange(points // 2 + 1) / (points * step)
    source = pulse_spectrum(frequencies, *pulse_source(PULSE_DECK))
    data_wire = channel.network(frequencies).s
    clock_wire = channel.network(frequencies, neighbours="ground").s
    times = np.arange(points) * step
    window = times <= data[-1, 0]
    cases = [("victim far end", 1, data_wire[:, VOUT, VIN], 0.02),
             ("neighbour a far end", 2, data_wire[:, AOUT, VIN], 0.03),
             ("clock wire far end", 3, clock_wire[:, 1, 0], 0.02)]

    # Compare peaks and shapes
    for name, column, transfer, bound in cases:
        expected = np.fft.irfft(transfer * source / 2, points)[window] / step
        simulated = np.interp(times[window], data[:, 0], data[:, column])
        peak = np.abs(expected).max()
        peak_error = abs(np.abs(simulated).max() / peak - 1)
        shape_error = np.abs(simulated - expected).max() / peak
        print(f"{name}: peak {np.abs(simulated).max() * 1e3:.1f} mV from ngspice, "
              f"{peak * 1e3:.1f} mV from the inverse FFT, peak error {peak_error:.2%}, "
              f"largest difference {shape_error:.2%} of the peak (bound {bound:.0%})")
        assert peak_error < bound
        assert shape_error < bound


def test_touchstone_round_trip(tmp_path):
    frequencies = np.linspace(0, 5e9, 51)
    path = channel.write_touchstone(tmp_path / "channel3", frequencies)
    print(f"reading back {path.name}")
    assert path.suffix == ".s6p"
    read = skrf.Network(str(path))
    original = channel.network(frequencies)
    difference = np.abs(read.s - original.s).max()
    print(f"largest S-parameter difference {difference:.1e} over {len(frequencies)} frequencies")
    assert read.nports == 6
    assert np.allclose(read.f, frequencies)
    assert np.allclose(read.z0, channel.IMPEDANCE)
    assert difference < 1e-9


def test_rejects_unknown_neighbours():
    print("an unknown neighbour option must raise")
    with pytest.raises(ValueError):
        channel.elements(neighbours="floating")
