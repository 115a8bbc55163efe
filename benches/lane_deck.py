"""Transistor lane deck writer"""

from dataclasses import dataclass, field

UI = 500e-12
PERIOD = 2 * UI
WORD = 8 * UI

CODE_BITS = 7
REPLICAS = 15


@dataclass
class Timing:
    """Bench instants, from the launch deck of the same corner."""
    reset_release: float = 5e-9
    ck250_first_rise: float = 12e-9
    tx_grid: float = 0.0
    edge: float = 175e-12
    stop: float = 110e-9


@dataclass
class Stimulus:
    """Bits sent on the victim and the neighbours."""
    victim: list
    neighbour_a: list = field(default_factory=list)
    neighbour_b: list = field(default_factory=list)


def code_bits(code):
    """Seven code bits, LSB first."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} is outside 0..{2 ** CODE_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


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


def clock_sources():
    """Bench ck1g I and Q, CML levels, through 50 ohm with real edges."""
    low = f"{{vdd-0.55}}"
    high = "{vdd}"
    lines = ["* bench 1 GHz quadrature clock, CML levels through 50 ohm"]
    phases = {"ckip": 0.0, "ckin": UI, "ckqp": UI / 2, "ckqn": 1.5 * UI}
    for net, delay in phases.items():
        lines.append(f"v{net} {net}_s 0 pulse({low} {high} {delay:.4e} 60p 60p {UI - 60e-12:.4e} {PERIOD:.4e})")
        lines.append(f"r{net} {net}_s {net} 50")
    return lines


def reset_source(net, release):
    """Bench reset, asserted from power-up and released with a real edge."""
    return [f"vrst_{net} {net}_s 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 100e-12:.4e} 0)",
            f"rrst_{net} {net}_s {net} 100"]


def word_sources(bits, timing, words):
    """Bench stand-in for the transmit gearbox: d0..d7, changing midway between ck250 rises."""
    lines = ["* bench words on d0..d7 (the gearbox's place), CMOS levels through 100 ohm"]
    change = timing.ck250_first_rise - WORD / 2
    for lane_bit in range(8):
        column = [bits[8 * word + lane_bit] for word in range(words)]
        text = pwl_bits(column, change, WORD, 100e-12, 0, "{vdd}")
        lines.append(f"vd{lane_bit} d{lane_bit}_s 0 pwl({text})")
        lines.append(f"rd{lane_bit} d{lane_bit}_s d{lane_bit} 100")
    return lines


def neighbour_sources(stimulus, timing):
    """Neighbours as 50 ohm Thevenin sources on the 0.4 V swing, on the victim's UI grid."""
    lines = ["* neighbours: 50 ohm Thevenin sources, 0 to vddq, driver's edge"]
    for name, bits in (("na", stimulus.neighbour_a), ("nb", stimulus.neighbour_b)):
        text = pwl_bits(bits, timing.tx_grid, UI, timing.edge / 0.8, 0, "{vddq}")
        lines.append(f"v{name} {name}_s 0 pwl({text})")
        lines.append(f"r{name}_near {name}_s {name}_near 50")
        lines.append(f"r{name}_far {name}_far 0 50")
    return lines


def transmitter(codes):
    """Transmit die: clock chain, serialiser, data and clock wires up to the pads."""
    pu = tie(code_bits(codes["pu"]), "vdd_txd")
    pd = tie(code_bits(codes["pd"]), "vdd_txd")
    puc = tie(code_bits(codes["pu"]), "vdd_txc")
    pdc = tie(code_bits(codes["pd"]), "vdd_txc")
    lines = [
        "* transmit clock buffers, I with 17 mux clock inputs, Q with the clock mux, dummies and the divider",
        "xckbi ckip ckin ck1i_p ck1i_n vdd_txc vss cml_clkbuf",
        "xckbq ckqp ckqn ck1q_p ck1q_n vdd_txc vss cml_clkbuf",
    ]
    lines += [
        "* the other 15 data muxes' clock inputs draw from their own wires' supply, so they stay out of",
        "* this wire's energy; the dummies that balance the two buffers are clock-path power",
        f"xldi ck1i_p ck1i_n vdd_rep vss cml_ckload mult={REPLICAS}",
        "xldib ck1i_p ck1i_n vdd_txc vss cml_ckload mult=1",
        f"xldq ck1q_p ck1q_n vdd_txc vss cml_ckload mult={REPLICAS}",
    ]
    lines += [
        "* reset release on a CMOS copy of the divider's clock",
        "xc2crs ck1q_n ck1q_p ckrs ckrsb vdd_txc vss cml2cmos",
        "xrsttx ckrs rstin rst_tx vdd_txc vss rst_sync",
        "* divider chain on the inverted Q phase, which centres q0 and q1 on the mux latches",
        "xdiv ck1q_n ck1q_p rst_tx d5i_p d5i_n d5q_p d5q_n vdd_txc vss cml_div2",
        "xc2ci d5i_p d5i_n ck500i ck500ib vdd_txc vss cml2cmos drive=6 stage=3",
        "xc2cq d5q_p d5q_n ck500q ck500qb vdd_txc vss cml2cmos drive=6 stage=3",
        "xd250 ck500i rst_tx ck250 ck250b vdd_txc vss cmos_div2",
        "xd125 ck250 rst_tx ck125 ck125b vdd_txc vss cmos_div2",
        "* spines of ck500 I and Q and ck250, 0.85 mm each way, and the other 15 serialisers' clock inputs",
        "cw_ck500i ck500i vss 340f",
        "cw_ck500q ck500q vss 340f",
        "cw_ck250 ck250 vss 340f",
        f"xlds ck250 ck500i ck500q vdd_rep vss ser_ckload mult={REPLICAS}",
        "* data wire",
        "xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500i ck500q rst_tx sq0 sq1 vdd_txd vss ser_cmos8to2",
        "xmux sq0 sq1 ck1i_p ck1i_n sd_p sd_n vdd_txd vss cml_mux2",
        "xc2cd sd_p sd_n sdc sdcb vdd_txd vss cml2cmos",
        "xpre sdc pug pdg vdd_txd vss tx_predrv",
        f"xdrv pug pdg {pu} {pd} txpad vddq_d vdd_txd vss tx_driver",
        "xpadtx txpad vdd_txd vss pad_esd",
        "* clock wire: the same path, mux inputs tied to 1 and 0, clocked on Q",
        "xmuxc vdd_txc vss ck1q_p ck1q_n sc_p sc_n vdd_txc vss cml_mux2",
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
        "* data wire",
        "xpadrx rxpad vdd_rxd vss pad_esd",
        f"xterm rxpad {term} vdd_rxd vss rx_term",
        f"xvref {vref} vref vddq_r vdd_rxd vss rx_vref",
        "xpa rxpad vref pa_p pa_n vdd_rxd vss rx_preamp",
        "xlim pa_p pa_n lo lob vdd_rxd vss rx_limit",
        "xdbuf lo lob sl slb vdd_rxd vss rx_dbuf",
        "xsle sl slb ckrx de deb vdd_rxd vss rx_slicer",
        "xslo sl slb ckrxb do dob vdd_rxd vss rx_slicer",
        "xdes de do ckrx ck500r ck250r rst_rx r0 r1 r2 r3 r4 r5 r6 r7 vdd_rxd vss des2to8",
        "* clock wire",
        "xpadrxc rxpadc vdd_rxc vss pad_esd",
        f"xtermc rxpadc {termc} vdd_rxc vss rx_term",
        "xcref rxpadc cref vss rx_clkref",
        "xpac rxpadc cref pc_p pc_n vdd_rxc vss rx_preamp",
        "xlimc pc_p pc_n lc lcb vdd_rxc vss rx_limit",
        "xtree lc lcb ckrx ckrxb vdd_rxc vss rx_clkbuf",
    ]
    lines += [
        "* the other 15 wires' slicer and deserialiser clock inputs, one instance each",
        f"xlde ckrx vdd_rep vss rx_ckload mult={REPLICAS}",
        f"xldo ckrxb vdd_rep vss rx_ckload mult={REPLICAS}",
        f"xldd ckrx ck500r ck250r vdd_rep vss des_ckload mult={REPLICAS}",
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


def save_and_run(vectors, stop, step, datafile, max_step=25e-12):
    """Control block: transient, then the waveforms the measurements need."""
    names = " ".join(vectors)
    return [".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"save {names}",
            f"tran {step:.3e} {stop:.4e} 0 {max_step:.3e}",
            f"wrdata {datafile} {names}",
            ".endc"]


def lane_deck(title, codes, stimulus, timing, channel_file, words):
    """Whole transistor lane: victim and clock wires, both dies, neighbours as bench sources."""
    lines = [title, f".include {channel_file}"]
    lines += supplies()
    lines += clock_sources()
    lines += reset_source("rstin", timing.reset_release)
    lines += word_sources(stimulus.victim, timing, words)
    lines += transmitter(codes)
    lines += ["* package: victim between two switching neighbours, clock wire between ground wires",
              "xchan txpad na_near nb_near rxpad na_far nb_far channel3",
              "xchanc txpadc rxpadc channel1"]
    lines += neighbour_sources(stimulus, timing)
    lines += receiver(codes)
    vectors = ["v(txpad)", "v(txpadc)", "v(rxpad)", "v(rxpadc)", "v(vref)", "v(cref)",
               "v(sl)", "v(slb)", "v(ckrx)", "v(ckrxb)", "v(ck250)", "v(ck250r)", "v(de)", "v(do)"]
    vectors += [f"v(r{n})" for n in range(8)]
    vectors += [f"i(v{net})" for net in SUPPLIES]
    lines += save_and_run(vectors, timing.stop, 1e-12, "lane.txt")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def launch_deck(title, codes, stop=30e-9, release=5e-9):
    """Transmitter alone into 50 ohm loads: clock chain phase and launch grid."""
    timing = Timing(reset_release=release)
    pattern = [0, 1] * 4
    lines = [title]
    lines += supplies()
    lines += clock_sources()
    lines += reset_source("rstin", release)
    lines += ["* static word 01010101, so that the data wire toggles every UI"]
    for lane_bit, bit in enumerate(pattern):
        level = "{vdd}" if bit else "0"
        lines.append(f"vd{lane_bit} d{lane_bit}_s 0 {level}")
        lines.append(f"rd{lane_bit} d{lane_bit}_s d{lane_bit} 100")
    lines += transmitter(codes)
    lines += ["* 50 ohm line loads in place of the channel", "rload txpad 0 50", "rloadc txpadc 0 50"]
    vectors = ["v(txpad)", "v(txpadc)", "v(ck250)", "v(ck125)", "v(ck500i)", "v(ck500q)", "v(ckrs)",
               "v(rst_tx)", "v(sq0)", "v(sq1)", "v(ck1i_p)", "v(ck1i_n)", "v(pug)", "v(pdg)"]
    lines += save_and_run(vectors, stop, 1e-12, "launch.txt")
    lines.append(".end")
    return "\n".join(lines) + "\n", timing


def receive_deck(title, codes, high, stop=40e-9, release=3e-9):
    """Receiver alone, both pads fed the same bench edges: pad-to-slicer skew of data and clock."""
    lines = [title]
    lines += supplies()
    lines += reset_source("rstin", release)
    lines += ["* the same 1 GHz square wave at both pads through 50 ohm, centred on the data reference"]
    for pad in ("rxpad", "rxpadc"):
        lines.append(f"v{pad} {pad}_s 0 pulse(0 {2 * high:.4f} 0.5n 175p 175p 325p 1n)")
        lines.append(f"r{pad} {pad}_s {pad} 50")
    lines += receiver(codes)
    vectors = ["v(rxpad)", "v(rxpadc)", "v(vref)", "v(cref)", "v(sl)", "v(slb)", "v(ckrx)", "v(ckrxb)"]
    lines += save_and_run(vectors, stop, 1e-12, "receive.txt")
    lines.append(".end")
    return "\n".join(lines) + "\n"
