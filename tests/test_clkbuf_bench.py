"""Clock buffer bench wire loads"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cml_clkbuf.sp"

# instance, capacitor prefix and the port positions (after the name) that the wires leave from
LOADS = [("xdut", "cw_spinedut_", (2, 3)), ("xdiv", "cw_div_", (3, 4, 5, 6)), ("xmux", "cw_mux_", (4, 5))]


def misplaced_loads(text):
    """Wire capacitors of the deck that sit on no output of the instance that they load."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    instances = {fields[0].lower(): fields[1:] for fields in lines if fields[0].lower().startswith("x")}
    wrong = []
    for instance, prefix, ports in LOADS:
        if instance not in instances:
            raise ValueError(f"the deck has no {instance}")
        outputs = {instances[instance][position] for position in ports}
        capacitors = [fields for fields in lines if fields[0].lower().startswith(prefix)]
        if len(capacitors) != len(ports):
            raise ValueError(f"{len(capacitors)} capacitors {prefix}*, expected {len(ports)}")
        wrong += [fields[0] for fields in capacitors if fields[1] not in outputs or fields[2] != "vss"]
        if {fields[1] for fields in capacitors} != outputs:
            wrong.append(f"{prefix}* leave an output of {instance} bare")
    return wrong


def test_wire_loads_sit_on_the_outputs():
    assert misplaced_loads(DECK.read_text()) == []


def test_check_catches_a_load_shifted_by_one_node():
    text = DECK.read_text().replace("cw_spinedut_p ckp vss", "cw_spinedut_p inn vss")
    assert "cw_spinedut_p" in misplaced_loads(text)


def test_check_fails_on_a_deck_without_the_buffer():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("xdut"))
    with pytest.raises(ValueError):
        misplaced_loads(text)
