"""Cell and bench netlist tests"""

import re
import tomllib
from pathlib import Path

import pytest

from benches import divider, lane, lane_deck
from benches.lane_deck import Timing
from model import clock_path, rates
from model import inputs as model_inputs

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil",
               "cap_cmim", "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}
# element letters that are ideal sources, controlled sources, switches, lines or XSPICE models
FORBIDDEN = {"v": "voltage source", "i": "current source", "e": "controlled source", "f": "controlled source",
             "g": "controlled source", "h": "controlled source", "b": "behavioural source", "a": "XSPICE model",
             "s": "switch", "w": "switch", "t": "transmission line", "o": "transmission line",
             "u": "RC line", "l": "inductor", "r": "plain resistor", "m": "plain MOSFET", "d": "plain diode",
             "q": "plain bipolar"}
BEHAVIOURAL = re.compile(r"\b(value|table|laplace|poly|freq|ddt|idt|sdt)\b\s*[=({]", re.IGNORECASE)


def statements(text):
    """Netlist statements with comments dropped, continuations joined and .control blocks left out."""
    joined = []
    in_control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def instance_target(statement):
    """Subcircuit that an x line instantiates: its last token that is no parameter."""
    tokens = re.sub(r"\s*=\s*", "=", statement).split()
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower()


def cell_library():
    """Every subcircuit of cells/ with its file's block name, and the subcircuits each instantiates."""
    owner, children = {}, {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        current = None
        for statement in statements(path.read_text()):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                owner[current] = path.stem
                children[current] = set()
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current:
                children[current].add(instance_target(statement))
    return owner, children


def blocks_of(deck_texts):
    """Blocks of cells/ that the decks simulate, through every level of the hierarchy."""
    owner, children = cell_library()
    pending = [instance_target(statement) for text in deck_texts for statement in statements(text)
               if statement[0].lower() == "x"]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen or name not in owner:
            continue
        seen.add(name)
        pending.extend(children[name])
    return {owner[name] for name in seen}


# codes as the logic returns them; the decks' structure does not depend on their values
CODES = {"pu": 46, "pd": 44, "t": 49, "vref": 41, "trim": 16}


def lane_deck_text(ui=lane_deck.UI):
    timing = Timing(reset_release=5e-9, ck250_first_rise=8.7e-9, tx_grid=0.2e-9, stop=96e-9, ui=ui)
    sent, words = lane.stimulus(timing, timing.stop)
    return lane_deck.lane_deck("transistor lane", CODES, sent, timing, "channel.spice", words)


def model_decks():
    """Texts of the model's block decks, which every mode of lane.py runs to find its codes."""
    return [model_inputs.legs_deck(1.2), model_inputs.pad_deck(CODES, 1.2, {"high": 0.3, "low": 0.0}, 0.07),
            model_inputs.edge_deck(CODES, 1.2), model_inputs.front_end_deck(CODES, 1.2, 0.07),
            clock_path.sweep_deck(["vpad pad 0 0.07"]), clock_path.transient_deck(16, ["vpad pad 0 0.07"])]


def bench_decks(mode, ui=lane_deck.UI):
    """Texts of every deck that `lane.py MODE` runs at the bit rate of a UI."""
    table = CODES
    texts = model_decks()
    groups = lane.BLOCKS if mode == "blocks" else (mode,)
    texts += [(ROOT / "benches" / f"{name}.sp").read_text() for group in groups for name in lane.GROUPS.get(group, ())]
    if mode == "blocks":
        texts += [(ROOT / "benches" / f"{name}.sp").read_text() for name in lane.RETURN_LOSS]
    if mode in ("txblocks", "lane"):
        texts.append(lane_deck.launch_deck("transmitter launch", table, ui=ui)[0])
    if mode == "rxblocks":
        texts.append(lane_deck.receive_deck("receiver on PRBS7", table, [0, 1] * 80, "channel.spice", 1e-9, 40e-9))
    if mode == "lane":
        texts.append(lane_deck_text(ui))
    return texts


def configuration():
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        return tomllib.load(handle)


def test_cells_hold_no_ideal_or_behavioural_element():
    print("cells: only kit devices, cells and cw_ wire loads, with no source, switch or expression")
    owner, _ = cell_library()
    problems = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for statement in statements(path.read_text()):
            letter = statement[0].lower()
            if BEHAVIOURAL.search(statement):
                problems.append(f"{path.name}: behavioural expression in {statement!r}")
            if letter == ".":
                keyword = statement.split()[0].lower()
                if keyword not in (".subckt", ".ends", ".param"):
                    problems.append(f"{path.name}: {keyword} in a cell")
            elif letter == "c":
                if not statement.lower().startswith("cw_"):
                    problems.append(f"{path.name}: plain capacitor {statement.split()[0]} that is no cw_ wire load")
            elif letter == "x":
                target = instance_target(statement)
                if target not in KIT_DEVICES and target not in owner:
                    problems.append(f"{path.name}: {target} is neither a kit device nor a cell")
            else:
                problems.append(f"{path.name}: {FORBIDDEN.get(letter, 'unknown element')} {statement.split()[0]}")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("line, problem", [("vbias n1 0 0.5", "voltage source"), ("b1 n1 0 v=v(a)*2", "behavioural"),
                                           ("e1 n1 0 a 0 10", "controlled source"), ("a1 [a] [b] gate", "XSPICE"),
                                           ("r1 a b 1k", "plain resistor"), ("ctail a b 1p", "no cw_ wire load"),
                                           ("x1 a b vss sg13_lv_nfet w=1u", "neither a kit device")])
def test_cell_check_catches_a_planted_element(tmp_path, monkeypatch, line, problem):
    print(f"cells: a cell holding {line!r} fails the check")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "planted.spice").write_text(f"* planted\n.subckt planted a b vss\n{line}\n.ends\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match=problem):
        test_cells_hold_no_ideal_or_behavioural_element()


def test_every_listed_cell_is_in_the_lane_deck():
    print("lane deck: every cell of the lane bench's list is instantiated, and no other block")
    listed = set(next(item for item in configuration()["bench"] if item["name"] == "lane")["cell"])
    simulated = blocks_of([lane_deck_text()])
    assert listed - simulated == set(), f"listed but not in the lane deck: {sorted(listed - simulated)}"
    assert simulated - listed == set(), f"in the lane deck but not listed: {sorted(simulated - listed)}"


def test_every_listed_cell_has_a_bench():
    print("library: every listed cell is simulated by at least one bench")
    benched = {cell for item in configuration()["bench"] for cell in item.get("cell", [])}
    assert set(configuration()["library"]["cells"]) - benched == set()


@pytest.mark.parametrize("bench", [bench["name"] for bench in configuration()["bench"]
                                   if bench.get("command", "").startswith(("python3 benches/lane.py",
                                                                           "python3 benches/divider.py"))
                                   or "deck" in bench])
def test_bench_lists_the_blocks_it_simulates(bench):
    print(f"{bench}: the cell list of the bench is exactly the blocks that its decks simulate")
    entry = next(item for item in configuration()["bench"] if item["name"] == bench)
    if entry.get("command") == "python3 benches/divider.py":
        texts = [divider.deck(frequency, "run.txt") for frequency in divider.FREQUENCIES]
    elif "command" in entry:
        words = entry["command"].split()
        mode, options = words[2], words[3:]
        assert words[:2] == ["python3", "benches/lane.py"] and options in ([], ["--rate", words[-1]])
        texts = bench_decks(mode, rates.rate(words[-1]).ui if options else lane_deck.UI)
    else:
        # signoff needs each listed cell of a deck bench instantiated by the deck itself
        texts = [(ROOT / entry["deck"]).read_text()]
        direct = {instance_target(statement) for statement in statements(texts[0]) if statement[0].lower() == "x"}
        assert set(entry["cell"]) <= direct, f"not instantiated by the deck: {sorted(set(entry['cell']) - direct)}"
        return
    simulated = blocks_of(texts)
    assert simulated == set(entry["cell"]), (f"missing {sorted(simulated - set(entry['cell']))}, "
                                             f"extra {sorted(set(entry['cell']) - simulated)}")


def test_every_group_runs_in_a_bench():
    print("lane.py: blocks and lane are command benches, and the blocks bench runs every group of decks")
    commands = {item.get("command") for item in configuration()["bench"]}
    for mode in ("blocks", "lane"):
        assert f"python3 benches/lane.py {mode}" in commands
    assert set(lane.BLOCKS) == set(lane.GROUPS)
    for group in lane.BLOCKS[1:]:
        assert f"python3 benches/lane.py {group}" not in commands


def test_lane_deck_puts_each_die_on_its_own_rails():
    print("lane deck: no block sits on the unsplit vss or vdd_rep, and every branch is probed")
    text = lane_deck_text()
    tokens = {token for statement in statements(text) for token in statement.split()}
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()
    assert "vss" not in tokens and "vdd_rep" not in tokens
    for branch in lane_deck.LANE_SUPPLIES:
        assert f"v{branch}" in tokens and f"i(v{branch})" in saved
    for ground in lane_deck.DIE_GROUNDS:
        assert f"lbump_{ground}" in tokens


def test_lane_deck_codes_come_from_one_function(monkeypatch):
    print("lane deck: the impedance and reference codes of the deck follow codes()")
    table = {"pu": 5, "pd": 6, "t": 7, "vref": 3, "trim": 16}
    timing = Timing(reset_release=5e-9, ck250_first_rise=8.7e-9, tx_grid=0.2e-9, stop=96e-9)
    sent, words = lane.stimulus(timing, timing.stop)
    text = lane_deck.lane_deck("transistor lane", table, sent, timing, "channel.spice", words)
    driver = next(line for line in text.splitlines() if line.startswith("xdrv "))
    # pu 5 is bits 0 and 2 high, pd 6 is bits 1 and 2
    assert driver.split()[3:17] == ["vdd_txd", "vss_tx", "vdd_txd", "vss_tx", "vss_tx", "vss_tx", "vss_tx",
                                    "vss_tx", "vdd_txd", "vdd_txd", "vss_tx", "vss_tx", "vss_tx", "vss_tx"]
    assert f"units={15 * (85 + 5)}" in text


def test_bit_source_holds_its_last_level():
    print("lane deck: a bit source follows its PWL points and holds its last level to 1 s")
    text = lane_deck.pwl_bits([1, 0, 0, 1], 2e-9, 1e-9, 100e-12, 0, "{vdd}")
    line = lane_deck.bit_source("d3", "d3_s", "0", text)
    head, _, body = line.partition(" v=pwl(time, ")
    assert head == "bd3 d3_s 0"
    values = body.rstrip(")").split(", ")
    assert values[:4] == ["0.0000e+00", "{vdd}", "2.9500e-09", "{vdd}"]
    assert values[-6:] == ["4.9500e-09", "0", "5.0500e-09", "{vdd}", "1", "{vdd}"]
    ending_low = lane_deck.bit_source("na", "na_s", "vss_tx", lane_deck.pwl_bits([0, 1, 0], 0, 1e-9, 1e-10, 0, "v"))
    assert ending_low.endswith(", 1, 0)")


def test_lane_deck_bit_sources_set_no_breakpoints():
    print("lane deck: the bit sources are B sources, the bench clocks and reset stay as they were")
    names = [line.split()[0] for line in lane_deck_text().splitlines() if "pwl(" in line]
    bits = [name for name in names if name.startswith("b")]
    assert sorted(bits) == sorted([f"bd{bit}" for bit in range(8)] + ["bna", "bnb", "bothers_up", "bothers_down"])
    assert [name for name in names if not name.startswith("b")] == ["vrst_rstin"]

