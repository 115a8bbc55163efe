"""Model input measurement tests"""

import numpy as np
import pytest

from model import inputs

CASES = inputs.Path(__file__).resolve().parent / "cases"


def segment_figures(base_ohm=85.0 * 40, unit_ohm=3400.0, vddq=0.4, bend=0.0):
    """Figures of the leg sweep for legs of independent segments (bend adds a shared-node error)."""
    figures = {}
    for code in inputs.BASIS_CODES + inputs.CHECK_CODES:
        units = 85 + code
        for name, level in (("pullup", vddq / 2), ("pulldown", vddq / 2), ("termination", vddq / 4)):
            current = level * units / unit_ohm
            if code in inputs.CHECK_CODES:
                current *= 1 + bend
            figures[f"{name}_current_{code}"] = current
    for code in inputs.VREF_CODES:
        figures[f"vref_{code}"] = 0.6 * vddq * code / 127
    return figures


def test_sweep_builds_every_code_from_its_segments():
    tables = inputs.sweep_tables(segment_figures(), 0.4)
    print(f"pull-up {tables['pullup'][0]:.2f} ohm at code 0 (expected {3400 / 85:.2f}), "
          f"{tables['pullup'][127]:.2f} at 127 (expected {3400 / 212:.2f})")
    assert tables["pullup"][0] == pytest.approx(3400 / 85)
    assert tables["termination"][127] == pytest.approx(3400 / 212)
    assert tables["pulldown"][43] == pytest.approx(3400 / 128)
    assert np.all(np.diff(tables["pulldown"]) < 0)
    assert tables["vref"][127] == pytest.approx(0.24)
    assert tables["vref"][64] == pytest.approx(0.24 * 64 / 127)


def test_sweep_refuses_shared_segments():
    print("check codes 1% off the segment sum must be refused")
    with pytest.raises(ValueError, match="not independent"):
        inputs.sweep_tables(segment_figures(bend=0.01), 0.4)


def test_sweep_refuses_a_missing_figure():
    figures = segment_figures()
    del figures["termination_current_16"]
    with pytest.raises(ValueError, match="termination_current_16"):
        inputs.sweep_tables(figures, 0.4)


def test_edge_shapes_of_known_ramps():
    step = 1e-12
    time = np.arange(0, 10.5e-9, step)
    pattern = [0] * 3 + [1] * 7 + [0] * 7 + [1]
    source = np.interp(time, *zip(*[(0, 0)] + [(1e-9 + k * inputs.UI + d, level * 1.2)
                                               for k in range(1, len(pattern))
                                               for d, level in ((-15e-12, pattern[k - 1]), (15e-12, pattern[k]))
                                               if pattern[k] != pattern[k - 1]]))
    # pad: 200 ps linear rise 300 ps after the input, 300 ps linear fall 350 ps after it
    pad = np.zeros_like(time)
    rise_at, fall_at, next_at = 1e-9 + 3 * inputs.UI, 1e-9 + 10 * inputs.UI, 1e-9 + 17 * inputs.UI
    pad += 0.2 * np.clip((time - rise_at - 300e-12 + 125e-12) / 250e-12, 0, 1)
    pad -= 0.2 * np.clip((time - fall_at - 350e-12 + 187.5e-12) / 375e-12, 0, 1)
    pad += 0.2 * np.clip((time - next_at - 300e-12 + 125e-12) / 250e-12, 0, 1)
    shapes = inputs.edge_shapes(time, source, pad, 1.2)
    print(f"rise {shapes['tx_edge_rise_ps']:.1f} ps (expected 200), fall {shapes['tx_edge_fall_ps']:.1f} ps "
          f"(expected 300), duty error {shapes['tx_pad_duty_error_ps']:.1f} ps (expected 50)")
    assert shapes["tx_edge_rise_ps"] == pytest.approx(200, abs=2)
    assert shapes["tx_edge_fall_ps"] == pytest.approx(300, abs=2)
    assert shapes["tx_pad_duty_error_ps"] == pytest.approx(50, abs=2)
    assert shapes["edge_rise_shape"][0] == pytest.approx(0, abs=1e-6)
    assert shapes["edge_fall_shape"][-1] == 1.0


def test_edge_shapes_refuse_a_dead_driver():
    time = np.arange(0, 9e-9, 1e-12)
    source = np.where((time > 2.5e-9) & (time < 6e-9), 1.2, 0.0)
    source[(time > 8e-9)] = 1.2
    with pytest.raises(ValueError, match="does not switch"):
        inputs.edge_shapes(time, source, np.full_like(time, 0.01), 1.2)


def front_end_waveforms(reference, vdd, delays):
    """A square wave, then a pattern whose output follows each pad edge after its own delay."""
    step = 1e-12
    time = np.arange(0, inputs.FRONT_END_SECTION + inputs.FRONT_END_PERIOD / 2
                     + (len(inputs.FRONT_END_PATTERN) + 1) * inputs.UI, step)
    pad = np.zeros_like(time)
    out = np.zeros_like(time)
    for cycle in range(3):
        begin = cycle * inputs.FRONT_END_PERIOD + 0.2e-9
        pad[(time >= begin) & (time < begin + inputs.FRONT_END_PERIOD / 2)] = 1.0
        out[(time >= begin + 300e-12) & (time < begin + inputs.FRONT_END_PERIOD / 2 + 300e-12)] = 1.0
    start = inputs.FRONT_END_SECTION + inputs.FRONT_END_PERIOD / 2
    level = 0
    for index, bit in enumerate(inputs.FRONT_END_PATTERN):
        if bit != level:
            instant = start + index * inputs.UI
            delay = delays[len([1 for value in np.diff(inputs.FRONT_END_PATTERN[:index + 1]) if value])
                           % len(delays)]
            pad[time >= instant] = bit
            out[time >= instant + delay] = bit
            level = bit
    return [time, reference + 0.05 * (pad - 0.5), np.full_like(time, reference), vdd * out, None]


def test_front_end_offset_sign_and_delay_spread():
    vdd, reference = 1.2, 0.075
    pad = np.linspace(reference - 0.02, reference + 0.02, 81)
    for offset in (-3e-3, 3e-3):
        out = vdd / (1 + np.exp(-(pad - reference - offset) / 0.5e-3))
        sweep = [None, pad, out, vdd - out, np.full_like(pad, reference)]
        front = front_end_waveforms(reference, vdd, (300e-12, 400e-12, 350e-12))
        figures = inputs.front_end_figures(sweep, front, vdd)
        print(f"offset {offset * 1e3:+.0f} mV: measured {figures['rx_offset_mv']:+.2f} mV, "
              f"spread {figures['rx_aperture_ps']:.1f} ps (expected 100), duty error {figures['rx_duty_error_ps']:.1f} ps")
        assert figures["rx_offset_mv"] == pytest.approx(offset * 1e3, abs=0.3)
        assert figures["rx_aperture_ps"] == pytest.approx(100, abs=3)
        assert figures["rx_sensitivity_mv"] == pytest.approx(2 * np.log(9) * 0.5, abs=0.3)
        assert figures["rx_duty_error_ps"] == pytest.approx(0, abs=3)


def test_front_end_refuses_a_missed_edge():
    front = front_end_waveforms(0.075, 1.2, (300e-12, 1.5e-9))
    pad = np.linspace(0.055, 0.095, 81)
    out = 1.2 / (1 + np.exp(-(pad - 0.075) / 0.5e-3))
    with pytest.raises(ValueError, match="misses"):
        inputs.front_end_figures([None, pad, out, 1.2 - out, np.full_like(pad, 0.075)], front, 1.2)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_short_row.txt"])
def test_bad_sweep_files_fail(name):
    print(f"{name} must be refused")
    with pytest.raises(ValueError):
        inputs.sweep_columns(CASES / name)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.sweep_columns(tmp_path / "threshold.txt")


def test_full_sweep_needs_no_superposition():
    figures = segment_figures(bend=0.01)
    for code in range(inputs.CODES):
        for name, level in (("pullup", 0.2), ("pulldown", 0.2), ("termination", 0.1)):
            figures[f"{name}_current_{code}"] = level * (85 + code) / 3400 * (1.01 if code % 3 else 1.0)
    tables = inputs.sweep_tables(figures, 0.4)
    print(f"full sweep: pull-down {tables['pulldown'][4]:.3f} ohm at code 4")
    assert tables["pulldown"][4] == pytest.approx(3400 / 89 / 1.01)
    assert tables["pulldown"][3] == pytest.approx(3400 / 88)


def test_full_sweep_deck_prints_every_code():
    deck = inputs.legs_deck(1.2, tuple(range(inputs.CODES)))
    assert deck.count("\nop\n") == inputs.CODES
    assert deck.count('echo "vref_') == len(inputs.VREF_CODES)
    assert 'echo "termination_current_127 = ' in deck
