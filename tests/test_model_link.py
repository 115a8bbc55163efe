"""Link model tests"""

import math

import numpy as np
import pytest

from model import channel, link

STEP = link.STEP
UI = link.UI


def lossless_admittance(frequencies, delay, impedance=50.0):
    """Port admittance of three uncoupled lossless lines, ports in the channel's order."""
    result = np.zeros((len(frequencies), 6, 6), dtype=complex)
    angle = 2 * math.pi * np.asarray(frequencies) * delay
    own = -1j / (impedance * np.tan(angle))
    across = 1j / (impedance * np.sin(angle))
    for line in range(3):
        near, far = line, line + 3
        result[:, near, near] = result[:, far, far] = own
        result[:, near, far] = result[:, far, near] = across
    return result


def matched_loads(source=50.0, load=50.0):
    return {"vin": (source, 0.0), "ain": (50.0, 0.0), "bin": (50.0, 0.0),
            "vout": (load, 0.0), "aout": (50.0, 0.0), "bout": (50.0, 0.0)}


def square_response(high, cursor_fraction, fall_scale=1.0, ramp=0.0):
    """Responses of a channel whose step reaches cursor_fraction in its first UI and 1 after it."""
    points = 4000
    time = np.arange(points) * STEP
    rise = np.where(time < UI, cursor_fraction, 1.0) * high
    if ramp > 0:
        rise = np.minimum(rise, high * cursor_fraction * time / ramp)
    rise[0] = 0.0
    fall = rise * fall_scale
    fall[time >= UI] = high
    quiet = np.zeros(points)
    return {"rise": rise, "fall": fall, "origin": 0.0, "a": quiet, "b": quiet.copy(),
            "neighbour_origin": 0.0, "high": high, "step": STEP}


def test_matched_lossless_line():
    delay = 200e-12
    grid = link.frequencies(4096, STEP)[1:1200]
    grid = grid[np.abs(np.sin(2 * math.pi * grid * delay)) > 0.05]
    transfer = link.terminated_transfers(lossless_admittance(grid, delay), grid, matched_loads())
    expected = 0.5 * np.exp(-2j * math.pi * grid * delay)
    error = np.abs(transfer["vin"] - expected).max()
    print(f"matched lossless line: largest error {error:.2e} against half the source, delayed {delay * 1e12:.0f} ps")
    assert error < 1e-9
    assert np.abs(transfer["ain"]).max() < 1e-12

    # a 100 ohm load doubles the mismatch, so the line no longer gives one half
    mismatched = link.terminated_transfers(lossless_admittance(grid, delay), grid, matched_loads(load=100.0))
    assert abs(np.abs(mismatched["vin"]).max() - 0.5) > 0.1


def test_step_through_matched_line_arrives_late_at_half():
    delay, edge = 300e-12, 100e-12
    points = 4096
    grid = link.frequencies(points, STEP)
    transfer = 0.5 * np.exp(-2j * math.pi * grid * delay)
    step = link.step_response(transfer, link.ramp_edge(edge), points)
    half = np.argmax(step >= 0.25) * STEP
    print(f"step through a matched line: settles at {step[1000]:.4f} V, 50% at {half * 1e12:.1f} ps")
    assert step[1000] == pytest.approx(0.5, abs=1e-6)
    assert half == pytest.approx(delay + edge / 2, abs=2 * STEP)


def test_single_rc_pole():
    constant = 100e-12
    points = 4096
    grid = link.frequencies(points, STEP)
    transfer = 1 / (1 + 2j * math.pi * grid * constant)
    step = link.step_response(transfer, np.array([1.0]), points)
    time = np.arange(points) * STEP
    expected = 1 - np.exp(-time / constant)
    error = np.abs(step[10:2000] - expected[10:2000]).max()
    at_constant = np.interp(constant, time, step)
    print(f"RC pole: {at_constant:.4f} at one time constant (1 - 1/e = {1 - math.exp(-1):.4f}), "
          f"largest error {error:.4f}")
    assert at_constant == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert error < 0.02


def test_channel_pulse_against_its_inverse_fft():
    grid, admittance = link.channel_admittance()
    transfer = link.terminated_transfers(admittance, grid, matched_loads())
    network = channel.network(grid).s
    vin, ain, vout = (channel.PORTS.index(name) for name in ("vin", "ain", "vout"))
    points = link.POINTS
    size = points // 2 + 1
    pad = np.zeros(size - len(grid))
    edge = link.ramp_edge(200e-12)
    model_step = link.step_response(np.concatenate([transfer["vin"], pad]), edge, points)
    expected = np.cumsum(np.fft.irfft(np.concatenate([network[:, vout, vin] / 2, pad])
                                      * np.fft.rfft(edge, points), points))
    model_pulse = model_step - np.roll(model_step, int(UI / STEP))
    expected_pulse = expected - np.roll(expected, int(UI / STEP))
    error = np.abs(model_pulse[:2000] - expected_pulse[:2000]).max() / np.abs(expected_pulse).max()
    crosstalk = np.abs(transfer["ain"] - network[:, vout, ain] / 2).max()
    print(f"channel pulse: peak {np.abs(expected_pulse).max() * 1e3:.1f} mV a volt, "
          f"largest difference {error:.1e} of the peak, far-end transfer difference {crosstalk:.1e}")
    assert error < 1e-6
    assert crosstalk < 1e-9


def test_pattern_waveform_sums_steps():
    response = square_response(0.1, 0.8)
    time = np.arange(0, 10 * UI, STEP)
    values = link.waveform(response, time, [0, 1, 1, 0, 0, 0, 0, 0, 0, 0], 0.0)
    print("one-one-zero pattern through a channel with 20% post-cursor")
    assert np.interp(1.5 * UI, time, values) == pytest.approx(0.08, abs=1e-9)
    assert np.interp(2.5 * UI, time, values) == pytest.approx(0.1, abs=1e-9)
    assert np.interp(3.5 * UI, time, values) == pytest.approx(0.02, abs=1e-9)
    assert np.interp(4.5 * UI, time, values) == pytest.approx(0.0, abs=1e-9)


def test_worst_case_eye_of_two_taps():
    high = 0.1
    worst = link.worst_case(square_response(high, 0.8))
    print(f"two-tap channel: {worst['height_mv']:.2f} mV (expected 60), width {worst['width_ui']:.2f} UI")
    assert worst["height_mv"] == pytest.approx(60.0, abs=0.5)
    assert worst["width_ui"] == pytest.approx(1.0, abs=0.02)


def test_worst_case_counts_each_neighbour_both_ways():
    response = square_response(0.1, 1.0)
    time = np.arange(len(response["a"])) * STEP
    # a far-end step that kicks +10 mV for one UI and then returns to zero
    kick = np.where((time > 0) & (time < UI), 0.01, 0.0)
    for name in ("a", "b"):
        response[name] = kick.copy()
    worst = link.worst_case(response)
    print(f"ideal victim with two 10 mV derivative-like neighbours: {worst['height_mv']:.2f} mV (expected 60)")
    assert worst["height_mv"] == pytest.approx(60.0, abs=1.0)

    only_a = square_response(0.1, 1.0)
    only_a["a"] = kick.copy()
    one = link.worst_case(only_a)
    print(f"one neighbour alone: {one['height_mv']:.2f} mV (expected 80)")
    assert one["height_mv"] == pytest.approx(80.0, abs=1.0)


def test_statistical_eye_of_a_clean_channel():
    high = 0.1
    worst = link.worst_case(square_response(high, 1.0))
    sigma_mv = high / 2 / 7.034 * 1e3
    rate = link.bit_error_rate(worst, high / 2, rj_ps=0.0, noise_mv=sigma_mv)
    centre = rate[len(rate) // 2]
    print(f"clean channel, noise {sigma_mv:.2f} mV rms: rate {centre:.2e} at the centre (expected 1e-12)")
    assert centre == pytest.approx(1e-12, rel=0.1)

    # Linear edges cross the mid threshold together, so only the noise closes the eye; an aperture
    # takes its own width off and RJ about 14 sigma.
    ramped = link.worst_case(square_response(high, 1.0, ramp=100e-12))
    quiet = link.statistical_width(ramped, link.bit_error_rate(ramped, high / 2, rj_ps=0.0, noise_mv=0.5))
    closing = link.statistical_width(ramped, link.bit_error_rate(ramped, high / 2, rj_ps=0.0, noise_mv=0.5,
                                                                 aperture_ps=100.0))
    jittered = link.statistical_width(ramped, link.bit_error_rate(ramped, high / 2, rj_ps=5.0, noise_mv=0.5))
    print(f"100 ps ramp: {quiet:.2f} UI quiet, {closing:.2f} UI with 100 ps aperture, {jittered:.2f} UI with 5 ps RJ")
    assert quiet == pytest.approx(0.98, abs=0.015)
    assert closing == pytest.approx(quiet - 0.2, abs=0.015)
    assert jittered == pytest.approx(quiet - 2 * 7.0 * 5e-12 / UI, abs=0.03)


def test_agreement_in_both_orders():
    above = link.agreement({"height_mv": 120.0, "width_ui": 0.9}, 100.0, 0.75)
    below = link.agreement({"height_mv": 80.0, "width_ui": 0.6}, 100.0, 0.75)
    print(f"agreement: {above} and {below}")
    assert above["eye_height_model_err_pct"] == pytest.approx(20.0)
    assert below["eye_height_model_err_pct"] == pytest.approx(20.0)
    assert above["eye_width_model_err_pct"] == pytest.approx(20.0)
    assert below["eye_width_model_err_pct"] == pytest.approx(20.0)


def test_agreement_refuses_a_closed_transistor_eye():
    print("a closed transistor eye can't be compared")
    with pytest.raises(ValueError):
        link.agreement({"height_mv": 80.0, "width_ui": 0.6}, 0.0, 0.7)
    with pytest.raises(ValueError):
        link.agreement({"height_mv": 80.0, "width_ui": 0.6}, 100.0, float("nan"))


def test_pattern_eye_of_the_lane_bits():
    from benches.lane_deck import Stimulus, Timing
    from measure import prbs

    victim = [1, 1, 0, 0] * 4 + prbs.prbs7(168).tolist()
    quiet = [0] * 200
    timing = Timing(reset_release=5e-9, ck250_first_rise=12e-9, tx_grid=0.1e-9, stop=100e-9)
    sent = Stimulus(victim, quiet, quiet)
    response = square_response(0.1, 0.8)
    result = link.response_eye(response, sent, timing, 8.1e-9, 0.05)
    print(f"lane bits through a two-tap channel: {result['height_mv']:.2f} mV (expected 60), "
          f"{result['width_ui']:.2f} UI")
    assert result["height_mv"] == pytest.approx(60.0, abs=1.0)
    assert result["width_ui"] > 0.95
    assert result["start_s"] == pytest.approx(8.1e-9 + 16 * UI, abs=0.1 * UI)

    # PRBS7 holds every pattern of a one-UI memory, so its eye is the worst case
    ramped = square_response(0.1, 0.8, ramp=100e-12)
    pattern = link.response_eye(ramped, sent, timing, 8.1e-9, 0.05)
    worst = link.worst_case(ramped)
    print(f"with 100 ps edges: pattern eye {pattern['height_mv']:.2f} mV, worst case {worst['height_mv']:.2f} mV")
    assert pattern["height_mv"] == pytest.approx(worst["height_mv"], abs=1.0)


def synthetic_inputs(impedance=50.0, pad=0.2e-12, vddq=0.4):
    """Inputs as inputs.measure returns them, with flat 50 ohm legs and linear 150 ps edges."""
    ramp = np.clip(np.arange(3000) * 1e-12 / 187.5e-12, 0, 1)
    flat = np.full(128, impedance)
    return {"tables": {"pullup": flat, "pulldown": flat, "termination": flat, "vref": np.linspace(0, 0.24, 128)},
            "pad_tx_high_f": pad, "pad_tx_low_f": pad, "pad_rx_f": pad,
            "edge_rise_shape": ramp, "edge_fall_shape": ramp, "edge_origin_s": 93.75e-12, "edge_step_s": 1e-12,
            "rx_sensitivity_mv": 0.5, "rx_aperture_ps": 20.0, "rx_offset_mv": 0.0, "rx_duty_error_ps": 0.0,
            "vddq": vddq, "rext_pct": 0.0}


def test_long_run_settles_at_the_dc_divider():
    inputs = synthetic_inputs()
    codes = {"pu": 64, "pd": 64, "t": 64}
    response = link.responses(inputs, codes)
    expected = 0.4 * 50 / (50 + channel.TRACE.resistance * channel.LENGTH + 50)
    print(f"received high level {response['rise'][-1] * 1e3:.2f} mV, divider gives {expected * 1e3:.2f} mV")
    assert response["rise"][-1] == pytest.approx(expected, rel=1e-6)
    assert response["fall"][-1] == pytest.approx(expected, rel=1e-6)
    assert abs(response["a"][-1]) < 1e-4


def test_report_figures():
    figures = link.report(synthetic_inputs(), {"pu": 64, "pd": 64, "t": 64})
    print(figures)
    assert set(figures) == {"model_eye_height_mv", "model_eye_width_ui", "model_eye_width_1e12_ui"}
    assert 80 < figures["model_eye_height_mv"] < 150
    assert figures["model_eye_width_1e12_ui"] < figures["model_eye_width_ui"] <= 1.0

    # four times the pad capacitance must cost eye
    heavy = link.report(synthetic_inputs(pad=0.8e-12), {"pu": 64, "pd": 64, "t": 64})
    print(f"pads of 0.8 pF: {heavy['model_eye_height_mv']:.1f} mV against {figures['model_eye_height_mv']:.1f} mV")
    assert heavy["model_eye_height_mv"] < figures["model_eye_height_mv"]
