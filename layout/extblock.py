"""Add EXTBlock over every rppd of a GDS that Magic wrote without it."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180
GAP_NM = 310


def add_extblock(path):
    """Cover each resistor's poly, heads included, grown by 0.18 um, with
    gaps under 0.31 um (EXTB.b) filled, in the top cell, so that strips of
    a string share one block. Returns the count of top cells changed."""
    layout = db.Layout()
    layout.read(path)
    res = layout.find_layer(*POLYRES)
    if res is None:
        return 0
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    changed = 0
    for top in layout.top_cells():
        bodies = db.Region(top.begin_shapes_rec(res))
        if bodies.is_empty():
            continue
        heads = db.Region(top.begin_shapes_rec(poly)).interacting(bodies)
        cover = (heads + bodies).merged().sized(GROW_NM).merged()
        cover = cover.sized(GAP_NM // 2).merged().sized(-(GAP_NM // 2))
        cover -= db.Region(top.begin_shapes_rec(block))
        top.shapes(block).insert(cover)
        changed += 1
    layout.write(path)
    return changed


def main(argv):
    if len(argv) < 2:
        print("usage: extblock.py GDS ...", file=sys.stderr)
        return 2
    for path in argv[1:]:
        count = add_extblock(path)
        print(f"extblock: {path}: {count} top cell(s) with rppd")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
