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


# the spine's strips couple at 0.075 fF/um over 1.7 mm, less the 16 muxes' 47.4 um that their wiring holds
SPINE_COUPLING = 0.075e-15 * (1700 - 16 * 47.4)
SPINE_DECKS = ("cml_clkbuf.sp", "cml_div2.sp", "divider.sp", "handoff.sp")


def farads(text):
    """A SPICE capacitance such as 71f or 0.2p in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def spine_loads(lines):
    """Coupling between each clock buffer's outputs and the count of mux clock inputs on them."""
    rows = [line.split() for line in lines if line.strip() and not line.startswith("*")]
    found = {}
    for fields in rows:
        if fields[-1] == "cml_clkbuf":
            found[fields[0]] = (fields[3], fields[4])
    if not found:
        raise ValueError("the deck has no clock buffer")
    loads = {}
    for name, spine in found.items():
        coupling, muxes = 0.0, 0
        for fields in rows:
            words = [field for field in fields if "=" not in field]
            options = dict(field.split("=", 1) for field in fields if "=" in field)
            if fields[0].lower().startswith("c") and set(words[1:3]) == set(spine):
                coupling += farads(words[3])
            elif words[-1] == "cml_mux2" and tuple(words[3:5]) == spine:
                muxes += int(options.get("m", 1))
            elif words[-1] == "cml_ckload" and tuple(words[1:3]) == spine:
                muxes += int(options.get("mult", 1))
        loads[name] = (coupling, muxes)
    return loads


@pytest.mark.parametrize("deck", SPINE_DECKS)
def test_spines_are_loaded_alike(deck):
    print(f"{deck}: every spine couples over its whole length and carries 16 mux clock inputs")
    loads = spine_loads((ROOT / "benches" / deck).read_text().splitlines())
    for name, (coupling, muxes) in loads.items():
        print(f"{name}: {coupling * 1e15:.1f} fF between the strips, {muxes} muxes")
        assert coupling == pytest.approx(SPINE_COUPLING, rel=0.02, abs=0)
        assert muxes == 16


def test_lane_spines_are_loaded_alike():
    from benches import lane_deck
    loads = spine_loads(lane_deck.transmitter({"pu": 40, "pd": 40}))
    assert sorted(loads) == ["xckbi", "xckbq"]
    for name, (coupling, muxes) in loads.items():
        print(f"lane {name}: {coupling * 1e15:.1f} fF between the strips, {muxes} muxes")
        assert coupling == pytest.approx(SPINE_COUPLING, rel=0.02, abs=0)
        assert muxes == 16


@pytest.mark.parametrize("change", [("71f", "64f"), ("mult=15", "mult=14"), ("71f", "142f")])
def test_spine_check_catches_a_lighter_or_heavier_spine(change):
    print(f"a spine with {change[0]} changed to {change[1]} is caught")
    text = (ROOT / "benches" / "cml_clkbuf.sp").read_text().replace(*change)
    (coupling, muxes), = spine_loads(text.splitlines()).values()
    assert coupling != pytest.approx(SPINE_COUPLING, rel=0.02, abs=0) or muxes != 16


def test_spine_check_fails_without_a_clock_buffer():
    with pytest.raises(ValueError):
        spine_loads(["title", "r1 a b 1k", ".end"])


def test_mux_clock_replica_carries_the_drawn_wiring():
    print("cml_ckload holds the extracted mux's clock wiring: ckp 14.7 fF, ckn 18.0 fF, 5.1 fF between them")
    text = (ROOT / "cells" / "cml_ckload.spice").read_text()
    body = text.split(".subckt cml_ckload ")[1].split(".ends")[0]
    wiring = {}
    for line in body.splitlines()[1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith("c"):
            value = fields[3].strip("{}").split("*")
            assert value[1] == "mult", line
            wiring[frozenset(fields[1:3])] = farads(value[0])
    between = wiring[frozenset({"ckp", "ckn"})]
    assert between == pytest.approx(5.13e-15, rel=0.01, abs=0)
    assert wiring[frozenset({"ckp", "vss"})] + between == pytest.approx(14.71e-15, rel=0.01, abs=0)
    assert wiring[frozenset({"ckn", "vss"})] + between == pytest.approx(18.03e-15, rel=0.01, abs=0)
