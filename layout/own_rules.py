"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a GDS of our own."""

import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# (layer, line wider than, run longer than, space), all in um
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


def layout_from_text(path):
    """Layout from lines of 'LAYER x1 y1 x2 y2' in um, where '#' starts a comment."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 5 or fields[0] not in LAYERS:
                raise ValueError(f"{path}:{number}: expected LAYER x1 y1 x2 y2, got {line.strip()!r}")
            x1, y1, x2, y2 = (float(field) for field in fields[1:])
            if x1 >= x2 or y1 >= y2:
                raise ValueError(f"{path}:{number}: empty rectangle")
            cell.shapes(layout.layer(*LAYERS[fields[0]])).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def circle(radius, points=64):
    """Polygon inscribed in a circle, so that a distance test errs towards a violation."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def lu_b(layout, cell):
    """Parts of N+ active outside NWell farther than 20 um from a contacted P+ substrate tie."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, "Cont"))
    reach = db.Region()
    for tie in ties.each_merged():
        reach.insert(tie.minkowski_sum(circle(TIE_DISTANCE / layout.dbu), False))
    far = nplus - reach
    return [box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in far.each_merged())]


def wide_spacing(layout, cell):
    """Edge pairs closer than the space that a wide line needs beside it, one list per rule."""
    dbu = layout.dbu
    violations = []
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, name).merged()
        half = round(width / 2 / dbu) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # The wide part is checked against the rest of the layer, its own narrow arms included
        pairs = wide.separation_check(
            metal - wide, round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1)
        for pair in pairs.each():
            violations.append((name, width, run, space, pair.to_dtype(dbu)))
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file, or a .txt list of rectangles")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args()

    if args.gds.endswith(".txt"):
        layout, cell = layout_from_text(args.gds)
    else:
        layout = db.Layout()
        layout.read(args.gds)
        cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"own rules: no cell {args.cell} in {args.gds}")
    if all(region(layout, cell, name).is_empty() for name in LAYERS):
        sys.exit(f"own rules: {args.gds} holds nothing on the layers that the rules read")

    far = lu_b(layout, cell)
    for box in far:
        print(f"LU.b: N+ at {box} is more than {TIE_DISTANCE:g} um from a substrate tie")
    wide = wide_spacing(layout, cell)
    for name, width, run, space, pair in wide:
        print(f"{name} wider than {width:g} um, run over {run:g} um: space below {space:g} um at {pair}")
    print(f"LU.b violations = {len(far)}")
    print(f"wide-metal spacing violations = {len(wide)}")
    sys.exit(1 if far or wide else 0)


if __name__ == "__main__":
    main()
