#!/usr/bin/env python3
"""Lane and block benches"""

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import calibrate, lane_deck
from benches.lane_deck import UI, Stimulus, Timing
from measure import bits, cktrim, edges, energy, eye, jitter, prbs, retloss, skew, spice, waves
from model import channel, link, rates

PREAMBLE_WORDS = 2
PRBS_WORDS = 17
FLUSH_WORDS = 4
COMPARED_BITS = 127
# received bits that fix the alignment before the comparison runs on over every bit that arrived
ALIGN_BITS = 32
NEIGHBOUR_PHASES = (42, 85)
OTHERS_PHASE = 21
LAUNCH_STOP = 30e-9
VREF_FULL_SCALE = 0.6
# the lane deck's output step, within which a transient counts as having reached its stop
LAST_STEP = 1e-12
# unit decks of each command bench; signoff runs the benches side by side
GROUPS = {
    "blocks": ("tx_driver", "rx_term"),
    "txblocks": ("cml_clkbuf", "cml_div2", "cmos_div2", "rst_sync", "cml2cmos", "cml_mux2", "ser_cmos8to2",
                 "handoff", "tx_predrv"),
    "rxblocks": ("rx_vref", "rx_clkref", "rx_preamp", "rx_limit", "rx_threshold", "rx_clkbuf", "rx_dbuf",
                 "rx_skew", "rx_slicer", "des2to8"),
}
# The blocks bench runs the unit decks of all three groups on one calibration, because each
# calibration costs about a minute of CPU a corner. The launch figures and the receive timing come from
# the lane, which runs the same launch deck and carries the same receive nets. The transmit and receive
# groups stay modes of their own for development, with their launch and receive decks.
BLOCKS = ("blocks", "txblocks", "rxblocks")
MODES = (*GROUPS, "lane")
# die ground of each die that --ideal-rails can name
IDEAL_DIES = {"transmit": "vss_tx", "receive": "vss_rx"}
# return-loss decks, the figure of their worst case, and the cases each deck writes
RETURN_LOSS = {"return_loss_tx": ("tx_return_loss", ("data_high", "data_low", "clock_high", "clock_low")),
               "return_loss_rx": ("rx_return_loss", ("data_low", "data_mid", "data_high",
                                                     "clock_low", "clock_mid", "clock_high"))}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def codes(header, netlist, workdir, corner, rate=rates.DEFAULT):
    """Codes that the logic finds on this corner's model at a bit rate, and the model's inputs at those codes."""
    table, measured, trained = calibrate.corner_codes(header, netlist, workdir / "calibration", corner, rate)
    return table, measured, trained


def code_params(table):
    return (f".param pu_code={table['pu']} pd_code={table['pd']} t_code={table['t']} "
            f"vref_code={table['vref']} trim_code={table['trim']}\n")


def report_eyes(measured, table):
    """The model's worst-case and statistical eyes at the logic's codes."""
    for key, value in link.report(measured, table).items():
        report(key, value)
    print(link.assumptions(), flush=True)


def report_model(measured, table, trained):
    """The model's eyes at the logic's codes, and its calibration time."""
    report_eyes(measured, table)
    report("model_cal_time_us", trained["rx_bringup_time_us"])
    report("model_zcal_time_us", trained["cal_time_us"])
    for code in calibrate.CODES:
        report(f"{code}_code", table[code])


def run_unit_decks(header, netlist, workdir, table, names):
    """Each named block's own deck, with the codes in use."""
    for name in names:
        deck = ROOT / "benches" / f"{name}.sp"
        figures = spice.run_started(deck.read_text(), workdir / name, name, header, netlist, code_params(table))
        for key, value in figures.items():
            report(key, value)


def run_return_loss(header, netlist, workdir, table):
    """Return loss at the transmit and receive pads."""
    for name, (figure, cases) in RETURN_LOSS.items():
        deck = ROOT / "benches" / f"{name}.sp"
        folder = workdir / name
        for key, value in spice.run(deck.read_text(), folder, name, header, netlist, code_params(table)).items():
            report(key, value)
        files = {case: folder / f"{name}_{case}.txt" for case in cases}
        figures, worst = retloss.worst_case(files, fmax=2e9)
        for case, value in figures.items():
            report(f"{figure}_{case}_db", value)
        report(f"{figure}_db", figures[worst])


def run_launch(header, netlist, workdir, table, vdd, vddq, ui=UI, divider="q"):
    """Transmitter alone: ck250 phase and launch grid, the launch offset and ck250."""
    text, timing = lane_deck.launch_deck("transmitter launch", table, stop=LAUNCH_STOP, ui=ui, divider=divider)
    # Start from the schematics' operating point. The bench's ck1g I starts 14 degrees from its crossing,
    # and with the mux clock selector ahead of the buffer, Newton on the extracted core spent more than
    # 1,100 CPU s on it at 2 Gb/s and typical.
    spice.run_started(text, workdir / "launch", "launch", header, netlist, schematic_first=True)
    data = waves.read(workdir / "launch" / "launch.txt")
    time = data["time"]

    # find the first ck250 rise after reset
    ck250 = edges.crossings(time, data["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[ck250 > timing.reset_release]
    if len(ck250) < 2:
        raise ValueError("ck250 does not run after reset release")

    # take the launch grid from the data pad once the first word is out
    first_word = ck250[0] + timing.word
    data_pad = edges.crossings(time, data["v(txpad)"], vddq / 4, "both")
    data_pad = data_pad[data_pad > first_word]
    if len(data_pad) < 8:
        raise ValueError(f"{len(data_pad)} data pad crossings after {first_word:.4g} s, at least 8 are needed")
    grid = edges.phase(data_pad, ui)

    settled = timing.reset_release + 12e-9
    frequency, duty = edges.duty_cycle(time, data["v(ck250)"], vdd / 2, settled)
    report("ck250_freq_mhz", frequency / 1e6)
    report("ck250_duty_pct", duty)
    clock_pad = edges.crossings(time, data["v(txpadc)"], vddq / 4, "both")
    launch = skew.launch_offset(data_pad[data_pad > settled], clock_pad[clock_pad > settled], ui)
    report("launch_offset_ps", launch["mean_s"] * 1e12)
    report("launch_offset_err_ps", abs(launch["mean_s"] - ui / 2) * 1e12)
    return Timing(reset_release=timing.reset_release, ck250_first_rise=float(ck250[0]), tx_grid=grid, ui=ui)


def run_receive(header, netlist, workdir, table, vdd, vddq, ui=UI):
    """Receiver alone on PRBS7 through the channel: pattern jitter, skew and bias at the slicer inputs."""
    start, window = 1e-9, 8e-9
    stop = window + 127 * ui + 2.5e-9
    sent = prbs.prbs7(int((stop - start) / ui) + 2).tolist()
    folder = workdir / "receive"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_channels(folder / "channel.spice")
    text = lane_deck.receive_deck("receiver on PRBS7", table, sent, "channel.spice", start, stop, ui=ui)
    spice.run(text, folder, "receive", header, netlist)
    data = waves.read(folder / "receive.txt")
    time = data["time"]
    settled = time >= window

    # take one pattern period at the pads, and one at the slicers
    vref = float(np.mean(data["v(vref)"][settled]))
    cref = float(np.mean(data["v(cref)"][settled]))
    pad = edges.crossings(time, data["v(rxpad)"], vref, "both")
    padc = edges.crossings(time, data["v(rxpadc)"], cref, "rise")
    slicer = edges.crossings(time, data["v(sl)"] - data["v(slb)"], 0.0, "both")
    ckrx = edges.crossings(time, data["v(ckrx)"], vdd / 2, "rise")
    pad = pad[(pad >= window) & (pad < window + 127 * ui)]
    slicer = slicer[(slicer >= window + 2e-9) & (slicer < window + 2e-9 + 127 * ui)]

    for name, value in receive_timing(pad, padc, slicer, ckrx, ui).items():
        report(name, value)

    # report the tail currents of both front ends
    for cell, name in (("xpa", "rx_preamp"), ("xlim", "rx_limit"), ("xpac", "rx_preamp_clock"),
                       ("xlimc", "rx_limit_clock")):
        current = data[f"@n.{cell}.xmtail.nsg13_lv_pmos[ids]"][settled]
        report(f"{name}_tail_ua", abs(float(np.mean(current))) * 1e6)


def receive_timing(pad, padc, slicer, ckrx, ui=UI):
    """Pattern jitter at the data pad against the clock pad and at the slicer inputs against ckrx, and the
    skew between the two, from crossings over one PRBS7 period."""
    at_pad = jitter.pattern_jitter(pad, padc, ui)
    at_slicer = jitter.pattern_jitter(slicer, ckrx, ui)
    return {"rx_crossings_compared": slicer.size,
            "pad_pattern_jitter_ps": at_pad["peak_to_peak_s"] * 1e12,
            "rx_pattern_jitter_ps": at_slicer["peak_to_peak_s"] * 1e12,
            "rx_added_jitter_ps": (at_slicer["peak_to_peak_s"] - at_pad["peak_to_peak_s"]) * 1e12,
            "rx_pad_to_slicer_skew_ps": abs(jitter.skew(at_slicer["mean_s"], at_pad["mean_s"], ui)) * 1e12}


def stimulus(timing, stop):
    """Victim words, neighbour bits and the other drivers' bits: preamble, PRBS7, flush."""
    words = PREAMBLE_WORDS + PRBS_WORDS + FLUSH_WORDS
    preamble = [1, 1, 0, 0] * (2 * PREAMBLE_WORDS)
    sequence = prbs.prbs7(8 * (PRBS_WORDS + FLUSH_WORDS)).tolist()
    victim = preamble + sequence
    count = int(stop / timing.ui) + 4
    period = prbs.prbs7(127).tolist()
    neighbours = [[period[(k + phase) % 127] for k in range(count)] for phase in NEIGHBOUR_PHASES]
    others = [period[(k + OTHERS_PHASE) % 127] for k in range(count)]
    return Stimulus(victim, *neighbours, others=others), words


def run_lane(header, netlist, workdir, table, timing, corner, measured, max_step=lane_deck.LANE_MAX_STEP,
             trtol=lane_deck.LANE_TRTOL, ideal=(), divider="q"):
    """The whole transistor lane and its figures; max_step and trtol set its time step, ideal the grounds of
    the dies on ideal rails, divider the ck1g phase of the transmit divider."""
    timing.stop = timing.ck250_first_rise + (PREAMBLE_WORDS + PRBS_WORDS + 2) * timing.word
    sent, words = stimulus(timing, timing.stop)
    folder = workdir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_channels(folder / "channel.spice")
    # The rails' nodeset helps the operating point at fast and slow_cold but stops it at typical and
    # slow with some codes, so the first run takes the nodeset only at the cold corners, where it
    # converged, and a failed operating point is solved once more with the other choice.
    nodeset = corner["temp"] < 0
    other_rate = not math.isclose(timing.ui, UI)
    vectors = lane_deck.CLOCK_PATH_VECTORS if other_rate else ()

    def deck(rails, copy_ramp=True):
        return lane_deck.lane_deck("transistor lane", table, sent, timing, "channel.spice", words, nodeset=rails,
                                   max_step=max_step, trtol=trtol, ideal=ideal, copy_ramp=copy_ramp, vectors=vectors,
                                   divider=divider)

    for description, text in lane_starts(deck, nodeset, folder / "start", header, netlist):
        print(f"starting the lane {description}", flush=True)
        try:
            result = spice.converged(text, folder, "lane", header, netlist)
        except spice.SimulationError as error:
            result = after_step_too_small(error, text, folder, header, netlist, timing.stop)
        if result is not None:
            break
    else:
        raise spice.SimulationError("lane: no operating point from any start")

    def model_eye(victim_start, threshold, height_mv, width_ui):
        return link.compare_lane(measured, table, sent, timing, victim_start, threshold, height_mv, width_ui)

    data = waves.read(folder / "lane.txt")
    figures = measure_lane(data, sent, timing, corner["vdd"], corner["vddq"], model_eye)
    if other_rate:
        figures.update(measure_clock_path(data, timing, corner["vdd"]))
    return figures


def measure_clock_path(data, timing, vdd):
    """Clock path figures that the block decks give at 2 Gb/s, from the lane at another rate.

    The clock buffer's swing a side on the spine, cml_div2 and its converters' outputs (ck500 I and Q),
    the serialiser's words against the CML latches that retime them, and ck500r against the ckrx
    rises that retime it in the deserialiser. Latch 0 of cml_mux2 closes as ck1g I rises and latch 1 as
    it falls. A figure that cannot be measured is left out and named.
    """
    time = data["time"]
    start, stop = timing.ck250_first_rise + timing.word, timing.stop - timing.word
    figures = {}

    def note(name, value):
        figures[name] = float(value)
        report(name, value)

    def clock_buffer():
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise ValueError("no samples inside the measured window")
        sides = [data[f"v(ck1i_{side})"][inside] for side in ("p", "n")]
        note("clkbuf_swing_mv", min(float(side.max() - side.min()) for side in sides) * 1e3)

    def divider_outputs():
        for phase in ("i", "q"):
            frequency, duty = edges.duty_cycle(time, data[f"v(ck500{phase})"], vdd / 2, start)
            note(f"ck500{phase}_freq_mhz", frequency / 1e6)
            note(f"ck500{phase}_duty_pct", duty)

    def mux_handoff():
        clock = data["v(ck1i_p)"] - data["v(ck1i_n)"]
        worst = {}
        for latch, direction in ((0, "rise"), (1, "fall")):
            closes = edges.crossings(time, clock, 0.0, direction)
            changes = edges.crossings(time, data[f"v(sq{latch})"], vdd / 2, "both")
            found = skew.margins(changes[(changes >= start) & (changes <= stop)], closes)
            for key in ("setup_s", "hold_s"):
                worst[key] = min(worst.get(key, found[key]), found[key])
        note("handoff_setup_ps", worst["setup_s"] * 1e12)
        note("handoff_hold_ps", worst["hold_s"] * 1e12)

    def deserialiser():
        rises = edges.crossings(time, data["v(ckrx)"], vdd / 2, "rise")
        changes = edges.crossings(time, data["v(ck500r)"], vdd / 2, "both")
        found = skew.margins(changes[(changes >= start) & (changes <= stop)], rises)
        note("handoff_des_ck500r_setup_ps", found["setup_s"] * 1e12)
        note("handoff_des_ck500r_hold_ps", found["hold_s"] * 1e12)

    for group in (clock_buffer, divider_outputs, mux_handoff, deserialiser):
        try:
            group()
        except (ValueError, KeyError) as error:
            print(f"not measured ({group.__name__}): {error}", flush=True)
    return figures


def after_step_too_small(error, text, folder, header, netlist, stop):
    """The lane's result after ngspice stopped its transient on a time step too small; any other failure raises.

    At slow the transient reached its stop time and then failed on a last step of 1e-23 s, with every
    point written, so a run that stopped within an output step of its end is complete. A run that
    stopped earlier runs once more at half the largest step, which only tightens it.
    """
    stopped = spice.step_too_small(folder / "lane.log")
    if stopped is None:
        raise error
    written = waves.read(folder / "lane.txt")["time"][-1] if (folder / "lane.txt").exists() else 0.0
    if abs(stopped - stop) <= LAST_STEP and written >= stop - LAST_STEP:
        print(f"the lane's transient stopped on a time step too small at its stop time, {stop:.6g} s, with every "
              f"point written", flush=True)
        return {}
    print(f"the lane's transient stopped on a time step too small at {stopped:.6g} s, before its stop at "
          f"{stop:.6g} s; running it again at half its largest step", flush=True)
    return spice.converged(spice.halved_step(text), folder, "lane", header, netlist)


def lane_starts(deck, nodeset, folder, header, netlist):
    """Ways to start the lane deck, in turn, each as (description, deck text).

    On extracted cells the lane starts from the operating point of the same deck on the schematics,
    whose node voltages are mapped by name onto the extracted nets, because the extracted lane's own
    starts fail at most corners. Then come its own two starts (with and without the rails' nodeset),
    and nodesets of every node from operating points that ngspice finds more easily: the lane with
    its rppd resistors as ideal resistors of their typical value, the lane with a short transient
    operating point (whose end is near the operating point though the package has not settled), and
    the lane without its shorted dummies (which carry no current, so every other node has the same
    operating point). Each of those is solved with the rails' nodeset and then without it, first with
    the receive copy ramped in as the lane has it and then with the copy whole from the start, and
    the lane is started from every one that converges until the lane converges too.
    """
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder.parent / "channel.spice", folder / "channel.spice")
    cells = spice.netlist_cells(netlist)
    text = Path(netlist).read_text()

    # Solve the easier decks with the rails' nodeset first at every corner, and with the receive copy
    # whole from the start last. With the receive die's damped rail the extracted lane at typical
    # failed from the schematics' point without the rails' nodeset and converged from the point with
    # it, at slow only the point without it exists, and at slow_cold only the points with the whole
    # copy exist.
    def nodeset_from(name, source, optran=False):
        for copy_ramp in (True, False):
            for rails in (True, False):
                lane = deck(rails, copy_ramp)
                label = (f"{'with' if rails else 'without'} the rails' nodeset"
                         f"{'' if copy_ramp else ', the receive copy whole'}")
                print(f"solving the lane's operating point with {name}, {label}", flush=True)
                voltages = spice.converged(spice.operating_point_deck(lane, optran), folder, "start", header, source)
                if voltages is not None:
                    yield (f"from the operating point with {name}, {label}",
                           spice.with_nodeset(deck(False), spice.mapped_nodeset(voltages, lane, cells)))

    schematic, nominal_schematic = spice.schematic_netlists(folder)
    if spice.drawn_cells(cells, spice.netlist_cells(schematic)):
        yield from nodeset_from("the schematics", schematic)
        yield from nodeset_from("the schematics' rppd as ideal resistors", nominal_schematic)
    for rails in (nodeset, not nodeset):
        yield f"{'with' if rails else 'without'} the rails' nodeset", deck(rails)

    nominal = folder / "nominal.spice"
    nominal.write_text(spice.nominal_resistors(text))
    yield from nodeset_from("ideal resistors", nominal)
    yield from nodeset_from("a short transient", netlist, optran=True)
    without_dummies = spice.without_shorted_devices(text)
    if without_dummies != text:
        (folder / "without_dummies.spice").write_text(without_dummies)
        yield from nodeset_from("its shorted dummies taken out", folder / "without_dummies.spice")


def supply_domains(data, vdd, vddq):
    """Energy map of the lane: each probed branch with its rail voltage and the share charged to one wire.

    Every branch of the deck must be probed, and every probe must belong to exactly one of the
    data path, the clock path and the other wires, so a dropped or unknown rail raises.
    """
    groups = {"data": lane_deck.DATA_SUPPLIES, "clock": lane_deck.CLOCK_SUPPLIES,
              "other wires": lane_deck.OTHER_SUPPLIES}
    for net in lane_deck.LANE_SUPPLIES:
        owners = [name for name, members in groups.items() if net in members]
        if len(owners) != 1:
            raise ValueError(f"supply {net} belongs to {len(owners)} groups ({', '.join(owners) or 'none'})")
    for name, members in groups.items():
        unknown = [net for net in members if net not in lane_deck.LANE_SUPPLIES]
        if unknown:
            raise ValueError(f"the {name} group names {', '.join(unknown)}, which the lane does not supply")
    probes = {key[3:-1] for key in data if key.startswith("i(v") and key.endswith(")")}
    missing = sorted(set(lane_deck.LANE_SUPPLIES) - probes)
    extra = sorted(probes - set(lane_deck.LANE_SUPPLIES))
    if missing:
        raise ValueError(f"no current for supply {', '.join(missing)}")
    if extra:
        raise ValueError(f"current of {', '.join(extra)}, which is no supply of the lane")

    volts = {"vdd": vdd, "vddq": vddq}
    shares = {**{net: 1.0 for net in lane_deck.DATA_SUPPLIES}, **{net: 1 / 16 for net in lane_deck.CLOCK_SUPPLIES}}
    return {net: (volts[lane_deck.LANE_SUPPLIES[net]], data[f"i(v{net})"], share) for net, share in shares.items()}


def measure_lane(data, sent, timing, vdd, vddq, model_eye=None):
    """Lane figures from its waveforms; a figure that cannot be measured is left out and named.

    model_eye(victim_start, threshold, height_mv, width_ui), when given, returns the model's pattern eye
    of the same bits and its agreement with the transistor eye.
    """
    time = data["time"]
    ui = timing.ui
    first = 8 * PREAMBLE_WORDS
    window = {}
    figures = {}

    def note(name, value):
        figures[name] = float(value)
        report(name, value)

    def received_bits():
        strobes = edges.crossings(time, data["v(ck250r)"], vdd / 2, "rise")
        strobes = strobes[strobes > timing.reset_release]
        if strobes.size == 0:
            raise ValueError("ck250r does not rise after reset release")
        captured = np.array([[bits.sample(time, data[f"v(r{n})"], [instant], vdd / 2)[0] for n in range(8)]
                             for instant in strobes])
        result = bits.compare_stream(bits.words_to_stream(captured), sent.victim, first, ALIGN_BITS)
        note("bit_errors", result["errors"])
        note("bits_compared", result["compared"])

    def transmit_window():
        window["tx"], _ = pad_window(time, data["v(txpad)"], vddq / 4, sent.victim, first, timing)
        note("startup_bits", window["tx"] / ui)

    def pad_eye():
        vref = float(np.mean(data["v(vref)"][time > timing.ck250_first_rise]))
        start, pad_bits = pad_window(time, data["v(rxpad)"], vref, sent.victim, first, timing)
        window["rx"] = start
        mask = (time >= start - ui) & (time <= start + (COMPARED_BITS + 0.5) * ui)
        opening = eye.measure(time[mask], data["v(rxpad)"][mask], ui, start, pad_bits, vref)
        note("eye_height_mv", opening["height_v"] * 1e3)
        note("eye_margin_vref_mv", opening["margin_v"] * 1e3)
        note("eye_width_ui", opening["width_ui"])
        window["vref"] = vref

    def model_agreement():
        if model_eye is None:
            return
        figures_model = model_eye(window["tx"] - first * ui, window["vref"], figures["eye_height_mv"],
                                  figures["eye_width_ui"])
        for name, value in figures_model.items():
            note(name, value)

    def clock_edges():
        start, stop = window["rx"], window["rx"] + COMPARED_BITS * ui + 1e-9
        clocks = {clock: data[f"v({clock})"] for clock in ("ckrx", "ckrxb")}
        result, _ = skew.slicer_offsets(time, data["v(sl)"] - data["v(slb)"], clocks, vdd / 2, start, stop, ui)
        for clock, offset in result["slicers"].items():
            note(f"clock_offset_{clock}_ps", offset["worst_s"] * 1e12)
        note("clock_offset_ps", result["worst_s"] * 1e12)

    def slicer_clocks():
        start, stop = window["rx"], window["rx"] + COMPARED_BITS * ui + 1e-9
        duty, spacing = cktrim.slicer_clock_errors(time, data["v(ckrx)"], data["v(ckrxb)"], vdd / 2, start, stop, ui)
        note("ckrx_duty_error_ps", abs(duty) * 1e12)
        note("ckrxb_spacing_error_ps", abs(spacing) * 1e12)

    def receive_skew():
        start = window["rx"]
        cref = float(np.mean(data["v(cref)"][time > timing.ck250_first_rise]))
        pad = edges.crossings(time, data["v(rxpad)"], window["vref"], "both")
        padc = edges.crossings(time, data["v(rxpadc)"], cref, "rise")
        slicer = edges.crossings(time, data["v(sl)"] - data["v(slb)"], 0.0, "both")
        ckrx = edges.crossings(time, data["v(ckrx)"], vdd / 2, "rise")
        pad = pad[(pad >= start) & (pad < start + COMPARED_BITS * ui)]
        slicer = slicer[(slicer >= start) & (slicer < start + COMPARED_BITS * ui)]
        for name, value in receive_timing(pad, padc, slicer, ckrx, ui).items():
            note(name, value)

    def supply_energy():
        start = window["tx"]
        domains = supply_domains(data, vdd, vddq)
        note("energy_pj_per_bit", energy.per_bit(time, domains, start, start + COMPARED_BITS * ui,
                                                 COMPARED_BITS) * 1e12)
        for net, joules in energy.per_supply(time, domains, start, start + COMPARED_BITS * ui).items():
            note(f"energy_{net}_pj_per_bit", joules / COMPARED_BITS * 1e12)

    def supply_noise():
        start = window["tx"]
        inside = (time >= start) & (time <= start + COMPARED_BITS * ui)
        for rail, ground in lane_deck.RAIL_NOISE.items():
            level = data[f"v({rail})"] - (data[f"v({ground})"] if ground != "0" else 0.0)
            if not inside.any():
                raise ValueError("no samples inside the compared window")
            note(f"{rail}_noise_mv", (level[inside].max() - level[inside].min()) * 1e3)

    # each group stands alone, so that one closed measurement does not hide the others
    for group in (received_bits, transmit_window, pad_eye, model_agreement, clock_edges, slicer_clocks,
                  receive_skew, supply_energy, supply_noise):
        try:
            group()
        except (ValueError, KeyError) as error:
            print(f"not measured ({group.__name__}): {error}", flush=True)
    return figures


def pad_window(time, values, threshold, sent, first, timing):
    """Start of the compared bits at a pad, and those bits, found by sampling at the pad's own centres."""
    crossings = edges.crossings(time, values, threshold, "both")
    crossings = crossings[crossings > timing.reset_release]
    ui = timing.ui
    phase = edges.phase(crossings, ui)
    boundaries = phase + ui * np.arange(np.ceil((timing.reset_release - phase) / ui), (time[-1] - phase) // ui - 1)
    decisions = bits.sample(time, values, boundaries + ui / 2, threshold)
    located = bits.locate(decisions, sent, first, COMPARED_BITS)
    if located["errors"] > COMPARED_BITS // 4:
        raise ValueError(f"the sent bits are not at the pad: the best window has {located['errors']} errors "
                         f"in {COMPARED_BITS}")
    window = np.asarray(sent[first:first + COMPARED_BITS])
    return float(boundaries[located["start"]]), window


def source_commit():
    """Commit of the sources that this run simulates, marked when the tree has changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit}-modified" if changed else commit


def main(mode, max_step=lane_deck.LANE_MAX_STEP, trtol=lane_deck.LANE_TRTOL, ideal=(), rate=rates.DEFAULT,
         divider="q"):
    if rate != rates.DEFAULT and mode != "lane":
        raise ValueError(f"the block decks run at {rates.DEFAULT.name} Gb/s only, so {mode} takes no other rate")
    if divider != "q" and mode != "lane":
        raise ValueError(f"only the lane takes another divider phase, not {mode}")
    header, netlist, name, workdir = spice.environment()
    corner = spice.corner_values(name)
    spice.check_header(header.read_text(), corner)
    table, measured, trained = codes(header, netlist, workdir, corner, rate)
    print(f"source commit: {source_commit()}", flush=True)
    if rate != rates.DEFAULT:
        print(f"bit rate {rate.name} Gb/s: UI {rate.ui * 1e12:g} ps, forwarded clock {1e-9 / rate.period:g} GHz, "
              f"logic clocks {1e-6 / (16 * rate.ui):g} and {1e-6 / (8 * rate.ui):g} MHz", flush=True)
    print(f"{mode} at {name}: vdd {corner['vdd']} V, vddq {corner['vddq']} V, from {corner['source']}; "
          f"codes pu {table['pu']} pd {table['pd']} t {table['t']} vref {table['vref']}", flush=True)
    for group in (BLOCKS if mode == "blocks" else (mode,) if mode in GROUPS else ()):
        run_unit_decks(header, netlist, workdir, table, GROUPS[group])
        if group == "blocks":
            run_return_loss(header, netlist, workdir, table)
            report_model(measured, table, trained)
        if mode == "txblocks":
            run_launch(header, netlist, workdir, table, corner["vdd"], corner["vddq"])
        if mode == "rxblocks":
            run_receive(header, netlist, workdir, table, corner["vdd"], corner["vddq"])
    if mode == "lane":
        # No block bench runs at another rate, so the lane prints the model's eyes at that rate itself.
        # The logic's bring-up time is left out, because its bench clocks the logic at 2 Gb/s.
        if rate != rates.DEFAULT:
            report_eyes(measured, table)
            for code in calibrate.CODES:
                report(f"{code}_code", table[code])
        if divider != "q":
            print(f"transmit divider and its reset release on ck1g {divider.upper()}, inverted", flush=True)
        timing = run_launch(header, netlist, workdir, table, corner["vdd"], corner["vddq"], rate.ui, divider)
        if not (math.isclose(max_step, lane_deck.LANE_MAX_STEP) and math.isclose(trtol, lane_deck.LANE_TRTOL)):
            print(f"lane time step: at most {max_step * 1e12:g} ps, trtol {trtol:g}", flush=True)
        if ideal:
            dies = " and ".join(die for die, ground in IDEAL_DIES.items() if ground in ideal)
            print(f"lane rails: ideal sources on the {dies} die, no power network there", flush=True)
        run_lane(header, netlist, workdir, table, timing, corner, measured, max_step, trtol, ideal, divider)
        report("lane_cpu_s", sum(spice.CPU_SECONDS.values()))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="transistor benches of the lane")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--max-step-ps", type=float, default=lane_deck.LANE_MAX_STEP * 1e12,
                        help="the lane's largest time step in ps")
    parser.add_argument("--trtol", type=float, default=lane_deck.LANE_TRTOL, help="the lane's trtol (ngspice's own is 7)")
    parser.add_argument("--ideal-rails", nargs="?", const="both", choices=("both", *IDEAL_DIES),
                        help="the lane on ideal supplies, on both dies or on the one named, without its power network")
    parser.add_argument("--rate", choices=tuple(rates.RATES), default=rates.DEFAULT.name,
                        help="bit rate a wire in Gb/s (the lane mode only)")
    parser.add_argument("--divider-phase", choices=tuple(lane_deck.DIVIDER_CLOCKS), default="q",
                        help="ck1g phase, inverted, of the transmit divider and its reset release (q as built)")
    arguments = parser.parse_args()
    if arguments.ideal_rails is None:
        grounds = ()
    elif arguments.ideal_rails == "both":
        grounds = tuple(IDEAL_DIES.values())
    else:
        grounds = (IDEAL_DIES[arguments.ideal_rails],)
    try:
        main(arguments.mode, arguments.max_step_ps * 1e-12, arguments.trtol, grounds, rates.rate(arguments.rate),
             arguments.divider_phase)
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        sys.exit(f"lane.py {arguments.mode}: {error}")
