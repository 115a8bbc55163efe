"""Transistor lane deck writer"""

import math
from dataclasses import dataclass, field

from model import rates

UI = rates.DEFAULT.ui
PERIOD = 2 * UI
WORD = 8 * UI
CLOCK_EDGE = 60e-12

CODE_BITS = 7
REPLICAS = 15
COPY_RAMP = 1e-9
TRIM_BITS = 5

# The lane's largest step. At 25 ps the ckrx duty error read 0.5 to 0.8 ps off a 5 ps run, more than a
# tenth of its margin, and at 10 ps it reads within 0.1 ps (doc/lane_checks.md).
LANE_MAX_STEP = 10e-12
LANE_TRTOL = 25

# Organic package. Each rail and die ground reaches the package planes through its own group of
# bumps, and each rail's plane reaches the board through a group of balls behind the package's
# decoupling capacitors. The ground plane is the channel's reference, node 0.
BALLS = (300e-12, 20e-3)
PACKAGE_DECAP = (100e-9, 100e-12, 20e-3)
# One bump with its microvia to the package plane, and the bumps of each group. A 100 um by 300 um
# slice holds two bump sites beside its signal bump at the 100 um pitch, so each die's sixteen
# slices give 32. On the transmit die half go to vss_tx, which returns the drivers' and the clock
# chain's current, and a quarter each to vdd_tx and vddq_tx. On the receive die vss_rx also takes
# half, because it returns the core current and the sixteen terminations' current. vddq_rx feeds
# only the reference strings, about 1 mA of steady current, so two bumps serve it, and the other
# fourteen go to vdd_rx, which carries every preamplifier, limiter, slicer and deserialiser of the
# bus and the clock receiver. Like bumps are taken to divide the group's inductance, which ignores
# their mutual inductance at 100 um.
BUMP = (100e-12, 20e-3)
BUMP_COUNTS = {"vss_tx": 16, "vss_rx": 16, "vdd_tx": 8, "vddq_tx": 8, "vdd_rx": 14, "vddq_rx": 2}
# On-die grid: the strap from a slice to the rail's bumps; wires in parallel divide it
GRID_RESISTANCE = 0.3
# MIM decoupling in cap_cmim cells of 20 um by 20 um, 0.6 pF each
DECAP_CELL = "cap_cmim w=20u l=20u"


@dataclass
class Timing:
    """Bench instants, from the launch deck of the same corner, and the unit interval."""
    reset_release: float = 5e-9
    ck250_first_rise: float = 12e-9
    tx_grid: float = 0.0
    edge: float = 175e-12
    stop: float = 110e-9
    ui: float = UI

    @property
    def word(self):
        return 8 * self.ui


@dataclass
class Stimulus:
    """Bits sent on the victim and the neighbours."""
    victim: list
    neighbour_a: list = field(default_factory=list)
    neighbour_b: list = field(default_factory=list)
    others: list = field(default_factory=list)


def code_bits(code, width=CODE_BITS):
    """The bits of a code, LSB first."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} is outside 0..{2 ** width - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


def tie(bits, high, low="vss"):
    """Nets of a static code, tied to a supply."""
    return " ".join(high if bit else low for bit in bits)


def pwl_bits(bits, start, period, edge, low, high):
    """PWL text of a bit sequence with linear edges at each bit boundary."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = start + index * period
            points.append((instant - edge / 2, bits[index - 1]))
            points.append((instant + edge / 2, bits[index]))
    text = []
    for instant, bit in points:
        level = high if bit else low
        text.append(f"{instant:.4e} {level}")
    return " ".join(text)


def bit_source(name, plus, minus, text):
    """B source on a PWL text, held at its last level by a point at 1 s.

    A PWL source makes every corner a time-step breakpoint, while a B source's pwl sets none and
    extrapolates its last segment, hence the last point.
    """
    values = text.split()
    values += ["1", values[-1]]
    return f"b{name} {plus} {minus} v=pwl(time, {', '.join(values)})"


def clock_sources(ui=UI):
    """Bench ck1g I and Q (1 GHz at 2 Gb/s), CML levels through 50 ohm, each crossing mid-swing where a 60 ps edge would."""
    period = 2 * ui
    lines = [f"* bench {1e-9 / period:g} GHz quadrature clock, CML levels through 50 ohm",
             "* Sine waves rather than pulses, because every corner of a pulse is a time-step breakpoint, and",
             "* sixteen a nanosecond cost the lane an eighth of its CPU time."]
    phases = {"ckip": 0.0, "ckin": ui, "ckqp": ui / 2, "ckqn": 1.5 * ui}
    for net, delay in phases.items():
        phase = -360 * (delay + CLOCK_EDGE / 2) / period
        lines.append(f"v{net} {net}_s 0 sin({{vdd-0.275}} 0.275 {1 / period:.6g} 0 0 {phase:.4f})")
        lines.append(f"r{net} {net}_s {net} 50")
    return lines


def reset_source(net, release):
    """Bench reset, asserted from power-up and released with a real edge."""
    return [f"vrst_{net} {net}_s 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 100e-12:.4e} 0)",
            f"rrst_{net} {net}_s {net} 100"]


def word_sources(bits, timing, words):
    """Bench stand-in for the transmit gearbox: d0..d7, changing midway between ck250 rises."""
    lines = ["* bench words on d0..d7 (the gearbox's place), CMOS levels through 100 ohm"]
    change = timing.ck250_first_rise - timing.word / 2
    for lane_bit in range(8):
        column = [bits[8 * word + lane_bit] for word in range(words)]
        text = pwl_bits(column, change, timing.word, 100e-12, 0, "{vdd}")
        lines.append(bit_source(f"d{lane_bit}", f"d{lane_bit}_s", "0", text))
        lines.append(f"rd{lane_bit} d{lane_bit}_s d{lane_bit} 100")
    return lines


def neighbour_sources(stimulus, timing, codes):
    """Neighbours as 50 ohm Thevenin sources on the 0.4 V swing, with pads at both ends and terminations."""
    term = tie(code_bits(codes["t"]), "vdd_rep_rx", "vss_rx")
    lines = ["* neighbours: 50 ohm Thevenin sources, 0 to vddq, driver's edge, on the other wires' rails"]
    for name, bits in (("na", stimulus.neighbour_a), ("nb", stimulus.neighbour_b)):
        text = pwl_bits(bits, timing.tx_grid, timing.ui, timing.edge / 0.8, 0, "{vddq}")
        lines += [bit_source(name, f"{name}_s", "vss_tx", text),
                  f"r{name}_near {name}_s {name}_near 50",
                  f"xpad_{name}_near {name}_near vdd_rep_tx vss_tx pad_esd",
                  f"xpad_{name}_far {name}_far vdd_rep_rx vss_rx pad_esd",
                  f"xterm_{name} {name}_far {term} vdd_rep_rx vss_rx rx_term"]
    return lines


def gate_drive(bits, start, period, edge, high):
    """PWL text of a leg's gate that is on for bit 1: it turns off over the edge before a bit
    boundary and on over the edge after it, so that the two legs it drives never conduct together."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            instant = start + index * period
            points += [(instant - edge, 1), (instant, 0)] if bits[index - 1] else [(instant, 0), (instant + edge, 1)]
    return " ".join(f"{instant:.4e} {high if level else 0}" for instant, level in points)


def other_drivers(bits, timing, codes):
    """The other fifteen wires: their drivers' vddq current and their slices' core current.

    tx_driver and tx_predrv take no mult, and ngspice replaces rather than multiplies the m of
    devices inside a subcircuit, so the legs are instantiated directly with their units scaled.
    Their gates switch in one pattern of their own from 10 ohm, break before make, and their pads
    see fifteen pads' capacitance and fifteen 50 ohm lines. The pull-up legs leave out the driver's
    code devices, about 1 kohm of a unit's 7 kohm, so they pull about 15% harder than the drivers
    and their vddq current errs high. The slices' core current is the data
    slice's own, drawn fifteen times from their branch, so every serialiser, converter, pre-driver
    and gate driver of the bus switches with the victim's bits.
    """
    up_units = REPLICAS * (85 + codes["pu"])
    down_units = REPLICAS * (85 + codes["pd"])
    # Hold the gate ramp within 0.45 UI, so that a leg that turns on for one bit turns fully on before it
    # turns off. The 219 ps ramp of a 175 ps edge fits at 2 Gb/s and not at 2.5 Gb/s.
    edge = min(timing.edge / 0.8, 0.45 * timing.ui)
    up = gate_drive(bits, timing.tx_grid, timing.ui, edge, "{vdd}")
    down = gate_drive([1 - bit for bit in bits], timing.tx_grid, timing.ui, edge, "{vdd}")
    return [f"* the other {REPLICAS} drivers, switching together",
            bit_source("others_up", "others_up_s", "vss_tx", up),
            "rothers_up others_up_s others_up 10",
            bit_source("others_down", "others_down_s", "vss_tx", down),
            "rothers_down others_down_s others_down 10",
            f"xothers_up vddq_rep others_up others_pad vss_tx tx_driver_up units={up_units}",
            f"xothers_down others_down vdd_rep_tx others_pad vss_tx tx_driver_down units={down_units}",
            f"cothers_pad others_pad vss_tx {REPLICAS * 200e-15:.4g}",
            f"rothers_line others_pad 0 {50 / REPLICAS:.4g}",
            f"* the other {REPLICAS} slices' core current",
            f"fslices vdd_rep_tx vss_tx vcells {REPLICAS}"]


# ck1g phase, as (inp, inn), that clocks the divider and its reset release: inverted Q as built, or
# inverted I, half a UI earlier, as a trial of the hand-off at other rates
DIVIDER_CLOCKS = {"q": ("ckqn", "ckqp"), "i": ("ckin", "ckip")}


# Level of the clock selectors' mode pin at each rate. Low passes ck1g I to the data muxes' buffer and
# Q to the clock mux's, as at 2 Gb/s. High passes Q and inverted I, half a UI later, because at 2.5 Gb/s
# and slow the words would otherwise reach the mux latches on their closing edges.
RATE_SELECT = {"2": "vss", "2.5": "vdd_txc"}


def rate_select(ui):
    """The selectors' mode pin for the rate of a UI; a UI of no rate fails."""
    for name, level in RATE_SELECT.items():
        if math.isclose(rates.rate(name).ui, ui, rel_tol=1e-6):
            return level
    raise ValueError(f"no bit rate has a UI of {ui * 1e12:g} ps")


def transmitter(codes, divider="q", ui=UI):
    """Transmit die at the rate of a UI: clock chain, serialiser, data and clock wires up to the pads."""
    clock = " ".join(DIVIDER_CLOCKS[divider])
    select = rate_select(ui)
    pu = tie(code_bits(codes["pu"]), "vdd_txd")
    pd = tie(code_bits(codes["pd"]), "vdd_txd")
    puc = tie(code_bits(codes["pu"]), "vdd_txc")
    pdc = tie(code_bits(codes["pd"]), "vdd_txc")
    lines = [
        "* select the mux clocks by rate, I and Q at 2 Gb/s, Q and inverted I at 2.5 Gb/s",
        "* Both buffers take a selector, so that the clock wire keeps its half UI after the data.",
        f"xseli ckip ckin ckqp ckqn {select} cksi_p cksi_n vdd_txc vss cml_clksel",
        f"xselq ckqp ckqn ckin ckip {select} cksq_p cksq_n vdd_txc vss cml_clksel",
        "* transmit clock buffers, each with 16 mux clock inputs: I the data muxes, Q the clock mux and dummies",
        "xckbi cksi_p cksi_n ck1i_p ck1i_n vdd_txc vss cml_clkbuf",
        "xckbq cksq_p cksq_n ck1q_p ck1q_n vdd_txc vss cml_clkbuf",
        "* spines of ck1g I and Q, 0.85 mm of TopMetal1 each way from the clock pad (Q's is a dummy)",
        "cw_spine_ip ck1i_p vss 340f",
        "cw_spine_in ck1i_n vss 340f",
        "cw_spine_qp ck1q_p vss 340f",
        "cw_spine_qn ck1q_n vss 340f",
        "* coupling of each spine's two strips, 0.075 fF/um over 1.7 mm less the 16 muxes' 47.4 um, which",
        "* their own wiring holds (drawn pitch, high-capacitance rules)",
        "cc_spine_i ck1i_p ck1i_n 71f",
        "cc_spine_q ck1q_p ck1q_n 71f",
    ]
    lines += [
        "* The other data muxes' clock inputs load the spine from a source of their own, because the data",
        "* slice's whole current, its mux included, is drawn again for the other wires. The Q buffer's",
        "* dummies are clock-path power.",
        "vckload vdd_ckload vss {vdd}",
        f"xldi ck1i_p ck1i_n vdd_ckload vss cml_ckload mult={REPLICAS}",
        f"xldq ck1q_p ck1q_n vdd_txc vss cml_ckload mult={REPLICAS}",
    ]
    lines += [
        "* reset release on a CMOS copy of the divider's clock",
        f"xc2crs {clock} ckrs ckrsb vdd_txc vss cml2cmos",
        "xrsttx ckrs rstin rst_tx vdd_txc vss rst_sync",
        "* divider chain on the inverted Q phase, which centres q0 and q1 on the mux latches",
        "* The divider takes ck1g Q ahead of its buffer, so that the buffer's delay stays out of the launch.",
        f"xdiv {clock} rst_tx d5i_p d5i_n d5q_p d5q_n vdd_txc vss cml_div2",
        "* divider to converters, 25 um each",
        "cw_d5ip d5i_p vss 5f", "cw_d5in d5i_n vss 5f", "cw_d5qp d5q_p vss 5f", "cw_d5qn d5q_n vss 5f",
        "xc2ci d5i_p d5i_n ck500i ck500ib vdd_txc vss cml2cmos drive=6 stage=3",
        "xc2cq d5q_p d5q_n ck500q ck500qb vdd_txc vss cml2cmos drive=6 stage=3",
        "xd250 ck500i rst_tx ck250 ck250b vdd_txc vss cmos_div2",
        "xd125 ck250 rst_tx ck125 ck125b vdd_txc vss cmos_div2",
        "* spines of ck500 I and Q and ck250, 0.85 mm each way, and the other 15 serialisers' clock inputs",
        "cw_ck500i ck500i vss 340f",
        "cw_ck500q ck500q vss 340f",
        "cw_ck250 ck250 vss 340f",
        f"xlds ck250 ck500i ck500q vdd_ckload vss ser_ckload mult={REPLICAS}",
        "* data wire, its cells' current probed by vcells",
        "vcells vdd_txd vdd_cells 0",
        "xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst_tx sq0 sq1 vdd_cells vss ser_cmos8to2",
        "xmux sq0 sq1 ck1i_p ck1i_n sd_p sd_n vdd_cells vss cml_mux2",
        "* mux to converter, 20 um",
        "cw_sdp sd_p vss 4f", "cw_sdn sd_n vss 4f",
        "xc2cd sd_p sd_n sdc sdcb vdd_cells vss cml2cmos",
        "xpre sdc pug pdg vdd_cells vss tx_predrv",
        f"xdrv pug pdg {pu} {pd} txpad vddq_d vdd_cells vss tx_driver",
        "xpadtx txpad vdd_cells vss pad_esd",
        "* clock wire: the same path, mux inputs tied to 1 and 0, clocked on Q",
        "xmuxc vdd_txc vss ck1q_p ck1q_n sc_p sc_n vdd_txc vss cml_mux2",
        "cw_scp sc_p vss 4f", "cw_scn sc_n vss 4f",
        "xc2cc sc_p sc_n scc sccb vdd_txc vss cml2cmos",
        "xprec scc pugc pdgc vdd_txc vss tx_predrv",
        f"xdrvc pugc pdgc {puc} {pdc} txpadc vddq_c vdd_txc vss tx_driver",
        "xpadtxc txpadc vdd_txc vss pad_esd",
    ]
    return lines


def receiver(codes):
    """Receive die: both pads, front ends, clock tree, slicers and deserialiser."""
    term = tie(code_bits(codes["t"]), "vdd_rxd")
    termc = tie(code_bits(codes["t"]), "vdd_rxc")
    vref = tie(code_bits(codes["vref"]), "vdd_rxd")
    lines = [
        "* data wire, its cells' core current probed by vcells_rx",
        "xpadrx rxpad vdd_rxd vss pad_esd",
        f"xterm rxpad {term} vdd_rxd vss rx_term",
        "vcells_rx vdd_rxd vdd_cells_rx 0",
        f"xvref {vref} vref vddq_r vdd_cells_rx vss rx_vref",
        "xpa rxpad vref pa_p pa_n vdd_cells_rx vss rx_preamp",
        "xlim pa_p pa_n lo lob vdd_cells_rx vss rx_limit",
        "xdbuf lo lob sl slb vdd_cells_rx vss rx_dbuf",
        "xsle sl slb ckrx de deb vdd_cells_rx vss rx_slicer",
        "xslo sl slb ckrxb do dob vdd_cells_rx vss rx_slicer",
        "xdes de do ckrx ck500r ck250r rst_rx r0 r1 r2 r3 r4 r5 r6 r7 vdd_cells_rx vss des2to8",
        "* clock wire",
        "xpadrxc rxpadc vdd_rxc vss pad_esd",
        f"xtermc rxpadc {termc} vdd_rxc vss rx_term",
        "xcref rxpadc cref vss rx_clkref",
        f"xtrim {tie(code_bits(codes['trim'], TRIM_BITS), 'vdd_rxc')} cref ckrx ckrxb ck125r dcd vdd_rxc vss rx_cktrim",
        "xpac rxpadc cref pc_p pc_n vdd_rxc vss rx_preamp",
        "xlimc pc_p pc_n lc lcb vdd_rxc vss rx_limit",
        "xtree lc lcb ckrx ckrxb vdd_rxc vss rx_clkbuf",
    ]
    lines += [
        "* The other wires' slicer and deserialiser clock inputs load the tree from a source of their own,",
        "* because the data slice's whole current, its clock inputs included, is drawn again for them.",
        "vckload_rx vdd_ckload_rx vss {vdd}",
        f"xlde ckrx vdd_ckload_rx vss rx_ckload mult={REPLICAS}",
        f"xldo ckrxb vdd_ckload_rx vss rx_ckload mult={REPLICAS}",
        f"xldd ckrx ck500r ck250r vdd_ckload_rx vss des_ckload mult={REPLICAS}",
    ]
    lines += [
        "* receive reset release and dividers on ckrx",
        "xrstrx ckrx rstin rst_rx vdd_rxc vss rst_sync",
        "xdr500 ckrx rst_rx ck500r ck500rb vdd_rxc vss cmos_div2",
        "xdr250 ck500r rst_rx ck250r ck250rb vdd_rxc vss cmos_div2",
        "xdr125 ck250r rst_rx ck125r ck125rb vdd_rxc vss cmos_div2",
        "* spines of ck500r and ck250r, 0.85 mm each way",
        "cw_ck500r ck500r vss 340f",
        "cw_ck250r ck250r vss 340f",
    ]
    return lines


def other_receivers(ramp=True):
    """The other fifteen receive slices' core current, the data slice's own drawn fifteen times more.

    Every preamplifier, limiter, rx_dbuf, slicer pair, deserialiser and reference of the bus then
    switches with the victim's bits on the receive die's core rail, as the transmit slices do. The
    reference strings' steady 60 uA each from vddq is left out. Without ramp the copy is whole from
    the start, which only an operating point for a nodeset may want.
    """
    share = f"*min(1,time/{COPY_RAMP:g})" if ramp else ""
    return [f"* the other {REPLICAS} receive slices' core current",
            "* The copy ramps in over the first nanosecond, long before the reset release, because with the",
            "* copy in place the lane's operating point failed at typical even from a converged nodeset.",
            f"bslices_rx vdd_rep vss i={REPLICAS}*i(vcells_rx){share}"]


SUPPLIES = {"vdd_txc": "vdd", "vdd_txd": "vdd", "vddq_d": "vddq", "vddq_c": "vddq",
            "vdd_rxd": "vdd", "vdd_rxc": "vdd", "vddq_r": "vddq", "vdd_rep": "vdd"}
DATA_SUPPLIES = ("vdd_txd", "vddq_d", "vdd_rxd", "vddq_r")
CLOCK_SUPPLIES = ("vdd_txc", "vddq_c", "vdd_rxc")


def supplies():
    """One source a supply domain, so that each path's energy can be read."""
    lines = ["* supplies, one source a domain", "vvss vss 0 0"]
    for net, value in SUPPLIES.items():
        lines.append(f"v{net} {net} 0 {{{value}}}")
    return lines


LANE_SUPPLIES = {"vdd_txd": "vdd", "vdd_txc": "vdd", "vdd_rep_tx": "vdd", "vddq_d": "vddq", "vddq_c": "vddq",
                 "vddq_rep": "vddq", "vdd_rxd": "vdd", "vdd_rxc": "vdd", "vdd_rep_rx": "vdd", "vddq_r": "vddq"}
OTHER_SUPPLIES = ("vdd_rep_tx", "vddq_rep", "vdd_rep_rx")
DIE_GROUNDS = ("vss_tx", "vss_rx")

# rail: (supply, die ground, {branch: (wires, decoupling cells a wire)})
# A slice of 100 um by 300 um holds 44 cells under TopMetal1 (60% of its area): 28 on vdd
# (16.8 pF) and 16 on vddq (9.6 pF). The clock path holds 64 cells (38 pF) along its spine.
# Of the 16 vddq cells of a transmit slice, 12 are damped in decap_vddq, and of the 28 vdd cells of
# a slice on either die (and of each clock path's 64) 20 in decap_vdd, which adds no area.
RAILS = {
    "vdd_tx": ("vdd", "vss_tx", {"vdd_txd": (1, 8), "vdd_txc": (1, 44), "vdd_rep_tx": (REPLICAS, 8)}),
    "vddq_tx": ("vddq", "vss_tx", {"vddq_d": (1, 4), "vddq_c": (1, 4), "vddq_rep": (REPLICAS, 4)}),
    "vdd_rx": ("vdd", "vss_rx", {"vdd_rxd": (1, 8), "vdd_rxc": (1, 44), "vdd_rep_rx": (REPLICAS, 8)}),
    "vddq_rx": ("vddq", "vss_rx", {"vddq_r": (1, 16)}),
}
# damped decoupling cell of each wire, by rail
DAMPED_DECAP = {"vddq_tx": "decap_vddq", "vdd_tx": "decap_vdd", "vdd_rx": "decap_vdd"}
TRANSMIT_NETS = {"vss": "vss_tx", "vdd_rep": "vdd_rep_tx"}
RECEIVE_NETS = {"vss": "vss_rx", "vdd_rep": "vdd_rep_rx"}


def power_network(nodeset=True, grounds=DIE_GROUNDS):
    """Board supplies, package, on-die grid and MIM decoupling, one ground return a die.

    Each branch draws through a zero-volt probe named after it, so that i(vBRANCH) is that
    branch's current, drawn from the rail as from a supply. Only the dies of grounds are built.
    """
    capacitance, inductance, resistance = PACKAGE_DECAP
    rails = {rail: entry for rail, entry in RAILS.items() if entry[1] in grounds}
    lines = ["* die grounds, each through its own bumps to the package ground plane"]
    for ground in grounds:
        lines += [f"lbump_{ground} 0 {ground}_bump {BUMP[0] / BUMP_COUNTS[ground]:.4g}",
                  f"rbump_{ground} {ground}_bump {ground} {BUMP[1] / BUMP_COUNTS[ground]:.4g}"]
    for rail, (supply, ground, branches) in rails.items():
        lines += [f"* {rail}: board source, balls, package plane and decoupling, bumps, grid strap of each branch",
                  f"vboard_{rail} {rail}_board 0 {{{supply}}}",
                  f"lball_{rail} {rail}_board {rail}_ball {BALLS[0]:.4g}",
                  f"rball_{rail} {rail}_ball {rail}_plane {BALLS[1]:.4g}",
                  f"cpkg_{rail} {rail}_plane {rail}_esr {capacitance:.4g}",
                  f"rpkg_{rail} {rail}_esr {rail}_esl {resistance:.4g}",
                  f"lpkg_{rail} {rail}_esl 0 {inductance:.4g}",
                  f"lbump_{rail} {rail}_plane {rail}_bump {BUMP[0] / BUMP_COUNTS[rail]:.4g}",
                  f"rbump_{rail} {rail}_bump {rail} {BUMP[1] / BUMP_COUNTS[rail]:.4g}"]
        for branch, (wires, cells) in branches.items():
            lines += [f"v{branch} {branch}_strap {rail} 0",
                      f"rgrid_{branch} {branch}_strap {branch} {GRID_RESISTANCE / wires:.4g}",
                      f"xdecap_{branch} {branch} {ground} {DECAP_CELL} m={wires * cells}"]
            if rail in DAMPED_DECAP:
                lines.append(f"xdamped_{branch} {branch} {ground} {DAMPED_DECAP[rail]} slices={wires}")

    # Start the operating point with every rail at its supply and each die ground at 0 V, because
    # the fast lane's gmin and source stepping fail on the latches with some decoupling counts.
    if not nodeset:
        return lines
    levels = {ground: "0" for ground in grounds}
    for rail, (supply, ground, branches) in rails.items():
        levels.update({net: f"{{{supply}}}" for net in (rail, *branches)})
    lines.append(".nodeset " + " ".join(f"v({net})={level}" for net, level in levels.items()))
    return lines


def ideal_rails(grounds=DIE_GROUNDS):
    """Every branch as a source on its die ground, and the grounds on node 0, each through 1 mohm.

    KLU stops with "out of memory" when the rails are bare sources, hence the 1 mohm.
    """
    lines = ["* ideal rails and die grounds, in place of the power network"]
    lines += [f"rgnd_{ground} {ground} 0 1m" for ground in grounds]
    for supply, ground, branches in RAILS.values():
        if ground not in grounds:
            continue
        for branch in branches:
            lines += [f"v{branch} {branch}_source {ground} {{{supply}}}", f"r{branch} {branch}_source {branch} 1m"]
    return lines


def on_die(lines, nets):
    """Lines of one die with its own ground and rails: whole net names replaced, comments kept."""
    moved = []
    for line in lines:
        if line.startswith("*"):
            moved.append(line)
            continue
        moved.append(" ".join(nets.get(token, token) for token in line.split()))
    return moved


def solver(trtol=LANE_TRTOL):
    """Solver options of the transistor decks."""
    return ["* KLU, because the default Sparse 1.3 solver moved single pad and clock edges by up to 42 ps against",
            "* both KLU and gear integration, which agreed within 6 ps. With trtol 25 in place of 7, KLU stays",
            "* within 4.4 ps of gear and takes 44% fewer iterations than the Sparse deck.",
            f".option klu trtol={trtol:g}"]


def save_and_run(vectors, stop, step, datafile, max_step=25e-12):
    """Control block: transient, then the waveforms the measurements need."""
    names = " ".join(vectors)
    return [".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"save {names}",
            f"tran {step:.3e} {stop:.4e} 0 {max_step:.3e}",
            f"wrdata {datafile} {names}",
            ".endc"]


LANE_VECTORS = ("v(txpad)", "v(txpadc)", "v(rxpad)", "v(rxpadc)", "v(vref)", "v(cref)", "v(sl)", "v(slb)",
                "v(ckrx)", "v(ckrxb)", "v(ck250)", "v(ck250r)", "v(de)", "v(do)")
# rail and ground pairs whose noise the lane prints
RAIL_NOISE = {"vddq_d": "vss_tx", "vdd_txd": "vss_tx", "vdd_txc": "vss_tx", "vdd_rxd": "vss_rx",
              "vdd_rxc": "vss_rx", "vddq_r": "vss_rx", "vss_tx": "0", "vss_rx": "0"}


# clock path nets that the block decks measure at 2 Gb/s, saved by the lane at other rates
CLOCK_PATH_VECTORS = ("v(ck1i_p)", "v(ck1i_n)", "v(sq0)", "v(sq1)", "v(ck500i)", "v(ck500q)", "v(ck500r)")


def lane_vectors(extra=()):
    """Every vector that measure_lane reads, and the extra ones."""
    vectors = list(LANE_VECTORS) + [f"v(r{n})" for n in range(8)]
    vectors += [f"i(v{net})" for net in LANE_SUPPLIES]
    vectors += [f"v({net})" for net in RAIL_NOISE if f"v({net})" not in vectors]
    return vectors + [vector for vector in extra if vector not in vectors]


def lane_deck(title, codes, stimulus, timing, channel_file, words, step=1e-12, max_step=LANE_MAX_STEP, nodeset=True,
              trtol=LANE_TRTOL, ideal=(), copy_ramp=True, vectors=(), divider="q"):
    """Whole transistor lane: victim and clock wires, both dies on their supplies, neighbours as bench sources.

    The dies whose grounds are in ideal sit on ideal sources, so that their own supply noise can be
    taken out, and the others on the power network. copy_ramp=False leaves the receive copy whole
    from the start. vectors are saved beside those that measure_lane reads, and divider names the
    ck1g phase of the divider (DIVIDER_CLOCKS).
    """
    unknown = set(ideal) - set(DIE_GROUNDS)
    if unknown:
        raise ValueError(f"no die has the ground {', '.join(sorted(unknown))}")
    lines = [title, f".include {channel_file}"]
    lines += solver(trtol)
    if ideal:
        lines += ideal_rails(tuple(ideal))
    networked = tuple(ground for ground in DIE_GROUNDS if ground not in ideal)
    if networked:
        lines += power_network(nodeset, networked)
    lines += clock_sources(timing.ui)
    lines += reset_source("rstin", timing.reset_release)
    lines += word_sources(stimulus.victim, timing, words)
    lines += on_die(transmitter(codes, divider, timing.ui), TRANSMIT_NETS)
    lines += other_drivers(stimulus.others, timing, codes)
    lines += ["* package: victim between two switching neighbours, clock wire between ground wires",
              "xchan txpad na_near nb_near rxpad na_far nb_far channel3",
              "xchanc txpadc rxpadc channel1"]
    lines += neighbour_sources(stimulus, timing, codes)
    lines += on_die(receiver(codes), RECEIVE_NETS)
    lines += on_die(other_receivers(copy_ramp), RECEIVE_NETS)
    lines += save_and_run(lane_vectors(vectors), timing.stop, step, "lane.txt", max_step)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def launch_deck(title, codes, stop=30e-9, release=5e-9, ui=UI, divider="q"):
    """Transmitter alone into 50 ohm loads: clock chain phase and launch grid."""
    timing = Timing(reset_release=release, ui=ui)
    pattern = [0, 1] * 4
    lines = [title]
    lines += solver()
    lines += supplies()
    lines += clock_sources(ui)
    lines += reset_source("rstin", release)
    lines += ["* static word 01010101, so that the data wire toggles every UI"]
    for lane_bit, bit in enumerate(pattern):
        level = "{vdd}" if bit else "0"
        lines.append(f"vd{lane_bit} d{lane_bit}_s 0 {level}")
        lines.append(f"rd{lane_bit} d{lane_bit}_s d{lane_bit} 100")
    lines += transmitter(codes, divider, ui)
    lines += ["* 50 ohm line loads in place of the channel", "rload txpad 0 50", "rloadc txpadc 0 50"]
    vectors = ["v(txpad)", "v(txpadc)", "v(ck250)", "v(ck125)", "v(ck500i)", "v(ck500q)", "v(ckrs)",
               "v(rst_tx)", "v(sq0)", "v(sq1)", "v(ck1i_p)", "v(ck1i_n)", "v(pug)", "v(pdg)"]
    lines += save_and_run(vectors, stop, 1e-12, "launch.txt")
    lines.append(".end")
    return "\n".join(lines) + "\n", timing


def receive_deck(title, codes, bits, channel_file, start, stop, edge=175e-12, ui=UI):
    """Receiver alone: PRBS data through the channel at the data pad, the forwarded clock at the clock pad.

    Both wires are driven at the transmit end by 50 ohm sources from 0 to vddq with linear edges of
    edge (10 to 90%). Data changes at start plus whole UIs and the clock edges fall midway between.
    """
    lines = [title, f".include {channel_file}"]
    lines += ["* a 1 Tohm shunt at every node, without which the operating point fails at every corner",
              ".option rshunt=1e12"]
    lines += supplies()
    lines += ["* data and forwarded clock at the transmit end, 50 ohm Thevenin sources"]
    lines += ["* Both start at mid-level, so that the clock reference begins at the clock wire's mean."]
    count = int((stop - start) / ui) + 2
    clock = [(index + 1) % 2 for index in range(count)]
    for net, pattern, first in (("txpad", bits, start), ("txpadc", clock, start + ui / 2)):
        text = pwl_bits(pattern, first, ui, edge / 0.8, 0, "{vddq}").split(" ", 2)[2]
        lines += [f"v{net} {net}_s 0 pwl(0 {{vddq/2}} {first:.4e} {{vddq/2}} {text})",
                  f"r{net} {net}_s {net} 50"]

    # terminate the quiet neighbours at both ends
    lines += ["* package: data wire between quiet neighbours, clock wire between ground wires",
              "xchan txpad na_near nb_near rxpad na_far nb_far channel3",
              "xchanc txpadc rxpadc channel1",
              "rna_near na_near 0 50", "rna_far na_far 0 50", "rnb_near nb_near 0 50", "rnb_far nb_far 0 50"]

    # keep the front ends, slicers and tree of the lane
    # The deserialiser, its reset and the dividers only load the tree, so one clock load replica
    # stands for them on ckrx, the twenty that rx_clkbuf balances on ckrxb. Each slicer output
    # carries a latch input as a wire estimate.
    # The trim comparator's logic clock comes from the skipped dividers, so it idles low here.
    skipped = ("xdes ", "xrstrx ", "xdr500 ", "xdr250 ", "xdr125 ", "xldd ")
    lines += [line.replace(" ck125r ", " vss ") if line.startswith("xtrim ") else line
              for line in receiver(codes) if not line.startswith(skipped)]
    lines += [f"xldd ckrx vss vss vdd_rep vss des_ckload mult={REPLICAS + 5}",
              "cw_de de vss 3f", "cw_do do vss 3f"]
    vectors = ["v(rxpad)", "v(rxpadc)", "v(vref)", "v(cref)", "v(pa_p)", "v(pa_n)", "v(lo)", "v(lob)",
               "v(sl)", "v(slb)", "v(ckrx)", "v(ckrxb)"]
    vectors += [f"@n.{cell}.xmtail.nsg13_lv_pmos[ids]" for cell in ("xpa", "xlim", "xpac", "xlimc")]
    lines += save_and_run(vectors, stop, 1e-12, "receive.txt")
    lines.append(".end")
    return "\n".join(lines) + "\n"
