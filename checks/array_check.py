"""Layout check of a capacitor array: centroids and a closed ring of units."""

import klayout.db as db

from geometry import NoCell

MIM = (36, 0)
VMIM = (129, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
CENTROID_NM = 5


class ArrayError(Exception):
    """An array that can't be read."""


def connectivity(layout, cell):
    """Nets of the top plates and of the bottom plates, named by labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, spec in (("mim", MIM), ("vmim", VMIM), ("tm1", TOPMETAL1),
                       ("tv2", TOPVIA2), ("tm2", TOPMETAL2),
                       ("m4", METAL4), ("v4", VIA4), ("m5", METAL5)):
        index = layout.find_layer(*spec)
        if index is not None:
            layers[name] = l2n.make_layer(index, name)
        elif name in ("m4", "v4"):
            # bottom plates joined on Metal5 alone
            layers[name] = l2n.make_layer(name)
        else:
            raise ArrayError(f"{cell.name}: no layer {spec[0]}/{spec[1]}")
    for name, spec in (("tm2_text", TOPMETAL2_TEXT),
                       ("m5_text", METAL5_TEXT)):
        index = layout.find_layer(*spec)
        if index is None:
            raise ArrayError(f"{cell.name}: no labels on {spec[0]}/{spec[1]}")
        layers[name] = l2n.make_text_layer(index, name)

    # top plate up to its labels; bottom plate down to its rails
    chain = ("mim", "vmim", "tm1", "tv2", "tm2", "tm2_text")
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for lower, upper in (("m4", "v4"), ("v4", "m5"), ("m5", "m5_text")):
        l2n.connect(layers[lower], layers[upper])
    for name in ("mim", "tm1", "tm2", "m4", "m5"):
        l2n.connect(layers[name])
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return net.name if net is not None and net.name else ""


def units(layout, cell):
    """Every MIM with its box, top-plate net and bottom-plate net."""
    index = layout.find_layer(*MIM)
    if index is None:
        raise ArrayError(f"{cell.name}: no MIM layer")
    mims = list(db.Region(cell.begin_shapes_rec(index)).merged().each())
    if not mims:
        raise ArrayError(f"{cell.name}: no MIM shape")
    l2n, layers = connectivity(layout, cell)
    found = []
    for shape in mims:
        box = shape.bbox()
        centre = box.center()
        found.append({"box": box,
                      "top": net_at(l2n, layers["mim"], centre),
                      "bottom": net_at(l2n, layers["m5"], centre)})
    return found


def grid_of(found):
    """Column and row of each unit; a gap or an uneven pitch is a problem."""
    problems = []
    axes = []
    for axis in ("x", "y"):
        values = sorted({getattr(u["box"].center(), axis) for u in found})
        steps = {b - a for a, b in zip(values, values[1:])}
        if steps and max(steps) - min(steps) > CENTROID_NM:
            problems.append(f"units not on one pitch in {axis}: steps "
                            f"{sorted(steps)} nm")
        axes.append(values)
    xs, ys = axes
    place = {}
    for unit in found:
        key = (ys.index(unit["box"].center().y),
               xs.index(unit["box"].center().x))
        if key in place:
            problems.append(f"two units at row {key[0]} column {key[1]}")
        place[key] = unit
    for row in range(len(ys)):
        for column in range(len(xs)):
            if (row, column) not in place:
                problems.append(f"no unit at row {row} column {column} (x "
                                f"{xs[column] / 1000:.3f} y "
                                f"{ys[row] / 1000:.3f} um)")
    return place, len(ys), len(xs), problems


def check_ring(entry, place, rows, columns):
    """Every unit of the outer band is on the ring's net."""
    ring = entry.get("ring", {}).get("net")
    if not ring:
        return [f"the manifest names no ring net"]
    problems = []
    if rows < 3 or columns < 3:
        return [f"a grid of {rows} x {columns} units has no core inside a ring"]
    for (row, column), unit in sorted(place.items()):
        outer = row in (0, rows - 1) or column in (0, columns - 1)
        if outer and unit["top"] != ring:
            problems.append(f"ring unit at row {row} column {column} is on "
                            f"'{unit['top']}', not {ring}")
    return problems


def weighted(units_):
    area = sum(u["box"].area() for u in units_)
    x = sum(u["box"].area() * u["box"].center().x for u in units_) / area
    y = sum(u["box"].area() * u["box"].center().y for u in units_) / area
    return x, y


def check_centroids(entry, found):
    """Each capacitor, and its units on each rail, centred on the array."""
    problems = []
    whole = found[0]["box"]
    for unit in found[1:]:
        whole += unit["box"]
    cx, cy = whole.center().x, whole.center().y
    caps = [(c["net"], c["units"]) for c in entry.get("caps", [])]
    ring = entry.get("ring", {})
    if ring.get("net"):
        caps.append((ring["net"], None))
    if not caps:
        return ["the manifest names no capacitor"]
    for net, count in caps:
        mine = [u for u in found if u["top"] == net]
        if count is not None and len(mine) != count:
            problems.append(f"{net}: {len(mine)} units reach the net, the "
                            f"manifest draws {count}")
        if not mine:
            continue
        groups = [(net, mine)]
        for rail in sorted({u["bottom"] for u in mine}):
            groups.append((f"{net} on {rail or 'no rail'}",
                           [u for u in mine if u["bottom"] == rail]))
        for label, group in groups:
            x, y = weighted(group)
            if abs(x - cx) > CENTROID_NM or abs(y - cy) > CENTROID_NM:
                problems.append(f"{label}: centroid at x {x / 1000:.4f} y "
                                f"{y / 1000:.4f} um, the array's centre at x "
                                f"{cx / 1000:.4f} y {cy / 1000:.4f} um")
    return problems


def check_array(layout, name, entry):
    """Property name and problems of one capacitor array."""
    cell = layout.cell(name)
    if cell is None:
        raise NoCell(name)
    found = units(layout, cell)
    place, rows, columns, grid_problems = grid_of(found)
    ring = grid_problems + check_ring(entry, place, rows, columns)
    return [("centroids", check_centroids(entry, found)), ("ring", ring)]
