"""Serialiser hand-off measurement of benches/handoff.sp on bench edges"""

import re
from pathlib import Path

import pytest

from measure import spice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "handoff_edges.sp"


def control_block():
    """The measurement of the committed deck, from .control to .endc."""
    text = (ROOT / "benches" / "handoff.sp").read_text()
    match = re.search(r"^\.control$.*^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, "benches/handoff.sp has no control block"
    return match.group(0)


def measure(tmp_path, h0=None, h1=None, drop=None):
    """Run the deck's measurement on the case's sources and return its figures."""
    source = CASE.read_text().splitlines()
    if drop:
        source = [line for line in source if not line.startswith(drop)]
    deck = "\n".join(line for line in source if line.strip() != ".end") + "\n" + control_block() + "\n.end\n"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    extra = ""
    if h0 is not None:
        extra = f".param h0={h0} h1={h1}\n"
    return spice.run(deck, tmp_path, "handoff_edges", empty, empty, extra)


def test_margins_from_the_nearest_closing_edges(tmp_path):
    print("q0 300 ps after ckp rises and q1 200 ps after it falls: hold 200 ps, setup 700 ps")
    figures = measure(tmp_path)
    assert figures["handoff_hold_ps"] == pytest.approx(200, abs=5)
    assert figures["handoff_setup_ps"] == pytest.approx(700, abs=5)
    assert figures["handoff_data_edges"] >= 30


def test_worst_is_taken_in_both_orders(tmp_path):
    print("the same margins with q0 and q1 swapped, then a late q0 that sets the setup margin")
    swapped = measure(tmp_path, "200p", "300p")
    assert swapped["handoff_hold_ps"] == pytest.approx(200, abs=5)
    assert swapped["handoff_setup_ps"] == pytest.approx(700, abs=5)
    late = measure(tmp_path, "850p", "400p")
    assert late["handoff_hold_ps"] == pytest.approx(400, abs=5)
    assert late["handoff_setup_ps"] == pytest.approx(150, abs=5)


def test_missing_data_input_fails(tmp_path):
    print("a deck without q1 must fail, not print a margin")
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, drop="vq1")
