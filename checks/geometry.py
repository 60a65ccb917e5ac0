"""Shapes of a layout that the layout checks share."""

import klayout.db as db


class NoCell(Exception):
    """A primitive of the manifest that the GDS does not hold."""


def region(layout, cell, layer):
    """One layer of a cell, hierarchy flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def box_nm(values):
    x1, y1, x2, y2 = (round(v * 1000) for v in values)
    return db.Box(x1, y1, x2, y2)


def row_gates(gates, row, pitch):
    """Gates along one manifest row, on one diffusion or not, left to
    right with their centres in nm."""
    xs = [round(x * 1000) + pitch // 2 for x in row["x"]]
    y = round(row.get("y", 0) * 1000)
    band = db.Box(xs[0] - pitch, y - 1000, xs[-1] + pitch, y + 1000)
    return sorted((g.bbox().center().x, g) for g in
                  (gates & db.Region(band)).each())


def ring_sides(inner, outer):
    """The four sides and four corners of a ring band, each a box with
    the axis that runs along it (None for a corner)."""
    return [
        ("bottom side", db.Box(inner.left, outer.bottom, inner.right,
                               inner.bottom), "x"),
        ("top side", db.Box(inner.left, inner.top, inner.right, outer.top),
         "x"),
        ("left side", db.Box(outer.left, inner.bottom, inner.left,
                             inner.top), "y"),
        ("right side", db.Box(inner.right, inner.bottom, outer.right,
                              inner.top), "y"),
        ("bottom left corner", db.Box(outer.left, outer.bottom, inner.left,
                                      inner.bottom), None),
        ("bottom right corner", db.Box(inner.right, outer.bottom,
                                       outer.right, inner.bottom), None),
        ("top left corner", db.Box(outer.left, inner.top, inner.left,
                                   outer.top), None),
        ("top right corner", db.Box(inner.right, inner.top, outer.right,
                                    outer.top), None),
    ]


def ring_gaps(shapes, inner, outer):
    """Every break along the sides of a ring band, as (where, box), and
    every corner with no shape at all. A side of a closed ring is one
    piece from end to end, so a break lies before the first piece, after
    the last and between each two."""
    gaps = []
    for where, side, axis in ring_sides(inner, outer):
        if side.width() <= 0 or side.height() <= 0:
            continue
        pieces = (shapes & db.Region(side)).merged(True, 0)
        if axis is None:
            if pieces.is_empty():
                gaps.append((where, side))
            continue

        # spans of the pieces along the side
        if axis == "x":
            start, end = side.left, side.right
            spans = sorted((p.bbox().left, p.bbox().right)
                           for p in pieces.each())
        else:
            start, end = side.bottom, side.top
            spans = sorted((p.bbox().bottom, p.bbox().top)
                           for p in pieces.each())

        # breaks before, between and after them
        stretches = []
        if not spans:
            stretches.append((start, end))
        else:
            if spans[0][0] > start:
                stretches.append((start, spans[0][0]))
            reach = spans[0][1]
            for low, high in spans[1:]:
                stretches.append(tuple(sorted((reach, low))))
                reach = max(reach, high)
            if reach < end:
                stretches.append((reach, end))
        for a, b in stretches:
            if axis == "x":
                gaps.append((where, db.Box(a, side.bottom, b, side.top)))
            else:
                gaps.append((where, db.Box(side.left, a, side.right, b)))
    return gaps


def box_text(box):
    """A box's place in um."""
    return (f"x {um(box.left)} to {um(box.right)} um, y {um(box.bottom)} "
            f"to {um(box.top)} um")


def gap_text(where, box):
    """A gap's place in um."""
    return f"open at {box_text(box)}, on its {where}"
