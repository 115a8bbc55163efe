"""Wire loads of the drawn cells in the decks"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))

# port positions (after the instance name) that each drawn cell's wires leave from
OUTPUTS = {"cml_clkbuf": (2, 3), "cml_div2": (3, 4, 5, 6), "cml_mux2": (4, 5)}


def misplaced_loads(text):
    """Wire capacitors after each drawn cell's instance that sit on no output of that instance."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    wrong = []
    drawn = 0
    for index, fields in enumerate(lines):
        if not fields[0].lower().startswith("x") or fields[-1] not in OUTPUTS:
            continue
        drawn += 1
        outputs = {fields[1:][position] for position in OUTPUTS[fields[-1]]}
        loads = []
        for following in lines[index + 1:]:
            if not following[0].lower().startswith("cw_"):
                break
            loads.append(following)
        if len(loads) != len(outputs):
            raise ValueError(f"{fields[0]} has {len(loads)} wire loads, expected {len(outputs)}")
        wrong += [load[0] for load in loads if load[1] not in outputs or load[2] != "vss"]
        if {load[1] for load in loads} != outputs:
            wrong.append(f"an output of {fields[0]} is bare")
    if not drawn:
        raise ValueError("the deck has no drawn cell")
    return wrong


@pytest.mark.parametrize("deck", [deck for deck in DECKS
                                  if any(f" {cell}\n" in deck.read_text() for cell in OUTPUTS)],
                         ids=lambda deck: deck.name)
def test_wire_loads_sit_on_the_outputs(deck):
    assert misplaced_loads(deck.read_text()) == []


def test_check_catches_a_load_shifted_by_one_node():
    text = (ROOT / "benches" / "cml_clkbuf.sp").read_text().replace("cw_spinedut_p ckp vss", "cw_spinedut_p inn vss")
    assert "cw_spinedut_p" in misplaced_loads(text)


def test_check_catches_a_missing_load():
    text = (ROOT / "benches" / "divider.sp").read_text().replace("cw_dut_qn qn vss 5f\n", "")
    with pytest.raises(ValueError):
        misplaced_loads(text)


def test_check_fails_on_a_deck_without_a_drawn_cell():
    with pytest.raises(ValueError):
        misplaced_loads("title\nr1 a b 1k\n.end\n")



def test_lane_transmitter_wire_loads():
    from benches import lane_deck
    lines = [line.split() for line in lane_deck.transmitter({"pu": 40, "pd": 40})]
    loaded = sorted(fields[1] for fields in lines if fields[0].startswith("cw_") and fields[0] not in
                    ("cw_ck500i", "cw_ck500q", "cw_ck250"))
    outputs = sorted(fields[1:][position] for fields in lines if fields[-1] in OUTPUTS
                     for position in OUTPUTS[fields[-1]])
    assert loaded == outputs
