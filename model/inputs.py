"""Link model inputs from block decks"""

import math
from pathlib import Path

import numpy as np

from measure import edges, spice, waves
from model import rates

CODES = 128
BITS = 7
UI = rates.DEFAULT.ui
TARGET_OHM = 50.0
VREF_FULL_SCALE = 0.6
LEGS = ("pu", "pd", "t")
LEG_FIGURES = {"pu": "pullup", "pd": "pulldown", "t": "termination"}
# shape grid and largest transient step of the edge deck, against 150 to 450 ps pad edges
EDGE_STEP = 1e-12
EDGE_MAX_STEP = 4e-12
# driver input: three zeros, seven ones, seven zeros, one one
EDGE_PATTERN = [0] * 3 + [1] * 7 + [0] * 7 + [1]
EDGE_START = 1e-9
# receive front end: three periods of a square wave at the clock's frequency (1 GHz at 2 Gb/s) for
# the duty error, then a pattern of long runs and isolated bits at the pad as the model predicts it,
# for the delay spread
FRONT_END_LARGE_MV = 75.0
FRONT_END_PERIOD = 1e-9
FRONT_END_SECTION = 3e-9
FRONT_END_EDGE = 175e-12
FRONT_END_PATTERN = [0] * 5 + [1, 0] + [1] * 4 + [0, 1, 0]
FRONT_END_SAMPLE = 10e-12


def code_bits(code):
    """Seven code bits, LSB first."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def bit_sources(prefix):
    """Code bit sources, all low, each through 1k into net prefix0..prefix6."""
    lines = []
    for bit in range(BITS):
        lines.append(f"v{prefix}{bit} s{prefix}{bit} 0 0")
        lines.append(f"r{prefix}{bit} s{prefix}{bit} {prefix}{bit} 1k")
    return lines


def static_bits(prefix, code, vdd):
    """Code bit sources held at one code."""
    lines = []
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"v{prefix}{bit} s{prefix}{bit} 0 {level * vdd:g}")
        lines.append(f"r{prefix}{bit} s{prefix}{bit} {prefix}{bit} 1k")
    return lines


def pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(BITS))


# leg codes of the sweep: none, each bit alone, then three checks of superposition
BASIS_CODES = (0, 1, 2, 4, 8, 16, 32, 64)
CHECK_CODES = (127, 85, 42)
SUPERPOSITION_TOLERANCE = 0.002
VREF_CODES = (0, 13, 25, 38, 51, 64, 76, 89, 102, 114, 127)


def legs_deck(vdd, leg_codes=BASIS_CODES + CHECK_CODES, vref_codes=VREF_CODES):
    """Driver legs, termination and rx_vref at a list of codes, one operating point each.

    Pull-down is V/I and pull-up (vddq - V)/I at vddq/2, the termination V/I at vddq/4. Each leg
    prints its current, so that the codes between can be built by superposition.
    """
    if len(vref_codes) > len(leg_codes):
        raise ValueError("the reference codes need a leg code each")
    vref_codes = list(vref_codes) + [None] * (len(leg_codes) - len(vref_codes))
    lines = ["Leg and reference sweep",
             "vdd vdd 0 {vdd}",
             "vddq vddq 0 {vddq}"]
    for prefix in ("pu", "pd", "t", "v"):
        lines += bit_sources(prefix)
    lines += ["vhigh high 0 {vdd}",
              "vlow low 0 0",
              f"xup high low {pins('pu')} {pins('pd')} padu vddq vdd 0 tx_driver",
              "vpadu padu 0 {vddq/2}",
              f"xdown low high {pins('pu')} {pins('pd')} padd vddq vdd 0 tx_driver",
              "vpadd padd 0 {vddq/2}",
              f"xterm padt {pins('t')} vdd 0 rx_term",
              "vpadt padt 0 {vddq/4}",
              f"xvref {pins('v')} vref vddq vdd 0 rx_vref",
              ".control"]
    measures = [("pullup", "i(vpadu)"),
                ("pulldown", "-i(vpadd)"),
                ("termination", "-i(vpadt)")]
    for step, (code, vref_code) in enumerate(zip(leg_codes, vref_codes)):
        for prefix in ("pu", "pd", "t"):
            for bit, level in enumerate(code_bits(code)):
                lines.append(f"alter v{prefix}{bit} dc = {level * vdd:g}")
        for bit, level in enumerate(code_bits(vref_code or 0)):
            lines.append(f"alter vv{bit} dc = {level * vdd:g}")
        lines.append("op")
        for name, expression in measures:
            lines.append(f"let {name} = {expression}")
            lines.append(f'echo "{name}_current_{code} = $&{name}"')
        if vref_code is not None:
            lines.append("let vref = v(vref)")
            lines.append(f'echo "vref_{vref_code} = $&vref"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class SuperpositionError(ValueError):
    pass


def _figure(figures, key):
    if key not in figures:
        raise ValueError(f"the leg sweep printed no {key}")
    value = float(figures[key])
    if not math.isfinite(value):
        raise ValueError(f"the leg sweep printed {key} = {value}")
    return value


def sweep_tables(figures, vddq, leg_codes=BASIS_CODES + CHECK_CODES, vref_codes=VREF_CODES):
    """Impedance of every leg at every code, and rx_vref at every code, from the sweep's figures.

    Every segment is its own branch between the pad and a rail, so with the pad forced the leg
    current at any code is the current at code 0 plus the increments of its bits. The check
    codes must agree with that sum, otherwise the leg is not built of independent segments.
    """
    volts = {"pullup": vddq / 2, "pulldown": vddq / 2, "termination": vddq / 4}
    codes = np.arange(CODES)
    tables = {}
    for name, voltage in volts.items():
        if all(f"{name}_current_{code}" in figures for code in codes):
            currents = np.array([_figure(figures, f"{name}_current_{code}") for code in codes])
            if np.any(currents <= 0):
                raise ValueError(f"{name} draws no current at some code")
            tables[name] = voltage / currents
            continue
        base = _figure(figures, f"{name}_current_0")
        increments = [_figure(figures, f"{name}_current_{1 << bit}") - base for bit in range(BITS)]
        currents = base + sum(((codes >> bit) & 1) * increments[bit] for bit in range(BITS))
        for code in leg_codes:
            if code in BASIS_CODES:
                continue
            measured = _figure(figures, f"{name}_current_{code}")
            error = abs(currents[code] / measured - 1)
            if error > SUPERPOSITION_TOLERANCE:
                raise SuperpositionError(f"{name} at code {code}: {measured:.4e} A measured, {currents[code]:.4e} A "
                                 f"from its segments ({error:.2%} apart), so the segments are not independent")
        if np.any(currents <= 0):
            raise ValueError(f"{name} draws no current at some code")
        tables[name] = voltage / currents
    levels = np.array([_figure(figures, f"vref_{code}") for code in vref_codes])
    tables["vref"] = np.interp(codes, np.array(vref_codes), levels)
    return tables


def nearest_code(values, target):
    return int(min(range(CODES), key=lambda code: (abs(values[code] - target), code)))


def pad_deck(codes, vdd, tx_level, rx_level, frequency=1e9):
    """Small-signal admittance of both pads at their codes (driver high, driver low, receiver), at the clock's frequency."""
    lines = ["Pad admittance at the codes in use",
             "vdd vdd 0 {vdd}",
             "vddq vddq 0 {vddq}"]
    lines += static_bits("pu", codes["pu"], vdd)
    lines += static_bits("pd", codes["pd"], vdd)
    lines += static_bits("t", codes["t"], vdd)
    lines += static_bits("v", codes["vref"], vdd)
    lines += ["vhigh high 0 {vdd}",
              "vlow low 0 0",
              "* driver held high and held low, each pad at its own level",
              f"xup high low {pins('pu')} {pins('pd')} padu vddq vdd 0 tx_driver",
              "xpadu padu vdd 0 pad_esd",
              f"vpadu padu 0 dc {tx_level['high']:.5f} ac 1",
              f"xdown low high {pins('pu')} {pins('pd')} padd vddq vdd 0 tx_driver",
              "xpadd padd vdd 0 pad_esd",
              f"vpadd padd 0 dc {tx_level['low']:.5f} ac 1",
              "* receive pad with termination and preamplifier input",
              f"xterm padr {pins('t')} vdd 0 rx_term",
              "xpadr padr vdd 0 pad_esd",
              f"xvref {pins('v')} vref vddq vdd 0 rx_vref",
              "xpre padr vref pre_p pre_n vdd 0 rx_preamp",
              f"vpadr padr 0 dc {rx_level:.5f} ac 1",
              ".control",
              f"ac lin 1 {frequency:g} {frequency:g}"]
    for name, source in (("tx_high", "vpadu"), ("tx_low", "vpadd"), ("rx", "vpadr")):
        lines += [f"let y_{name} = -i({source})",
                  f"let g_{name} = real(y_{name})",
                  f"let c_{name} = imag(y_{name}) / (2 * pi * {frequency:g})",
                  f'echo "pad_{name}_g = $&g_{name}"',
                  f'echo "pad_{name}_c = $&c_{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(bits, start, ui, edge, low, high):
    """PWL points of a bit pattern with linear edges centred on each boundary."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = start + index * ui
            points += [(instant - edge / 2, bits[index - 1]), (instant + edge / 2, bits[index])]
    return " ".join(f"{instant:.5e} {high if bit else low}" for instant, bit in points)


def edge_deck(codes, vdd, ui=UI):
    """Pre-driver, driver and pad into 50 ohm, fed long runs as cml2cmos would."""
    stop = EDGE_START + len(EDGE_PATTERN) * ui
    lines = ["Driver pad edge at the codes in use",
             "vdd vdd 0 {vdd}",
             "vddq vddq 0 {vddq}"]
    lines += static_bits("pu", codes["pu"], vdd)
    lines += static_bits("pd", codes["pd"], vdd)
    lines += [f"vin source 0 pwl({pwl(EDGE_PATTERN, EDGE_START, ui, 30e-12, 0, vdd)})",
              "rin source in 100",
              "xpre in pug pdg vdd 0 tx_predrv",
              f"xdrv pug pdg {pins('pu')} {pins('pd')} pad vddq vdd 0 tx_driver",
              "xpad pad vdd 0 pad_esd",
              "rline pad 0 50",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save v(in) v(pad)",
              f"tran {EDGE_STEP:.1e} {stop:.4e} 0 {EDGE_MAX_STEP:.1e}",
              "wrdata edge.txt v(in) v(pad)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def front_end_section(period):
    """Length of the square wave ahead of the pad waveform: three clock periods."""
    return FRONT_END_SECTION * period / FRONT_END_PERIOD


def front_end_deck(codes, vdd, reference, pattern_time=(), pattern_values=(), period=FRONT_END_PERIOD):
    """rx_preamp and rx_limit behind a 50 ohm pad: a square wave, then a pad waveform; and a DC sweep of the threshold.

    The square wave has the forwarded clock's period and the pad waveform (pattern_time from 0,
    pattern_values in volts) follows it. The
    transient feeds a quiet reference through 1k and 1 pF and loads the limiter with an inverter
    pair, as the rx_limit deck does, because rx_vref's decoder and rx_dbuf would triple the run
    time and the delay spread is made in the front end.
    """
    large = FRONT_END_LARGE_MV / 1e3
    half = period / 2
    section = front_end_section(period)
    points = [(0.0, 2 * (reference - large))]
    for cycle in range(int(round(section / period))):
        begin = cycle * period
        low, high = 2 * (reference - large), 2 * (reference + large)
        points += [(begin + 0.1e-9, low), (begin + 0.1e-9 + FRONT_END_EDGE / 0.8, high),
                   (begin + 0.1e-9 + half, high), (begin + 0.1e-9 + half + FRONT_END_EDGE / 0.8, low)]
    for instant, value in zip(pattern_time, pattern_values):
        points.append((section + period / 2 + instant, 2 * value))
    stop = points[-1][0] + period / 2
    lines = ["Receive front end: threshold, duty error and delay spread",
             "vdd vdd 0 {vdd}",
             "vddq vddq 0 {vddq}"]
    lines += [f"vsource source 0 pwl({' '.join(f'{instant:.5e} {value:.5f}' for instant, value in points)})",
              "rsource source pad 50",
              "rterm pad 0 50",
              "xpad pad vdd 0 pad_esd",
              f"vreference refsource 0 {reference:.5f}",
              "rreference refsource vref 1k",
              "creference vref 0 1p",
              "xpre pad vref pre_p pre_n vdd 0 rx_preamp",
              "xlim pre_p pre_n out outb vdd 0 rx_limit",
              "xloadp loadp out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "xloadn loadp out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
              "xloadpb loadn outb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "xloadnb loadn outb 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"]
    # the same chain with the pad forced and the real reference DAC, for the static threshold
    lines += static_bits("w", codes["vref"], vdd)
    lines += [f"xvrefs {pins('w')} vrefs vddq vdd 0 rx_vref",
              f"vpads pads 0 {reference:.5f}",
              "xpres pads vrefs prs_p prs_n vdd 0 rx_preamp",
              "xlims prs_p prs_n outs outbs vdd 0 rx_limit",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vpads {reference - 0.02:.5f} {reference + 0.02:.5f} 0.0005",
              "wrdata threshold.txt v(pads) v(outs) v(outbs) v(vrefs)",
              "destroy all",
              "save v(pad) v(vref) v(out) v(outb)",
              f"tran 1p {stop:.4e} 0 4p",
              "wrdata front_end.txt v(pad) v(vref) v(out) v(outb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pattern_pad_waveform(response):
    """The model's receive-pad waveform of FRONT_END_PATTERN, neighbours quiet, from 0 in FRONT_END_SAMPLE steps."""
    from model import link

    time = np.arange(0.0, len(FRONT_END_PATTERN) * link.unit_interval(response), FRONT_END_SAMPLE)
    values = link.waveform(response, time, FRONT_END_PATTERN, 0.0)
    return time, values


def sweep_columns(path):
    """Vectors of a DC sweep written by wrdata with vector names, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines)} lines, a sweep needs a header and two rows")
    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise ValueError(f"{path}: a row does not match the {len(names)} names of the header")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a field is not a number") from None
    return {name: table[:, column] for column, name in enumerate(names)}


def edge_shapes(time, source, pad, vdd, ui=UI):
    """Normalised rising and falling pad edges, their 10-90% times and the pad levels into 50 ohm.

    Each shape runs from 0 to 1 on a uniform grid of EDGE_STEP and starts at its input crossing
    minus 100 ps. The time origin of both shapes is the mean of the rising and falling pad
    delays, so their difference (the pad's duty-cycle error) is kept.
    """
    inputs_rise = edges.crossings(time, source, vdd / 2, "rise")
    inputs_fall = edges.crossings(time, source, vdd / 2, "fall")
    if len(inputs_rise) < 2 or len(inputs_fall) < 1:
        raise ValueError("the edge deck's input does not switch up, down and up")

    # settled levels at the ends of the long runs
    high = float(np.mean(pad[(time > inputs_fall[0] - 100e-12) & (time < inputs_fall[0])]))
    low = float(np.mean(pad[(time > inputs_rise[1] - 100e-12) & (time < inputs_rise[1])]))
    if not high - low > 0.05:
        raise ValueError(f"the pad swings {1e3 * (high - low):.1f} mV into 50 ohm, the driver does not switch")
    rise_times, fall_times = edges.edge_time(time, pad, low, high)
    if len(rise_times) == 0 or len(fall_times) == 0:
        raise ValueError("no whole pad edge in the edge deck")

    # take the first edge each way, each after a long run
    middle = (low + high) / 2
    grid = np.arange(0, 6 * ui, EDGE_STEP)
    shapes, delays = {}, {}
    for name, instant in (("rise", inputs_rise[0]), ("fall", inputs_fall[0])):
        values = np.interp(instant - 100e-12 + grid, time, pad)
        shape = (values - low) / (high - low)
        if name == "fall":
            shape = 1 - shape
        shape[-1] = 1.0
        shapes[name] = shape
        direction = "rise" if name == "rise" else "fall"
        crossing = edges.crossings(time, pad, middle, direction)
        delays[name] = float(crossing[crossing > instant][0] - instant)
    origin = 100e-12 + (delays["rise"] + delays["fall"]) / 2
    return {"edge_rise_shape": shapes["rise"], "edge_fall_shape": shapes["fall"],
            "edge_origin_s": origin, "edge_step_s": EDGE_STEP,
            "tx_edge_rise_ps": float(np.max(rise_times)) * 1e12,
            "tx_edge_fall_ps": float(np.max(fall_times)) * 1e12,
            "tx_pad_duty_error_ps": (delays["fall"] - delays["rise"]) * 1e12,
            "tx_high_50_v": high, "tx_low_50_v": low}


def front_end_figures(threshold_data, front_data, vdd, period=FRONT_END_PERIOD):
    """Static threshold error and sensitivity, delay spread against overdrive, and the output duty error."""
    pad, out, outb, vref = threshold_data[1:]
    difference = out - outb
    above = difference > 0
    if above.all() or not above.any():
        raise ValueError("the limiter does not switch over the threshold sweep")
    trip = float(edges.crossings(pad, difference, 0.0, "rise")[0])
    reference = float(np.mean(vref))
    ten = float(edges.crossings(pad, out, 0.1 * vdd, "rise")[0])
    ninety = float(edges.crossings(pad, out, 0.9 * vdd, "rise")[0])

    time, pad_t, vref_t, out_t, _ = front_data
    result = {"rx_offset_mv": (trip - reference) * 1e3,
              "rx_sensitivity_mv": abs(ninety - ten) * 1e3}

    # delay from each pad crossing of the reference to the limiter output crossing vdd/2
    delays = {"rise": [], "fall": []}
    section = front_end_section(period)
    begin = section + period / 2
    for direction in ("rise", "fall"):
        pads = edges.crossings(time, pad_t - vref_t, 0.0, direction)
        pads = pads[(pads > begin) & (pads < time[-1] - period / 2)]
        outs = edges.crossings(time, out_t, vdd / 2, direction)
        for instant in pads:
            later = outs[outs > instant]
            if len(later) == 0 or later[0] - instant > period:
                raise ValueError(f"the limiter misses the {direction} pad edge at {instant * 1e9:.2f} ns")
            delays[direction].append(later[0] - instant)
    if min(len(values) for values in delays.values()) < 3:
        raise ValueError("the front-end pattern crosses the reference fewer than three times each way")
    every = delays["rise"] + delays["fall"]
    result["rx_delay_rise_ps"] = float(np.mean(delays["rise"])) * 1e12
    result["rx_delay_fall_ps"] = float(np.mean(delays["fall"])) * 1e12
    result["rx_aperture_ps"] = (max(every) - min(every)) * 1e12

    # duty error of the output at the large overdrive, high half-period minus low half-period
    begin, end = period / 2, section + period / 2
    rises = edges.crossings(time, out_t, vdd / 2, "rise")
    falls = edges.crossings(time, out_t, vdd / 2, "fall")
    rises = rises[(rises > begin) & (rises < end)]
    highs = []
    for instant in rises[:-1]:
        fall = falls[falls > instant][0]
        highs.append(fall - instant)
    if not highs:
        raise ValueError("the limiter output has no whole period")
    result["rx_duty_error_ps"] = (2 * float(np.mean(highs)) - period) * 1e12 / 2
    return result


def channel_resistance():
    from model import channel
    return channel.TRACE.resistance * channel.LENGTH


def received_levels(tables, codes, vddq):
    """DC pad levels of the victim from the leg impedances and the trace's DC resistance."""
    series = channel_resistance()
    pullup = tables["pullup"][codes["pu"]]
    termination = tables["termination"][codes["t"]]
    high_rx = vddq * termination / (pullup + series + termination)
    high_tx = vddq * (series + termination) / (pullup + series + termination)
    return {"high": high_tx, "low": 0.0}, high_rx


def reference_code(tables, level):
    """rx_vref code nearest a level."""
    return int(np.argmin(np.abs(tables["vref"] - level)))


def calibrated_codes(tables, rext_pct):
    """Codes nearest the off-die resistor, before the logic's search; used for the decks' operating point."""
    target = TARGET_OHM * (1 + rext_pct / 100)
    return {leg: nearest_code(tables[LEG_FIGURES[leg]], target) for leg in LEGS}


def sweep(header, netlist, workdir, vdd, vddq):
    """Impedance of every leg and rx_vref at every code, from the leg sweep."""
    figures = spice.run(legs_deck(vdd), workdir / "legs", "legs", header, netlist)
    try:
        return sweep_tables(figures, vddq)
    except SuperpositionError as error:
        print(f"{error}; sweeping all {CODES} codes instead", flush=True)
        figures = spice.run(legs_deck(vdd, tuple(range(CODES))), workdir / "legs_full", "legs_full",
                            header, netlist)
        return sweep_tables(figures, vddq)


def measure(header, netlist, workdir, corner, codes=None, tables=None, rate=rates.DEFAULT):
    """Model inputs at one corner and bit rate from the leg sweep, the pad admittances, the pad edge and the front end.

    corner holds vdd, vddq, rext_pct, temp and process. codes (pu, pd, t and optionally vref) set the
    operating point of the edge, pad and front-end decks; by default each leg is at the code nearest
    its target and vref at the received mid-level. tables, the sweep of an earlier call at the same
    corner, stand in for the leg sweep, which no code changes.
    """
    workdir = Path(workdir)
    vdd, vddq = float(corner["vdd"]), float(corner["vddq"])
    rext_pct = float(corner.get("rext_pct", 0.0))
    result = {"corner": {key: corner[key] for key in ("vdd", "vddq", "rext_pct", "temp", "process")
                         if key in corner}, "ui_s": rate.ui}

    # sweep every code of every leg and of rx_vref
    if tables is None:
        tables = sweep(header, netlist, workdir, vdd, vddq)
    result["tables"] = tables
    for leg in LEGS:
        values = tables[LEG_FIGURES[leg]]
        print(f"{LEG_FIGURES[leg]}: {values[0]:.2f} ohm at code 0, {values[-1]:.2f} ohm at code 127", flush=True)

    # pick the operating point
    chosen = dict(calibrated_codes(tables, rext_pct))
    if codes:
        chosen.update({key: int(codes[key]) for key in ("pu", "pd", "t", "vref") if key in codes})
    tx_level, rx_high = received_levels(tables, chosen, vddq)
    chosen.setdefault("vref", reference_code(tables, rx_high / 2))
    result["codes"] = chosen
    print(f"operating point: codes pu {chosen['pu']} pd {chosen['pd']} t {chosen['t']} vref {chosen['vref']}",
          flush=True)

    # pad admittances
    figures = spice.run(pad_deck(chosen, vdd, tx_level, rx_high / 2, 1 / rate.period), workdir / "pads", "pads",
                        header, netlist)
    for name in ("tx_high", "tx_low", "rx"):
        capacitance = figures.get(f"pad_{name}_c")
        if capacitance is None or not 50e-15 < capacitance < 3e-12:
            raise ValueError(f"pad capacitance {name} is {capacitance}, not a pad's")
        result[f"pad_{name}_f"] = capacitance
        result[f"pad_{name}_s"] = figures[f"pad_{name}_g"]

    # driver pad edge
    folder = workdir / "edge"
    spice.run(edge_deck(chosen, vdd, rate.ui), folder, "edge", header, netlist)
    data = waves.read(folder / "edge.txt")
    result.update(edge_shapes(data["time"], data["v(in)"], data["v(pad)"], vdd, rate.ui))

    # receive front end
    folder = workdir / "front_end"
    result.update({"tables": tables, "vddq": vddq})
    # The pad, edge and leg figures above fix the responses, so the front end and the clock path share them
    from model import clock_path, link

    response = link.responses(result, chosen)
    pattern_time, pattern_values = pattern_pad_waveform(response)
    spice.run(front_end_deck(chosen, vdd, rx_high / 2, pattern_time, pattern_values, rate.period), folder,
              "front_end", header, netlist)
    threshold = sweep_columns(folder / "threshold.txt")
    front = waves.read(folder / "front_end.txt")
    threshold_columns = [None] + [threshold[name] for name in ("v(pads)", "v(outs)", "v(outbs)", "v(vrefs)")]
    front_columns = [front["time"]] + [front[name] for name in ("v(pad)", "v(vref)", "v(out)", "v(outb)")]
    result.update(front_end_figures(threshold_columns, front_columns, vdd, rate.period))
    result["vdd"], result["vddq"], result["rext_pct"] = vdd, vddq, rext_pct

    # clock receive path on the model's forwarded clock, for the trim table
    result["clock_trim"] = clock_path.trim_table(header, netlist, workdir / "clock_path", vdd, response)
    return result
