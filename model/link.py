"""Link model: pulse responses and eyes"""

import math
from functools import lru_cache

import numpy as np
from scipy.special import erfc

from measure import bits as bit_tools
from measure import edges, eye, prbs
from model import channel, rates

UI = rates.DEFAULT.ui
STEP = 2.5e-12
POINTS = 8192
NETWORK_LIMIT = 40e9
NEIGHBOUR_OHM = 50.0
NEIGHBOUR_EDGE = 175e-12
PHASES = 100

# peak-distortion span and neighbour skews
PRECURSORS = 2
POSTCURSORS = 12
NEIGHBOUR_SKEWS = (-50e-12, -25e-12, 0.0, 25e-12, 50e-12)
NEIGHBOUR_SPAN = (-4, 14)

# statistical eye assumptions
# RJ and noise are stated, not measured, because ngspice's devices are silent in transient.
TARGET_BER = 1e-12
RJ_PS = 2.0
NOISE_MV = 2.0


def frequencies(points=POINTS, step=STEP):
    return np.arange(points // 2 + 1) / (points * step)


@lru_cache(maxsize=4)
def channel_admittance(points=POINTS, step=STEP, limit=NETWORK_LIMIT):
    """Port admittance of the coupled channel on the FFT grid up to limit, from its scikit-rf network."""
    grid = frequencies(points, step)
    used = grid[grid <= limit]
    network = channel.network(used)
    return used, network.y


def port_loads(inputs, codes):
    """Resistance and capacitance at each channel port: driver, bench neighbours, termination."""
    tables = inputs["tables"]
    source = (tables["pullup"][codes["pu"]] + tables["pulldown"][codes["pd"]]) / 2
    tx_pad = (inputs["pad_tx_high_f"] + inputs["pad_tx_low_f"]) / 2
    termination = tables["termination"][codes["t"]]
    return {"vin": (source, tx_pad), "ain": (NEIGHBOUR_OHM, 0.0), "bin": (NEIGHBOUR_OHM, 0.0),
            "vout": (termination, inputs["pad_rx_f"]), "aout": (NEIGHBOUR_OHM, 0.0),
            "bout": (NEIGHBOUR_OHM, 0.0)}


def terminated_transfers(admittance, frequency, loads):
    """Receive-pad voltage per volt of each near-end Thevenin source, with every port loaded.

    Solves (Y_channel + Y_loads) V = I, where each source drives its port through its own resistance.
    """
    names = channel.PORTS
    omega = 2 * math.pi * np.asarray(frequency)
    load = np.array([[1 / loads[name][0] + 1j * w * loads[name][1] for name in names] for w in omega])
    total = admittance + load[:, :, None] * np.eye(len(names))[None, :, :]
    receive = names.index("vout")
    result = {}
    for name in ("vin", "ain", "bin"):
        current = np.zeros((len(omega), len(names)), dtype=complex)
        current[:, names.index(name)] = 1 / loads[name][0]
        result[name] = np.linalg.solve(total, current[:, :, None])[:, receive, 0]
    return result


def transfers(inputs, codes, points=POINTS, step=STEP):
    """Victim and neighbour transfers to the receive pad on the full FFT grid (zero above the network)."""
    used, admittance = channel_admittance(points, step)
    partial = terminated_transfers(admittance, used, port_loads(inputs, codes))
    size = points // 2 + 1
    return {name: np.concatenate([values, np.zeros(size - len(values), dtype=complex)])
            for name, values in partial.items()}


def step_response(transfer, edge_derivative, points=POINTS):
    """Response to a unit step whose edge has the given derivative samples (summing to 1)."""
    spectrum = np.fft.rfft(edge_derivative, points)
    return np.cumsum(np.fft.irfft(transfer * spectrum, points))


def resample_edge(shape, shape_step, step=STEP):
    """An edge shape (0 to 1) on the model's grid, as derivative samples that sum to 1."""
    shape = np.asarray(shape, dtype=float)
    grid = np.arange(0, (len(shape) - 1) * shape_step, step)
    values = np.interp(grid, np.arange(len(shape)) * shape_step, shape)
    values = np.append(values, 1.0)
    derivative = np.diff(np.concatenate([[0.0], values]))
    return derivative / derivative.sum()


def ramp_edge(duration, step=STEP):
    """Derivative samples of a linear ramp of the given duration."""
    count = max(1, int(round(duration / step)))
    return np.full(count, 1.0 / count)


def levels(inputs, codes):
    """Received high level of the victim at DC from the leg impedances and the trace's DC resistance."""
    tables = inputs["tables"]
    series = channel.TRACE.resistance * channel.LENGTH
    pullup = tables["pullup"][codes["pu"]]
    termination = tables["termination"][codes["t"]]
    return inputs["vddq"] * termination / (pullup + series + termination)


def responses(inputs, codes, neighbour_edge=NEIGHBOUR_EDGE):
    """Step responses at the receive pad: victim rising and falling, each neighbour rising.

    Victim steps are scaled to the received swing and start at their transmit boundary minus the
    edge origin; neighbour steps are for a 0 to vddq step whose ramp is centred on its boundary.
    """
    transfer = transfers(inputs, codes)
    swing = levels(inputs, codes) / transfer["vin"][0].real
    rise = resample_edge(inputs["edge_rise_shape"], inputs["edge_step_s"])
    fall = resample_edge(inputs["edge_fall_shape"], inputs["edge_step_s"])
    ramp = ramp_edge(neighbour_edge / 0.8)
    return {"rise": swing * step_response(transfer["vin"], rise),
            "fall": swing * step_response(transfer["vin"], fall),
            "origin": inputs["edge_origin_s"],
            "a": inputs["vddq"] * step_response(transfer["ain"], ramp),
            "b": inputs["vddq"] * step_response(transfer["bin"], ramp),
            "neighbour_origin": len(ramp) * STEP / 2,
            "high": levels(inputs, codes), "step": STEP, "ui": inputs.get("ui_s", UI)}


def unit_interval(response):
    """UI of the rate that a response's inputs were measured at; 2 Gb/s for a response made by hand."""
    return response.get("ui", UI)


def _shifted(step_values, origin, instants):
    """A step response read at instants after its boundary."""
    grid = np.arange(len(step_values)) * STEP - origin
    return np.interp(instants, grid, step_values, left=0.0, right=step_values[-1])


def waveform(response, time, victim, victim_start, neighbours=(), neighbour_start=0.0):
    """Receive-pad voltage for bit lists sent from the given first boundaries, one UI a bit.

    Bit k of a list occupies [start + k*UI, start + (k+1)*UI); each list holds its first bit before
    its start. neighbours is (bits_a, bits_b).
    """
    ui = unit_interval(response)
    time = np.asarray(time, dtype=float)
    victim = np.asarray(victim, dtype=int)
    result = np.full(time.shape, float(victim[0]) * response["high"])
    for index in np.flatnonzero(np.diff(victim)) + 1:
        kind = "rise" if victim[index] > victim[index - 1] else "fall"
        sign = 1.0 if kind == "rise" else -1.0
        result += sign * _shifted(response[kind], response["origin"], time - victim_start - index * ui)
    for name, pattern in zip(("a", "b"), neighbours):
        pattern = np.asarray(pattern, dtype=int)
        for index in np.flatnonzero(np.diff(pattern)) + 1:
            sign = float(pattern[index] - pattern[index - 1])
            result += sign * _shifted(response[name], response["neighbour_origin"],
                                      time - neighbour_start - index * ui)
    return result


def pad_window(time, values, threshold, sent, first, reset_release, ui=UI):
    """Start of the compared bits at a pad and those bits, found as the transistor lane finds them."""
    crossings = edges.crossings(time, values, threshold, "both")
    crossings = crossings[crossings > reset_release]
    phase = edges.phase(crossings, ui)
    boundaries = phase + ui * np.arange(np.ceil((reset_release - phase) / ui), (time[-1] - phase) // ui - 1)
    decisions = bit_tools.sample(time, values, boundaries + ui / 2, threshold)
    located = bit_tools.locate(decisions, sent, first, 127)
    return float(boundaries[located["start"]]), np.asarray(sent[first:first + 127])


def pattern_eye(inputs, codes, sent, timing, victim_start, threshold, first=16):
    """Model waveform of the lane's own pattern at the receive pad, and its eye as the lane measures it.

    sent is the lane's Stimulus (victim, neighbour_a, neighbour_b), timing its Timing (tx_grid,
    reset_release, stop, edge), victim_start the transmit-pad boundary of victim bit 0 and threshold
    the reference voltage that the lane used.
    """
    return response_eye(responses(inputs, codes, timing.edge), sent, timing, victim_start, threshold, first)


def response_eye(response, sent, timing, victim_start, threshold, first=16):
    """Pattern waveform and eye of the lane's bits through given step responses."""
    ui = unit_interval(response)
    if not math.isclose(getattr(timing, "ui", ui), ui):
        raise ValueError(f"the lane ran at a UI of {timing.ui * 1e12:g} ps and the model's inputs at {ui * 1e12:g} ps")
    time = np.arange(0.0, timing.stop, STEP)
    values = waveform(response, time, sent.victim, victim_start,
                      (sent.neighbour_a, sent.neighbour_b), timing.tx_grid)
    start, pad_bits = pad_window(time, values, threshold, sent.victim, first, timing.reset_release, ui)
    # strictly below 128 UIs, so a grid point on the last boundary adds no 128th UI
    mask = (time >= start - ui) & (time < start + 128 * ui)
    opening = eye.measure(time[mask], values[mask], ui, start, pad_bits, threshold)
    return {"time": time, "values": values, "height_mv": opening["height_v"] * 1e3,
            "width_ui": opening["width_ui"], "centre_s": opening["centre_s"], "start_s": start}


def agreement(model_eye, transistor_height_mv, transistor_width_ui):
    """Absolute difference of the model's pattern eye from the transistors', in percent of the latter."""
    if not transistor_height_mv > 0 or not transistor_width_ui > 0:
        raise ValueError(f"the transistor eye is closed ({transistor_height_mv} mV, {transistor_width_ui} UI), "
                         "so there is nothing to compare with")
    return {"eye_height_model_err_pct": abs(model_eye["height_mv"] / transistor_height_mv - 1) * 100,
            "eye_width_model_err_pct": abs(model_eye["width_ui"] / transistor_width_ui - 1) * 100}


def cursor_window(response):
    """Start of the cursor UI at the receive pad: the 50% time of the rising step, less half a UI."""
    rise = response["rise"]
    half = np.argmax(rise >= rise[-1] / 2) * STEP - response["origin"]
    return half


def pattern_matrix(before=POSTCURSORS, after=PRECURSORS):
    """Every pattern of the bits around the cursor, oldest first, with the cursor at column before."""
    count = before + after + 1
    patterns = ((np.arange(2 ** count)[:, None] >> np.arange(count)[None, :]) & 1).astype(np.int8)
    return patterns


def victim_levels(response, phases, before=POSTCURSORS, after=PRECURSORS):
    """Receive-pad voltage at each phase of the cursor UI for every victim pattern.

    Returns (patterns, values) with values shaped (patterns, phases). The bit before the oldest is
    taken equal to it, so the oldest bit carries no transition.
    """
    ui = unit_interval(response)
    patterns = pattern_matrix(before, after)
    offsets = np.arange(-before, after + 1)
    rise = np.array([_shifted(response["rise"], response["origin"], phases - k * ui) for k in offsets])
    fall = np.array([_shifted(response["fall"], response["origin"], phases - k * ui) for k in offsets])
    change = np.diff(patterns, axis=1, prepend=patterns[:, :1]).astype(float)
    values = patterns[:, :1] * response["high"] + np.clip(change, 0, None) @ rise + np.clip(change, None, 0) @ fall
    return patterns, values


def crosstalk_bounds(response, phases, name, skews=NEIGHBOUR_SKEWS, span=NEIGHBOUR_SPAN):
    """Most negative and most positive crosstalk of one neighbour at each phase, over its patterns and skews."""
    ui = unit_interval(response)
    low = np.zeros(len(phases))
    high = np.zeros(len(phases))
    for index, skew in enumerate(skews):
        pulses = []
        for k in range(span[0], span[1] + 1):
            instants = phases - k * ui - skew
            pulses.append(_shifted(response[name], response["neighbour_origin"], instants)
                          - _shifted(response[name], response["neighbour_origin"], instants - ui))
        pulses = np.array(pulses)
        down = np.clip(pulses, None, 0).sum(axis=0)
        up = np.clip(pulses, 0, None).sum(axis=0)
        low = down if index == 0 else np.minimum(low, down)
        high = up if index == 0 else np.maximum(high, up)
    return low, high


def worst_case(response, points=PHASES):
    """Peak-distortion eye at the receive pad: worst victim patterns, both neighbours at their worst."""
    start = cursor_window(response)
    phases = start + np.arange(points) / points * unit_interval(response)
    patterns, values = victim_levels(response, phases)
    cursor = patterns[:, POSTCURSORS] == 1
    down_a, up_a = crosstalk_bounds(response, phases, "a")
    down_b, up_b = crosstalk_bounds(response, phases, "b")
    lowest_one = values[cursor].min(axis=0) + down_a + down_b
    highest_zero = values[~cursor].max(axis=0) + up_a + up_b
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    threshold = (lowest_one[best] + highest_zero[best]) / 2
    is_open = (lowest_one > threshold) & (highest_zero < threshold)
    _, length = eye.longest_circular_run(is_open)
    return {"height_mv": float(opening[best]) * 1e3, "width_ui": length / points,
            "threshold_v": float(threshold), "phases": phases, "lowest_one": lowest_one,
            "highest_zero": highest_zero, "patterns": patterns, "values": values,
            "crosstalk": (down_a + down_b, up_a + up_b)}


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def bit_error_rate(worst, threshold, rj_ps=RJ_PS, noise_mv=NOISE_MV, sensitivity_mv=0.0, aperture_ps=0.0):
    """Error rate against phase at one threshold, every victim pattern equally likely.

    Neighbours take their worst crosstalk, since each of their patterns is far more likely than the
    target rate. Jitter becomes voltage noise through each pattern's own slope. The receiver's
    delay spread widens every closed phase by half of it on each side.
    """
    values = worst["values"]
    phases = worst["phases"]
    slope = np.gradient(values, phases, axis=1)
    sigma = np.sqrt((noise_mv * 1e-3) ** 2 + (slope * rj_ps * 1e-12) ** 2)
    down, up = worst["crosstalk"]
    cursor = worst["patterns"][:, POSTCURSORS] == 1
    margin_one = values[cursor] + down - threshold - sensitivity_mv * 1e-3 / 2
    margin_zero = threshold - values[~cursor] - up - sensitivity_mv * 1e-3 / 2
    rate = (q_function(margin_one / sigma[cursor]).sum(axis=0)
            + q_function(margin_zero / sigma[~cursor]).sum(axis=0)) / len(values)
    if aperture_ps > 0:
        reach = int(math.ceil(aperture_ps * 1e-12 / 2 / (phases[1] - phases[0])))
        rate = np.max([np.roll(rate, shift) for shift in range(-reach, reach + 1)], axis=0)
    return rate


def statistical_width(worst, rate, target=TARGET_BER):
    _, length = eye.longest_circular_run(rate < target)
    return length / len(worst["phases"])


def periodic_waveform(response, victim_period, neighbour_phases=(42, 85), periods=4):
    """Receive-pad voltage of a repeating pattern, its neighbours the same pattern shifted, on the last period."""
    count = len(victim_period) * periods
    victim = [victim_period[k % len(victim_period)] for k in range(count)]
    neighbours = [[victim_period[(k + phase) % len(victim_period)] for k in range(count)]
                  for phase in neighbour_phases]
    time = np.arange(0.0, count * unit_interval(response), STEP)
    values = waveform(response, time, victim, 0.0, neighbours, 0.0)
    return time, values, victim


def decision_samples(inputs, codes, neighbour_phases=(42, 85)):
    """Receive-pad voltage of each PRBS7 bit at the centre of its own eye, with that centre."""
    response = responses(inputs, codes)
    ui = unit_interval(response)
    period = prbs.prbs7(prbs.PERIOD).tolist()
    time, values, victim = periodic_waveform(response, period, neighbour_phases)
    delay = cursor_window(response)
    first = (len(victim) // len(period) - 2) * len(period)
    start = first * ui + delay
    threshold = response["high"] / 2
    opening = eye.measure(time, values, ui, start, victim[first:], threshold)
    if not opening["width_ui"] > 0:
        raise ValueError("the PRBS7 pattern eye is closed at the mid-level, so it has no decision point")
    instants = start + (np.arange(len(period)) * ui) + opening["centre_s"]
    samples = np.interp(instants, time, values)
    return np.array(period), samples, opening


def report(inputs, codes, rj_ps=RJ_PS, noise_mv=NOISE_MV):
    """Model figures of the blocks bench at the given codes: worst-case eye and the estimate at 1e-12."""
    response = responses(inputs, codes)
    worst = worst_case(response)
    rate = bit_error_rate(worst, worst["threshold_v"], rj_ps, noise_mv,
                          inputs["rx_sensitivity_mv"], inputs["rx_aperture_ps"])
    return {"model_eye_height_mv": worst["height_mv"],
            "model_eye_width_ui": worst["width_ui"],
            "model_eye_width_1e12_ui": statistical_width(worst, rate)}


def assumptions(rj_ps=RJ_PS, noise_mv=NOISE_MV):
    """The statistical eye's assumed random jitter and noise, as a line to print beside its figure."""
    return f"model estimate at 1e-12 assumes {rj_ps:g} ps rms random jitter and {noise_mv:g} mV rms noise at the pad"


def compare_lane(inputs, codes, sent, timing, victim_start, threshold, transistor_height_mv, transistor_width_ui,
                 first=16):
    """Pattern eye of the lane's own bits on the model, and its agreement with the transistor pad eye."""
    model_eye = pattern_eye(inputs, codes, sent, timing, victim_start, threshold, first)
    figures = {"model_pattern_eye_height_mv": model_eye["height_mv"],
               "model_pattern_eye_width_ui": model_eye["width_ui"]}
    figures.update(agreement(model_eye, transistor_height_mv, transistor_width_ui))
    return figures
