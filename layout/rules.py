"""python3 layout/rules.py GDS [CELL]: latch-up tie distance and wide-line spacing, measured on a layout.

Prints one line a rule with its violation count and exits 1 on any violation, on a layout or cell it
cannot read, or when a layer that every drawn core holds is missing.
"""

import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3")

TIE_DISTANCE = 20.0

# (rule, layer, wider than, run above, least space), in um
WIDE_SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                     (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TM2.c", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path, cell=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path}: no cell {cell}")
    return layout, top


def regions(layout, top):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        region.merge()
        found[name] = region
    missing = [name for name in REQUIRED if found[name].is_empty()]
    if missing:
        raise RuleError(f"no shapes on {', '.join(missing)}")
    return found


def disc(radius, dbu, sides=64):
    # inscribed polygon, so the grown ties never reach farther than the rule allows
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def tie_distance(layers, dbu):
    """N+ active outside a well farther than TIE_DISTANCE from every substrate tie."""
    outside = layers["Activ"] - layers["NWell"]
    n_active = outside - layers["pSD"]
    ties = outside & layers["pSD"]
    reach = ties.minkowski_sum(disc(TIE_DISTANCE, dbu)) if not ties.is_empty() else db.Region()
    return [polygon.bbox() for polygon in (n_active - reach).each()]


def wide_spacing(layers, dbu, layer, wider, run, space):
    metal = layers[layer]
    if metal.is_empty():
        return []
    half = round(wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, 90, round(run / dbu), None)
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(wide).is_empty():
            found.append(pair.bbox())
    return found


def check(path, cell=None):
    """Violations keyed by rule, each a list of boxes in database units."""
    layout, top = load(path, cell)
    layers = regions(layout, top)
    dbu = layout.dbu
    result = {"LU.b": tie_distance(layers, dbu)}
    for rule, layer, wider, run, space in WIDE_SPACING:
        result[rule] = wide_spacing(layers, dbu, layer, wider, run, space)
    return result, dbu, layers


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result, dbu, layers = check(*argv)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    failed = 0
    for rule, boxes in result.items():
        print(f"{rule} = {len(boxes)}")
        for box in boxes[:5]:
            print(f"  at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        failed += len(boxes)
    absent = [name for name in LAYERS if layers[name].is_empty()]
    if absent:
        print(f"not drawn, so nothing to measure: {', '.join(absent)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
