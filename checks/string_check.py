"""Layout check of a resistor string: equal strips and a tied dummy at each end."""

import klayout.db as db

from geometry import NoCell, region
from ring_check import check_rings

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
POLYRES = (128, 0)
PITCH_NM = 5


class StringError(Exception):
    """A string that can't be read."""


def strips(layout, cell):
    """Every rppd body, left to right, with the nets of its two heads."""
    layers = {}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    for name, spec in (("poly", GATPOLY), ("cont", CONT), ("m1", METAL1),
                       ("res", POLYRES)):
        index = layout.find_layer(*spec)
        if index is None:
            raise StringError(f"{cell.name}: no layer {spec[0]}/{spec[1]}")
        layers[name] = l2n.make_layer(index, name)
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        raise StringError(f"{cell.name}: no labels on 8/25")
    text = l2n.make_text_layer(index, "m1_text")
    l2n.connect(layers["poly"])
    l2n.connect(layers["m1"])
    l2n.connect(layers["poly"], layers["cont"])
    l2n.connect(layers["cont"], layers["m1"])
    l2n.connect(layers["m1"], text)
    l2n.extract_netlist()

    bodies = db.Region(cell.begin_shapes_rec(
        layout.find_layer(*POLYRES))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*GATPOLY)))
    found = []
    for body in sorted(bodies.each(), key=lambda s: s.bbox().left):
        box = body.bbox()
        heads = sorted((h.bbox() for h in poly.interacting(
            db.Region(box.enlarged(0, 1))).each()), key=lambda b: b.bottom)
        nets = []
        for head in heads:
            net = l2n.probe_net(layers["poly"], head.center())
            nets.append(net.name if net is not None and net.name else "")
        found.append({"box": box, "heads": nets})
    return found


def check_string(layout, name, entry):
    """Property name and problems of one resistor string."""
    cell = layout.cell(name)
    if cell is None:
        raise NoCell(name)
    rail = entry.get("rail")
    count = entry.get("count")
    if not rail or not isinstance(count, int):
        raise StringError(f"{name}: the manifest gives no rail or count")
    found = strips(layout, cell)
    problems = []
    if len(found) != count + 2:
        problems.append(f"{len(found)} strips, the manifest draws {count} "
                        f"and a dummy at each end")
    sizes = {(s["box"].width(), s["box"].height()) for s in found}
    if len(sizes) > 1:
        problems.append(f"strips of {len(sizes)} sizes")
    lefts = [s["box"].left for s in found]
    steps = {b - a for a, b in zip(lefts, lefts[1:])}
    if steps and max(steps) - min(steps) > PITCH_NM:
        problems.append(f"strips not on one pitch: steps {sorted(steps)} nm")
    for label, strip in (("left", found[0]), ("right", found[-1])):
        if strip["heads"] != [rail, rail]:
            problems.append(f"{label} end strip at x "
                            f"{strip['box'].left / 1000:.3f} um has its ends "
                            f"on {strip['heads']}, not both on {rail}")
    for strip in found[1:-1]:
        if strip["heads"] == [rail, rail]:
            problems.append(f"strip at x {strip['box'].left / 1000:.3f} um "
                            f"inside the string is shorted to {rail}")
    return [("dummies", problems)]


def check_string_ring(layout, name, entry, places):
    """The string's tap ring, closed in diffusion and metal1 around every
    strip, heads and body."""
    cell = layout.cell(name)
    if cell is None:
        raise NoCell(name)
    layers = {"diffusion": region(layout, cell, ACTIV),
              "metal1": region(layout, cell, METAL1)}
    bodies = region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)
    return check_rings(name, entry, layers, bodies.bbox(), places)
