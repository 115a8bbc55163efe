"""Clock receive path and its trim table"""

from pathlib import Path

import numpy as np

from measure import cktrim, spice, waves, zcal

PERIOD = 1e-9
PERIODS = 18
SETTLE = 10e-9
MIDDLE = 16
PROBE = 8
MAX_STEP = 20e-12
SAMPLE = 10e-12
# harmonics of the pad clock, and how far their sum may stray from the samples
HARMONICS = 15
HARMONIC_ERROR = 1e-3
# bits of the alternating pattern before the period that the pad source repeats
LEAD_BITS = 24
SWEPT = ("v(ckrx)", "v(ckrxb)", "v(cref)", "v(pad)", "v(xprobe.avg)", "v(xprobe.avgb)")


def bit_expression(bit):
    """B-source level of one trim bit over the swept index."""
    return (f"{{vdd}} * (floor((v(index) + 0.25) / {2 ** bit}) - "
            f"2 * floor((v(index) + 0.25) / {2 ** (bit + 1)}))")


def front_end(lines, drive):
    """Clock pad to ckrx as in the lane, loaded as the lane loads it, with the trim on rx_clkref's output.

    drive holds the lines that set the pad net.
    """
    lines += ["* clock pad", *drive,
              "",
              "* clock receive path",
              "xcref pad cref 0 rx_clkref",
              "xpac pad cref pc_p pc_n vdd 0 rx_preamp",
              "xlimc pc_p pc_n lc lcb vdd 0 rx_limit",
              "xtree lc lcb ckrx ckrxb vdd 0 rx_clkbuf",
              "xtrim tr0 tr1 tr2 tr3 tr4 cref ckrx ckrxb cklogic dcd vdd 0 rx_cktrim",
              "",
              "* slicer and deserialiser clock inputs of all 16 wires",
              "xlde ckrx vdd 0 rx_ckload mult=16",
              "xldo ckrxb vdd 0 rx_ckload mult=16",
              "xldd ckrx 0 0 vdd 0 des_ckload mult=16",
              "",
              "* Hold the logic clock low, so that the duty comparator stays in precharge. Its averages",
              "* start at a rail and do not settle within this run, so it is checked in its own deck.",
              "vcklogic cklogic 0 0"]
    return lines


def detector_probe(lines):
    """A second trim cell with both clock inputs held at vdd/2, for the comparator's built-in lift."""
    lines += ["",
              "* detector probe, code 16, clock inputs at vdd/2 through 50 ohm",
              "vprobe probes 0 {vdd/2}",
              "rprobe probes probe 50",
              "xprobe 0 0 0 0 vdd probecref probe probe 0 probedcd vdd 0 rx_cktrim",
              "rprobecref probecref 0 2.5k"]
    return lines


def sweep_deck(drive):
    """DC operating point at every trim code, the pad held at the clock's mean by drive."""
    lines = ["clock trim sweep",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "",
             "* swept code through 1k, as the logic's flops drive it",
             "vindex index 0 0"]
    for bit in range(5):
        lines.append(f"btr{bit} trs{bit} 0 v = {bit_expression(bit)}")
        lines.append(f"rtr{bit} trs{bit} tr{bit} 1k")
    lines.append("")
    lines = front_end(lines, drive)
    lines = detector_probe(lines)
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vindex 0 {cktrim.CODES - 1} 1",
              "wrdata sweep.txt " + " ".join(SWEPT),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(code, drive, periods=PERIODS, period=PERIOD):
    """The clock receive path on the forwarded clock (1 GHz at 2 Gb/s) at one trim code."""
    lines = ["clock trim transient",
             f".param trim_code={code}",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "",
             "* trim code through 1k"]
    for bit in range(5):
        lines.append(f"vtr{bit} trs{bit} 0 {{vdd * (floor(trim_code / {2 ** bit}) - "
                     f"2 * floor(trim_code / {2 ** (bit + 1)}))}}")
        lines.append(f"rtr{bit} trs{bit} tr{bit} 1k")
    lines.append("")
    lines = front_end(lines, drive)
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {period * (periods + 0.5):.4e} 0 {MAX_STEP:.0e}",
              "wrdata clock.txt v(ckrx) v(ckrxb) v(cref)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def harmonic_waveform(mean, harmonics, time):
    """A periodic waveform from its mean and (frequency, amplitude, phase) harmonics."""
    time = np.asarray(time, dtype=float)
    return mean + sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                      for frequency, amplitude, phase in harmonics)


def pad_clock(response):
    """The model's forwarded clock at the receive pad: its mean and its first harmonics, from its rise through the mean.

    The clock is the alternating pattern through the same responses as the data wire with its
    neighbours quiet. One settled period is taken from its rise through the mean, so that the source
    starts at the mean and the operating point puts rx_clkref where the clock will hold it. A sum of
    harmonics, unlike a PWL of the samples, puts no breakpoint into the transient.
    """
    from model import link

    ui = link.unit_interval(response)
    period = 2 * ui
    count = int(round(period / SAMPLE))
    time = np.arange(count) * SAMPLE
    values = link.waveform(response, LEAD_BITS * ui + time, [index % 2 for index in range(LEAD_BITS + 4)], 0.0)
    if not np.all(np.isfinite(values)) or values.max() - values.min() < 0.05:
        raise ValueError("the model's clock at the receive pad does not swing 50 mV")
    mean = float(values.mean())

    # start the period at its rise through the mean
    above = values > mean
    rises = np.flatnonzero(above & ~np.roll(above, 1))
    if rises.size != 1:
        raise ValueError(f"the model's clock crosses its mean upward {rises.size} times a period, not once")
    values = np.roll(values, -int(rises[0]))

    # keep the harmonics that carry its edges
    spectrum = np.fft.rfft(values) / count
    harmonics = [(index / period, 2 * abs(spectrum[index]), float(np.angle(spectrum[index])))
                 for index in range(1, HARMONICS + 1)]
    error = np.abs(harmonic_waveform(mean, harmonics, time) - values).max()
    if error > HARMONIC_ERROR:
        raise ValueError(f"{HARMONICS} harmonics leave the pad clock {error * 1e3:.2f} mV off its samples")
    return mean, harmonics


def pad_source(mean, harmonics):
    """B-source of the pad clock."""
    terms = "".join(f" + {amplitude:.6e} * cos({2 * np.pi * frequency:.6e} * time + {phase:.6f})"
                    for frequency, amplitude, phase in harmonics)
    return f"bpad pad 0 v = {mean:.6f}{terms}"


def reference_sweep(deck, folder, name, header, netlist, vdd, period=PERIOD):
    """Run a sweep deck: the reference shift of every trim code, the comparator's lift and its turning point."""
    spice.run(deck, folder, name, header, netlist)
    sweep = zcal.read_sweep(Path(folder) / "sweep.txt", SWEPT)
    if sweep["v(cref)"].size != cktrim.CODES:
        raise ValueError(f"the clock trim sweep holds {sweep['v(cref)'].size} points, not {cktrim.CODES}")
    shift = sweep["v(cref)"] - sweep["v(pad)"]
    lift = float(sweep["v(xprobe.avg)"][MIDDLE] - sweep["v(xprobe.avgb)"][MIDDLE])
    return shift, lift, cktrim.threshold(lift, vdd, period)


def periods_of(period):
    """Clock periods of a transient that lasts as long as PERIODS of the 1 GHz clock, so that it settles as far."""
    return int(round(PERIODS * PERIOD / period))


def clock_errors(code, drive, folder, header, netlist, vdd, period=PERIOD):
    """Duty errors of ckrx and ckrxb at one trim code, in seconds."""
    run = Path(folder) / f"code{code}"
    spice.run(transient_deck(code, drive, periods_of(period), period), run, "clock_transient", header, netlist)
    data = waves.read(run / "clock.txt")
    return (cktrim.duty_error(data["time"], data["v(ckrx)"], vdd / 2, SETTLE),
            cktrim.duty_error(data["time"], data["v(ckrxb)"], vdd / 2, SETTLE))


def trim_table(header, netlist, workdir, vdd, response):
    """Duty comparator decision at every trim code on the model's clock, and the figures behind it.

    A DC sweep gives the shift of the clock reference at every code and the comparator's lift.
    Transients at the middle code and half a range toward the comparator's zero place a line
    through the comparator's input against that shift, and a third transient at the code nearest
    the line's zero pins the input where the search will end.
    """
    from model import link

    workdir = Path(workdir)
    period = 2 * link.unit_interval(response)
    mean, harmonics = pad_clock(response)
    hold = [f"vpad pad 0 {mean:.5f}"]
    drive = [pad_source(mean, harmonics)]

    # reference shift of every code and the comparator's lift
    shift, _, threshold = reference_sweep(sweep_deck(hold), workdir / "sweep", "clock_sweep", header, netlist, vdd,
                                          period)

    # comparator input at the middle, half a range toward its zero, and next to the zero
    def comparator(code):
        return cktrim.comparator_input(*clock_errors(code, drive, workdir, header, netlist, vdd, period))

    inputs = {MIDDLE: comparator(MIDDLE)}
    probe = MIDDLE + PROBE if inputs[MIDDLE] > threshold else MIDDLE - PROBE
    inputs[probe] = comparator(probe)
    line = cktrim.interpolate(shift, {code: (shift[code], value) for code, value in inputs.items()})
    nearest = int(np.argmin(np.abs(line - threshold)))
    if nearest not in inputs:
        inputs[nearest] = comparator(nearest)
        line = cktrim.interpolate(shift, {code: (shift[code], value) for code, value in inputs.items()})
    table = cktrim.decisions(threshold, line)
    return {"table": [int(value) for value in table], "threshold_s": threshold,
            "step_v": float((shift[-1] - shift[0]) / (cktrim.CODES - 1)), "inputs_s": dict(sorted(inputs.items()))}
