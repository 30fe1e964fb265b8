"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic.

    python3 layout/mend_rppd.py IN.gds OUT.gds

Magic writes the kit's rppd without EXTBlock, so the kit's LVS deck sees no resistor. The
block covers the resistor body (PolyRes) and both poly heads, grown by 0.18 um.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def mend(layout):
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        for part in (heads + bodies).merged().each():
            cell.shapes(block).insert(part.bbox().enlarged(grow, grow))
            count += 1
    return count


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    if mend(layout) == 0:
        print(f"mend_rppd: no rppd in {argv[1]}", file=sys.stderr)
    layout.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
