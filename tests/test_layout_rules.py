"""Wide-line space and latch-up rules of the drawn CML core"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

DRAWN = ["cml_clkbuf", "cml_div2", "cml_mux2"]


def write(path, shapes):
    """A one-cell layout at PATH from {(layer, datatype): [(x0, y0, x1, y1), ...]} in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def misses(path):
    return {rule: places for rule, places in rules.check(path).items() if places}


@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_line_space(tmp_path, wide_left):
    print("a 1 um Metal2 line beside a 0.2 um one over 5 um: 0.22 um apart misses M2.e, 0.24 um does not")
    for gap, expected in ((0.22, 1), (0.24, 0)):
        wide, narrow = (0.0, 1.0), (1.0 + gap, 1.2 + gap)
        if not wide_left:
            wide, narrow = (0.2 + gap, 1.2 + gap), (0.0, 0.2)
        path = write(tmp_path / f"gap{gap}.gds", {rules.METAL["Metal2"]: [
            (wide[0], 0, wide[1], 5), (narrow[0], 0, narrow[1], 5)]})
        found = misses(path)
        print(f"  gap {gap} um: {found}")
        assert len(found.get("M2.e", [])) == expected
        assert set(found) <= {"M2.e"}


def test_wide_line_space_place(tmp_path):
    print("the miss is placed at the middle of the gap")
    path = write(tmp_path / "place.gds", {rules.METAL["Metal3"]: [(0, 0, 1, 5), (1.22, 0, 1.42, 5)]})
    assert misses(path) == {"M3.e": [(1.11, 2.5)]}


@pytest.mark.parametrize("width, expected", [(0.35, 0), (0.45, 1)])
def test_wide_line_width(tmp_path, width, expected):
    print(f"a {width} um Metal2 line beside a 0.2 um one 0.22 um apart, against M2.e's 0.39 um")
    path = write(tmp_path / "width.gds", {rules.METAL["Metal2"]: [(0, 0, width, 5), (width + 0.22, 0, width + 0.42, 5)]})
    assert len(misses(path).get("M2.e", [])) == expected


def test_narrow_lines_keep_the_plain_space(tmp_path):
    print("two 0.2 um Metal2 lines 0.22 um apart keep M2.b, and M2.e does not apply")
    path = write(tmp_path / "narrow.gds", {rules.METAL["Metal2"]: [(0, 0, 0.2, 5), (0.42, 0, 0.62, 5)]})
    assert misses(path) == {}


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_wide_line_space_run(tmp_path, run, expected):
    print(f"a wide and a narrow Metal4 line 0.22 um apart alongside for {run} um")
    path = write(tmp_path / "run.gds", {rules.METAL["Metal4"]: [(0, 0, 1, 5), (1.22, 5 - run, 1.42, 8)]})
    assert len(misses(path).get("M4.e", [])) == expected


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_has_its_own_figures(tmp_path, gap, expected):
    print(f"a 0.5 um Metal1 line beside a 0.16 um one {gap} um apart, against M1.e's 0.22 um")
    path = write(tmp_path / "metal1.gds", {rules.METAL["Metal1"]: [(0, 0, 0.5, 5), (0.5 + gap, 0, 0.66 + gap, 5)]})
    assert len(misses(path).get("M1.e", [])) == expected


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.7, 0)])
def test_very_wide_line_space(tmp_path, gap, expected):
    print(f"a 12 um Metal5 plate beside a 0.2 um line over 20 um, {gap} um apart, against M5.f's 0.6 um")
    path = write(tmp_path / "plate.gds", {rules.METAL["Metal5"]: [(0, 0, 12, 20), (12 + gap, 0, 12.2 + gap, 20)]})
    assert len(misses(path).get("M5.f", [])) == expected


def tie_case(tmp_path, name, n_plus, nwell=()):
    """A 1 um substrate tie at the origin and N+ Activ at the boxes N_PLUS."""
    return write(tmp_path / f"{name}.gds", {
        rules.ACTIV: [(0, 0, 1, 1)] + list(n_plus), rules.PSD: [(-0.1, -0.1, 1.1, 1.1)], rules.NWELL: list(nwell)})


@pytest.mark.parametrize("start, expected", [(19.0, 0), (22.0, 1)])
def test_tie_distance(tmp_path, start, expected):
    print(f"N+ Activ from {start} um beside a substrate tie that ends at 1 um, against LU.b's 20 um")
    path = tie_case(tmp_path, "beside", [(start, 0, start + 1, 1)])
    assert len(misses(path).get("LU.b", [])) == expected


def test_tie_distance_counts_each_part(tmp_path):
    print("a strip of N+ Activ from 5 to 40 um misses LU.b over its part beyond 21 um")
    path = tie_case(tmp_path, "strip", [(5, 0, 40, 1)])
    places = misses(path)["LU.b"]
    assert len(places) == 1
    x, y = places[0]
    print(f"  the far part is centred at ({x}, {y})")
    assert x == pytest.approx((21 + 40) / 2, abs=0.05)


@pytest.mark.parametrize("distance, expected", [(19.8, 0), (20.1, 1)])
def test_tie_distance_is_euclidean(tmp_path, distance, expected):
    print(f"a 0.1 um square of N+ Activ diagonally {distance} um from the tie's corner")
    offset = 1 + distance / math.sqrt(2)
    path = tie_case(tmp_path, "diagonal", [(offset, offset, offset + 0.1, offset + 0.1)])
    assert len(misses(path).get("LU.b", [])) == expected


def test_tie_distance_only_in_the_substrate(tmp_path):
    print("far Activ in NWell, and far P+ Activ outside it, are no N+ Activ in the substrate")
    path = write(tmp_path / "wells.gds", {
        rules.ACTIV: [(0, 0, 1, 1), (40, 0, 41, 1), (0, 40, 1, 41)],
        rules.PSD: [(-0.1, -0.1, 1.1, 1.1), (-0.1, 39.9, 1.1, 41.1)],
        rules.NWELL: [(39, -1, 42, 2)]})
    assert misses(path) == {}


def test_no_tie_at_all(tmp_path):
    print("N+ Activ with no substrate tie in the cell misses LU.b")
    path = write(tmp_path / "untied.gds", {rules.ACTIV: [(0, 0, 1, 1)]})
    assert len(misses(path)["LU.b"]) == 1


def test_missing_and_garbled_layouts(tmp_path):
    print("a missing file, a file that is no layout and a missing cell are errors")
    with pytest.raises(rules.LayoutError):
        rules.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(rules.LayoutError):
        rules.check(garbled)
    path = write(tmp_path / "case.gds", {rules.ACTIV: [(0, 0, 1, 1)]})
    with pytest.raises(rules.LayoutError):
        rules.check(path, "other")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert rules.main([str(path)]) == 1


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cells(tmp_path, cell):
    print(f"drawing {cell} and checking it")
    path = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(path)], check=True, cwd=ROOT)
    found = misses(path)
    for rule, places in found.items():
        print(f"  {rule}: {len(places)} at {places[:3]}")
    assert found == {}
