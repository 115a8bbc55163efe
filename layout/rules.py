"""Wide-line space and latch-up rules"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import LAYER, METALS  # noqa: E402

ACTIV, PSD, NWELL = LAYER["Activ"], LAYER["pSD"], LAYER["NWell"]
METAL = {name: LAYER[name] for name in METALS}

# (rule, metal, space, width that it applies beside, parallel run), um, from the SG13G2 design rules
WIDE_SPACE = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)] + [
    (f"{name[0]}{name[-1]}.{letter}", name, space, width, run)
    for name in ["Metal2", "Metal3", "Metal4", "Metal5"]
    for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))]

# LU.b, the longest distance from N+ Activ in the substrate to a substrate tie (um)
TIE_DISTANCE = 20.0
# sides of the polygon inside the circle of that radius, which is at most 0.12% short of it
CIRCLE_SIDES = 64

DBU = 0.001


class LayoutError(Exception):
    """A layout that can't be read or has no such cell."""


def load(path, cell=None):
    """The layout at PATH and its cell CELL (the only top cell if not named)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a layout ({error})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise LayoutError(f"{path}: no cell {cell}")
    return layout, found


def region(layout, cell, layer):
    """Every shape of LAYER in CELL and below it, merged, in database units."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    scale = layout.dbu / DBU
    if abs(scale - 1.0) > 1e-9:
        shapes = shapes.transformed(db.ICplxTrans(scale))
    return shapes.merged()


def microns(value):
    return int(round(value / DBU))


def place(box):
    """The centre of BOX in um."""
    centre = box.center()
    return round(centre.x * DBU, 3), round(centre.y * DBU, 3)


def wide_space(metal, space, width, run):
    """Places where METAL comes nearer than SPACE to itself over a parallel run longer than RUN, beside a
    part of it wider than WIDTH that runs alongside for longer than RUN."""
    wide = metal.sized(-microns(width / 2)).sized(microns(width / 2))
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(microns(space), False, db.Metrics.Projection, None, microns(run) + 1, None)
    places = []
    for pair in pairs.each():
        beside = [(db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)]
        if max(beside) > microns(run):
            places.append(place(pair.bbox()))
    return sorted(places)


def circle(radius):
    """A polygon inside the circle of RADIUS (um) around the origin, touching it at its corners."""
    points = [db.Point(microns(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       microns(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def far_from_ties(activ, psd, nwell, distance=TIE_DISTANCE):
    """Parts of the N+ Activ outside NWell that lie further than DISTANCE from every substrate tie (P+ Activ
    outside NWell), as the centres of their bounding boxes."""
    substrate = activ - nwell
    n_plus = substrate - psd
    ties = substrate & psd
    reach = ties.minkowski_sum(circle(distance)).merged() if not ties.is_empty() else db.Region()
    far = n_plus - reach
    return sorted(place(polygon.bbox()) for polygon in far.each())


def check(path, cell=None):
    """Every miss of the rules above in the layout at PATH, as {rule: [(x, y), ...]}."""
    layout, top = load(path, cell)
    metals = {name: region(layout, top, layer) for name, layer in METAL.items()}
    misses = {}
    for rule, name, space, width, run in WIDE_SPACE:
        misses[rule] = wide_space(metals[name], space, width, run)
    misses["LU.b"] = far_from_ties(*(region(layout, top, layer) for layer in (ACTIV, PSD, NWELL)))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the wide-line space and latch-up rules of drawn cells")
    parser.add_argument("layouts", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)
    total = 0
    for path in args.layouts:
        try:
            misses = check(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        cell = Path(path).stem
        count = sum(len(places) for places in misses.values())
        total += count
        print(f"{cell}: {count} misses of {', '.join(misses)}")
        for rule, places in misses.items():
            if places:
                shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
                more = f" and {len(places) - 3} more" if len(places) > 3 else ""
                print(f"  {rule}: {len(places)} at {shown}{more}")
    print(f"{total} misses in {len(args.layouts)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
