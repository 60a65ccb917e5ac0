"""Layout check of an iso ring: the p-well cut off from the substrate."""

import klayout.db as db

from geometry import box_nm, gap_text, region, ring_gaps

NWELL = (31, 0)
NBULAY = (32, 0)
# nBuLay reaches under the n-well ring by at least this, nm
OVERLAP_NM = 5


def check_isolation(layout, cell, ring, places):
    """The n-well ring is closed around the p-well, and the nBuLay lies
    under the whole p-well and reaches under the n-well all round."""
    try:
        body = box_nm(ring["body"]["outer"])
        well_inner = box_nm(ring["well_ring"]["inner"])
        well_outer = box_nm(ring["well_ring"]["outer"])
    except (KeyError, TypeError, ValueError):
        return ["the manifest gives no body or n-well ring box"]
    nwell = region(layout, cell, NWELL)
    nbulay = region(layout, cell, NBULAY)

    # the n-well piece around the body ring
    around = [p for p in nwell.each()
              if p.holes() >= 1 and p.bbox().contains(well_outer.center())
              and db.Region(p.bbox()).covering(db.Region(body)).count()]
    if len(around) != 1:
        head = (f"no closed n-well ring around the p-well: {len(around)} "
                f"n-well pieces with a hole enclose it")
        gaps = ring_gaps(nwell, well_inner, well_outer)
        return ([f"{head}, {gap_text(where, box)}{places.text(box)}"
                 for where, box in gaps] or [head])
    piece = around[0]
    holes = [db.Region(db.Polygon(list(piece.each_point_hole(index))))
             for index in range(piece.holes())]
    inside = [hole for hole in holes
              if (db.Region(body) - hole).is_empty()]
    if len(inside) != 1:
        return ["the n-well ring has no hole that holds the body ring"]
    hole = inside[0]

    problems = []
    if not (hole & nwell).is_empty():
        problems.append("n-well inside the p-well")
    short = hole.sized(OVERLAP_NM) - nbulay
    if not short.is_empty():
        where = short.bbox()
        problems.append(f"the nBuLay leaves the p-well open to the "
                        f"substrate near x {where.left / 1000:.3f} y "
                        f"{where.bottom / 1000:.3f} um")
    return problems
