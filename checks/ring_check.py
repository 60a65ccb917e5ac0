"""Tap rings of the layout check."""

import klayout.db as db

from geometry import NoCell, box_nm, box_text, gap_text, ring_gaps, um


class RingError(Exception):
    """A ring of the manifest that can't be read."""


class NotPlaced(Exception):
    """A part that the cell being checked does not place."""


def rings_of(entry):
    """The rings of a manifest entry, each as (label, ring)."""
    ring = entry.get("ring")
    if not ring:
        return []
    if ring.get("kind") == "iso":
        return [("body", ring["body"]), ("well", ring["well_ring"])]
    return [(ring.get("kind", "ring"), ring)]


class Places:
    """Every placement of a part in the cell being checked (host), found
    through the whole hierarchy. A part checked as its own cell has none
    to name."""

    def __init__(self, layout, name, host=None):
        cell = layout.cell(name)
        if cell is None:
            raise NoCell(name)
        self.host = host if host and host != name else None
        self.trans = []
        if self.host is None:
            return

        # walk down from the host to each instance of the part
        top = layout.cell(self.host)
        if top is None:
            raise NotPlaced(self.host)
        walk = db.RecursiveInstanceIterator(layout, top)
        walk.targets = [cell.cell_index()]
        for _ in walk.each():
            self.trans.append(walk.trans() * walk.inst_trans())
        if not self.trans:
            raise NotPlaced(self.host)

    def text(self, box):
        """The box in the host at each placement, to follow a message;
        empty for a part checked as its own cell."""
        if self.host is None:
            return ""
        boxes = sorted((trans * box for trans in self.trans),
                       key=lambda b: (b.left, b.bottom))
        return f", in {self.host} at " + " and at ".join(
            box_text(b) for b in boxes)


def check_rings(name, entry, layers, group, places):
    """Each ring merges, in each of the layers (label to region), into one
    shape with one hole around the group's box, and an open ring names the
    place of every gap."""
    problems = []
    rings = rings_of(entry)
    if not rings:
        return ["no ring in the manifest"]
    if group.empty() or group.area() == 0:
        return ["nothing found for the ring to enclose"]
    for label, ring in rings:
        try:
            inner, outer = box_nm(ring["inner"]), box_nm(ring["outer"])
        except (KeyError, TypeError, ValueError):
            raise RingError(f"{name}: {label} ring has no inner and outer "
                            f"box")
        band = db.Region(outer) - db.Region(inner)
        for layer_name, shapes in layers.items():
            # shapes that touch at a corner alone are not joined
            merged = (shapes & band).merged(True, 0)
            polygons = list(merged.each())
            holes = polygons[0].holes() if len(polygons) == 1 else None
            if len(polygons) == 1 and holes == 1:
                hole = db.Region(db.Polygon(
                    list(polygons[0].each_point_hole(0))))
                if not (db.Region(group) - hole).is_empty():
                    problems.append(f"{label} ring {layer_name}: the group "
                                    f"is not inside its hole")
                continue

            # name each break, else the first piece
            head = (f"{label} ring {layer_name}: {len(polygons)} pieces, "
                    f"{holes if holes is not None else '-'} holes")
            gaps = ring_gaps(merged, inner, outer)
            for where, box in gaps:
                problems.append(f"{head}, {gap_text(where, box)}"
                                f"{places.text(box)}")
            if not gaps:
                where = polygons[0].bbox() if polygons else band.bbox()
                problems.append(f"{head}, no break found on a side, the "
                                f"first piece at x {um(where.left)} y "
                                f"{um(where.bottom)} um{places.text(where)}")
    return problems
