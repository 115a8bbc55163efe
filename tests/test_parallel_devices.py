"""Parallel fingers of the drawn cells merged into one device"""

import pytest

from measure import spice

PAIR = """.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=3u l=0.13u pre_layout=0
X1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3u l=0.13u pre_layout=0
.ends pair
"""
MISMATCH_HEADER = """* typical sample 3
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.option seed=3
.temp 25
.param vdd=1.2
"""
NOMINAL_HEADER = MISMATCH_HEADER.replace("_mismatch", "").replace("seed=3", "seed=1")


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv_" in line]


def parameters(line):
    return {key: spice.spice_number(value) for key, _, value in
            (field.partition("=") for field in line.split() if "=" in field)}


def test_fingers_in_one_orientation_merge():
    text, counts = spice.merged_fingers(PAIR, ["pair"])
    print("two fingers become one with m = 2 and the mean of each junction size")
    lines = mos_lines(text)
    assert len(lines) == 1 and counts == {"pair": (2, 1)}
    assert lines[0].split()[:6] == ["X0", "d", "g", "s", "b", "sg13_lv_nmos"]
    values = parameters(lines[0])
    assert values["m"] == 2
    assert values["as"] == pytest.approx(2e-12) and values["ad"] == pytest.approx(3e-12)
    assert values["ps"] == pytest.approx(6e-6) and values["pd"] == pytest.approx(8e-6)
    assert values["w"] == pytest.approx(3e-6) and values["l"] == pytest.approx(0.13e-6)


def test_swapped_finger_gives_its_areas_to_the_other_side():
    swapped = PAIR.replace("X1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps=8u",
                           "X1 s g d b sg13_lv_nmos ad=5p pd=12u as=7p ps=16u")
    text, counts = spice.merged_fingers(swapped, ["pair"])
    print("X1 has its source on X0's drain, so its as=7p and ps=16u count on the drain side")
    values = parameters(mos_lines(text)[0])
    assert counts == {"pair": (2, 1)}
    assert values["ad"] == pytest.approx((2e-12 + 7e-12) / 2)
    assert values["as"] == pytest.approx((1e-12 + 5e-12) / 2)
    assert values["pd"] == pytest.approx((6e-6 + 16e-6) / 2)
    assert values["ps"] == pytest.approx((4e-6 + 12e-6) / 2)


@pytest.mark.parametrize("change", [("X1 d g s", "X1 d g2 s"), ("X1 d g s b", "X1 d g s vss"),
                                    ("ps=8u w=3u", "ps=8u w=2u"), ("ps=8u w=3u l=0.13u", "ps=8u w=3u l=0.5u"),
                                    ("X1 d g s b sg13_lv_nmos", "X1 d g s b sg13_lv_pmos"),
                                    ("X1 d g s", "X1 d g s2"), ("pre_layout=0\nX1", "pre_layout=1\nX1")])
def test_fingers_that_differ_stay_apart(change):
    netlist = PAIR.replace(*change)
    assert netlist != PAIR
    text, counts = spice.merged_fingers(netlist, ["pair"])
    print(f"{change[1]!r}: both fingers stay as drawn")
    assert counts == {"pair": (2, 2)}
    assert text == netlist


def test_existing_multiplier_is_added_and_weights_the_means():
    netlist = PAIR.replace("pd=6u as=1p ps=4u w=3u l=0.13u pre_layout=0",
                           "pd=6u as=1p ps=4u w=3u l=0.13u pre_layout=0 m=2")
    text, _ = spice.merged_fingers(netlist, ["pair"])
    print("m=2 with as=1p and m=1 with as=3p give m = 3 and as = 5p/3")
    values = parameters(mos_lines(text)[0])
    assert values["m"] == 3
    assert values["as"] == pytest.approx(5e-12 / 3)
    assert values["ad"] == pytest.approx(8e-12 / 3)


def test_other_lines_and_other_cells_are_untouched():
    other = PAIR.replace("pair", "other")
    netlist = ("* cells\n" + PAIR.replace("X1 d g s b", "C0 d s 1f\nX2 d s b rppd l=3u w=0.5u\nX1 d g s b")
               + other)
    text, counts = spice.merged_fingers(netlist, ["pair"])
    print("the capacitor and rppd keep their order, and the cell not named keeps both fingers")
    assert counts == {"pair": (2, 1)}
    assert text.endswith(other)
    lines = text.splitlines()
    assert lines[lines.index("C0 d s 1f") + 1] == "X2 d s b rppd l=3u w=0.5u"
    assert lines.index("C0 d s 1f") > lines.index(mos_lines(text)[0])
    assert spice.merged_fingers(other, ["pair"]) == (other, {})


def test_continued_finger_merges():
    netlist = PAIR.replace("X1 d g s b sg13_lv_nmos ad=4p", "X1 d g s b sg13_lv_nmos\n+ ad=4p")
    text, counts = spice.merged_fingers(netlist, ["pair"])
    assert counts == {"pair": (2, 1)}
    assert "+" not in text


@pytest.mark.parametrize("garbled", ["X1 d g s sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3u l=0.13u",
                                     "X1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps w=3u l=0.13u",
                                     "X1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3u l=0.13u 1",
                                     "X1 d g s b sg13_lv_nmos ad=4p pd=10u as=three ps=8u w=3u l=0.13u",
                                     "M1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3u l=0.13u"])
def test_garbled_finger_raises(garbled):
    netlist = PAIR.replace("X1 d g s b sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3u l=0.13u", garbled)
    assert netlist != PAIR
    print(f"{garbled!r} raises in a named cell and is left alone in another")
    with pytest.raises(ValueError):
        spice.merged_fingers(netlist, ["pair"])
    assert spice.merged_fingers(netlist, ["other"])[0] == netlist


def test_fingers_sized_by_expressions_stay_as_drawn():
    print("fingers sized by parameter expressions, as in a schematic, stay as they are")
    netlist = PAIR.replace("as=1p ps=4u", "as={k*3p} ps=8u").replace("as=3p ps=8u", "as={k*3p} ps=8u")
    assert netlist.count("{k*3p}") == 2
    text, counts = spice.merged_fingers(netlist, ["pair"])
    assert counts == {"pair": (2, 2)} and text == netlist


def test_fingers_whose_perimeter_does_not_clear_the_width_stay_apart():
    netlist = PAIR.replace("ad=4p pd=10u as=3p ps=8u", "ad=4p pd=10u as=3p ps=3u")
    _, counts = spice.merged_fingers(netlist, ["pair"])
    print("ps=3u on a 3 um finger is clipped by the kit, so it is not averaged in")
    assert counts == {"pair": (2, 2)}


def test_kit_sized_fingers_merge_in_their_own_orientation():
    netlist = PAIR.replace("as=1p", "as=0").replace("as=3p", "as=0")
    text, counts = spice.merged_fingers(netlist, ["pair"])
    assert counts == {"pair": (2, 1)} and parameters(mos_lines(text)[0])["as"] == 0
    swapped = netlist.replace("X1 d g s b", "X1 s g d b")
    print("as=0 leaves the sizes to the kit, so a swapped finger stays apart")
    assert spice.merged_fingers(swapped, ["pair"])[1] == {"pair": (2, 2)}
    mixed = PAIR.replace("as=3p", "as=0")
    assert spice.merged_fingers(mixed, ["pair"])[1] == {"pair": (2, 2)}


def test_mismatch_is_told_from_the_header_and_the_seed():
    print("signoff's sample header loads mos_tt_mismatch and gives SIGNOFF_SEED a number")
    assert spice.draws_mismatch(MISMATCH_HEADER, {})
    assert not spice.draws_mismatch(NOMINAL_HEADER, {})
    assert not spice.draws_mismatch(NOMINAL_HEADER, {"SIGNOFF_SEED": ""})
    assert spice.draws_mismatch(NOMINAL_HEADER, {"SIGNOFF_SEED": "3"})


DRAWN = """* cml_div2, extracted
.subckt cml_div2 ckp ckn rst i_p i_n q_p q_n vdd vss
X0 i_p ckp xmaster_tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 xmaster_tail ckp i_p vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
C0 i_p vss 1f
.ends cml_div2
"""


@pytest.mark.parametrize("header, seed, merged", [(NOMINAL_HEADER, "", True), (MISMATCH_HEADER, "", False),
                                                  (NOMINAL_HEADER, "3", False), (MISMATCH_HEADER, "3", False)])
def test_drawn_cells_keep_their_fingers_under_mismatch(tmp_path, monkeypatch, header, seed, merged):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    (tmp_path / "run").mkdir()
    included = spice.drawn_netlist(netlist, tmp_path / "header.spice", tmp_path / "run")
    print(f"seed {seed!r}, {header.splitlines()[1].split()[-1]}: {included.name}")
    if not merged:
        assert included == netlist
        return
    assert included == tmp_path / "run" / "merged_cells.spice"
    assert len(mos_lines(included.read_text())) == 1
    assert "C0 i_p vss 1f" in included.read_text()


def test_schematic_cells_are_included_as_they_are(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((spice.ROOT / "cells" / "cml_div2.spice").read_text())
    assert spice.drawn_netlist(netlist, tmp_path / "missing_header.spice", tmp_path) == netlist


def test_drawn_netlist_needs_its_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    with pytest.raises(FileNotFoundError):
        spice.drawn_netlist(netlist, tmp_path / "missing_header.spice", tmp_path)


FINGERS = """.subckt fingers d g s b
X0 d g s b sg13_lv_nmos ad=0.3p pd=4.2u as=1.2p ps=8u w=3u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.4p pd=4.4u as=2.4p ps=12u w=3u l=0.13u pre_layout=0 m=2
.ends fingers
"""
KIT_DECK = """fingers against the merged device
.include {header}
.include {cells}
vg g 0 pulse(0 1.2 0.1n 30p 30p 0.4n 1n)
vb b 0 0
vs s 0 0.1
vd1 d1 0 pulse(0.1 1.2 0.3n 20p 20p 0.3n 1n)
vd2 d2 0 pulse(0.1 1.2 0.3n 20p 20p 0.3n 1n)
vd3 d3 0 pulse(0.1 1.2 0.3n 20p 20p 0.3n 1n)
x1 d1 g s b fingers
x2 d2 g s b merged
x3 d3 g s b unswapped
.control
tran 1p 2n
let diff = abs(i(vd2) - i(vd1))
let wrong = abs(i(vd3) - i(vd1))
let peak = abs(i(vd1))
meas tran merged_error max diff
meas tran unswapped_error max wrong
meas tran peak_current max peak
echo "merged_error = $&merged_error"
echo "unswapped_error = $&unswapped_error"
echo "peak_current = $&peak_current"
.endc
.end
"""


def test_merged_device_draws_the_fingers_current_in_the_kit(tmp_path):
    merged, counts = spice.merged_fingers(FINGERS, ["fingers"])
    assert counts == {"fingers": (2, 1)}

    # build a copy that ignores the swap
    unswapped = FINGERS.replace("X1 s g d b", "X1 d g s b")
    unswapped, _ = spice.merged_fingers(unswapped, ["fingers"])
    cells = tmp_path / "cells.spice"
    cells.write_text(FINGERS + merged.replace("fingers", "merged") + unswapped.replace("fingers", "unswapped"))
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header("typical"))
    spice.spice_init(tmp_path / "spiceinit")

    # run the three in one deck
    deck = tmp_path / "fingers.sp"
    deck.write_text(KIT_DECK.format(header=header, cells=cells))
    print("running the fingers, the merged device and a merge that ignores the swap on the kit's models")
    result = spice.subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                  env={**spice.os.environ, "SPICE_USERINIT_DIR": str(tmp_path / "spiceinit")})
    figures = spice.parse_figures(result.stdout + result.stderr)
    assert result.returncode == 0
    print(figures)
    assert figures["peak_current"] > 1e-4
    assert figures["merged_error"] < 1e-6 * figures["peak_current"]
    assert figures["unswapped_error"] > 1e-3 * figures["peak_current"]
