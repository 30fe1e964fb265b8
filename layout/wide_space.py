"""Measures the space beside wide metal on a drawn cell.

    python3 layout/wide_space.py IN.gds CELL

The specification asks the project to measure this rule of the kit in a script of its own: the
space beside a line wider than 0.3 um on Metal1 is 0.22 um, and beside a line wider than
0.39 um on Metal2 to 5 it is 0.24 um, each over a parallel run above 1 um; it is 0.6 um where
width and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above
50 um. The kit's KLayout deck checks each metal against its own wide parts with a shielded
separation check, which reports a short space beside a narrow line but not one between two
lines that are both wide. This script takes every pair of facing edges of the merged metal,
closer than the space over a run above the limit (KLayout's space check, which finds pairs
between shapes and notches within one), and keeps the pairs of which one edge runs along a part
of a line wider than the width for more than the run.

Prints one line a rule with its count and one a violation. Exits 0 when every count is zero,
1 on a violation, and 2 when the file or the cell can't be read or the cell holds no metal.
"""

import sys

import klayout.db as db

# name, (layer, datatype), space, width, run, in um
RULES = [
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).strip()})") from None
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable(f"{path}: no cell {name}")
    return layout, cell


def metal(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(shapes, dbu, space, width, run):
    """Edge pairs closer than space over a run above run, one edge along a line wider than width."""
    half = int(round(width / 2 / dbu))
    # a line exactly 'width' wide vanishes when shrunk by half of it: only wider parts stay
    wide_edges = shapes.sized(-half).sized(half).edges()
    run_dbu = int(round(run / dbu))
    pairs = shapes.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                               run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        along = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if along > run_dbu:
            found.append(pair.to_dtype(dbu))
    return found


def measure(path, name):
    """Lines of the report and the number of violations."""
    layout, cell = read_cell(path, name)
    # each layer read and merged once, for all of its rules
    shapes = {layer: metal(layout, cell, layer) for layer in dict.fromkeys(r[1] for r in RULES)}
    if all(region.is_empty() for region in shapes.values()):
        raise Unreadable(f"{path}: cell {name} holds no metal on the measured layers")
    lines = []
    total = 0
    for rule, layer, space, width, run in RULES:
        found = violations(shapes[layer], layout.dbu, space, width, run)
        lines.append(f"{rule} layer {layer[0]}/{layer[1]}: {len(found)} spaces under {space} um "
                     f"beside a line wider than {width} um over a run above {run} um")
        for pair in found:
            lines.append(f"  {rule} at {pair}")
        total += len(found)
    return lines, total


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    try:
        lines, total = measure(path, name)
    except Unreadable as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    print(f"space beside wide metal in {name} of {path}")
    print("\n".join(lines))
    print(f"{total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
