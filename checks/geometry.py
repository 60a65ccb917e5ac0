"""Shapes of a layout that the layout checks share."""

import klayout.db as db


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
