"""Layout check of khotile primitives: end dummies, closed rings, centroids."""

import argparse
import json
import pathlib
import sys

import klayout.db as db

from array_check import ArrayError, check_array
from geometry import NoCell, box_nm, region, row_gates, um
from iso_check import check_isolation
from mirror_check import check_mirror_centroids
from nets import Nets, name as net_name, same
from ring_check import (NotPlaced, Places, RingError,
                        check_rings as judge_rings, rings_of)
from string_check import StringError, check_string, check_string_ring

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
CENTROID_NM = 5
PITCH_NM = 5


class CheckError(Exception):
    """An input that can't be read."""


def load_gds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})")
    if layout.cells() == 0:
        raise CheckError(f"{path}: GDS holds no cell")
    return layout


def load_manifest(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such manifest")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not valid JSON ({error})")
    if not isinstance(data, dict) or not data:
        raise CheckError(f"{path}: expected an object of primitives")
    return data


class Primitive:
    """One primitive of the manifest and its shapes in the GDS."""

    def __init__(self, layout, name, entry):
        self.name = name
        self.entry = entry
        self.cell = layout.cell(name)
        if self.cell is None:
            raise NoCell(name)
        self.activ = region(layout, self.cell, ACTIV)
        self.poly = region(layout, self.cell, GATPOLY)
        self.cont = region(layout, self.cell, CONT)
        self.metal1 = region(layout, self.cell, METAL1)
        self.gates = self.activ & self.poly
        self.layout = layout
        self._nets = None

    @property
    def nets(self):
        """Nets traced from the geometry, on first use."""
        if self._nets is None:
            self._nets = Nets(self.layout, self.cell)
        return self._nets

    def rows(self):
        try:
            return self.entry["rows"], round(self.entry["pitch"] * 1000)
        except (KeyError, TypeError):
            raise CheckError(f"{self.name}: manifest entry has no rows or "
                             f"pitch")

    def gates_on(self, island):
        """Gate shapes on one diffusion island, sorted by x centre."""
        shapes = self.gates.interacting(db.Region(island))
        return sorted((g.bbox().center().x, g) for g in shapes.each())

    def row_island(self, row, pitch):
        """The diffusion island under the row's first manifest slot."""
        x0 = round(row["x"][0] * 1000) + pitch // 2
        y0 = round(row.get("y", 0) * 1000)
        probe = db.Region(db.Box(x0 - 1, y0 - 1, x0 + 1, y0 + 1))
        islands = [p for p in self.activ.each()
                   if not (db.Region(p) & probe).is_empty()]
        return islands[0] if islands else None


def check_ends(prim):
    """An end dummy at each end of every row, at the pitch, tied off."""
    problems = []
    rows, pitch = prim.rows()
    ring = prim.entry.get("ring")
    for number, row in enumerate(rows):
        order = row.get("order", "")
        xs = [round(x * 1000) + pitch // 2 for x in row.get("x", [])]
        if len(order) != len(xs) or len(order) < 3:
            raise CheckError(f"{prim.name}: row {number} order and x differ "
                             f"in length")
        island = prim.row_island(row, pitch)
        if island is None:
            problems.append(f"row {number}: no diffusion at x "
                            f"{um(xs[0])} um")
            continue
        gates = prim.gates_on(island)
        centres = [x for x, _ in gates]
        if len(gates) != len(xs):
            problems.append(f"row {number}: {len(gates)} gates on the "
                            f"diffusion at x {um(centres[0])} um, the "
                            f"manifest has {len(xs)}")
        for (xa, _), (xb, _) in zip(gates, gates[1:]):
            if abs(xb - xa - pitch) > PITCH_NM:
                problems.append(f"row {number}: gates at x {um(xa)} and "
                                f"{um(xb)} um are {um(xb - xa)} um apart, "
                                f"not {um(pitch)}")
        for end, slot in ((gates[0], 0), (gates[-1], len(xs) - 1)):
            x, shape = end
            if abs(x - xs[slot]) > PITCH_NM or order[slot] != "*":
                problems.append(f"row {number}: end gate at x {um(x)} um is "
                                f"no dummy of the manifest")
                continue
            if ring and not tied_to_ring(prim, shape):
                problems.append(f"row {number}: dummy gate at x {um(x)} um "
                                f"is not tied to the ring")
    return problems


def tied_to_ring(prim, gate):
    """The gate's poly is on the net of the ring's metal, through any
    metal."""
    ring = rings_of(prim.entry)[0][1]
    outer, inner = box_nm(ring["outer"]), box_nm(ring["inner"])
    corner = db.Point((outer.left + inner.left) // 2,
                      (outer.bottom + inner.bottom) // 2)
    ring_net = prim.nets.at("m1", corner)
    gate_net = prim.nets.at("poly", gate.bbox().center())
    return same(gate_net, ring_net)


def check_rings(prim, places):
    """The ring of a pair or a mirror, closed around its gates."""
    return judge_rings(prim.name, prim.entry,
                       {"diffusion": prim.activ, "metal1": prim.metal1},
                       prim.gates.bbox(), places)


def centroid(shapes):
    area = sum(s.area() for s in shapes)
    x = sum(s.area() * s.bbox().center().x for s in shapes) / area
    y = sum(s.area() * s.bbox().center().y for s in shapes) / area
    return x, y


def check_centroids(prim):
    """A and B gates of every ABBA segment share their centroid."""
    problems = []
    figures = {}
    rows, pitch = prim.rows()
    for row in rows:
        segments = row.get("segment", [])
        order = row.get("order", "")
        xs = [round(x * 1000) + pitch // 2 for x in row.get("x", [])]
        if not xs:
            raise CheckError(f"{prim.name}: a row has no x positions")

        gates = row_gates(prim.gates, row, pitch)
        # A or B by the net of each gate, not by its manifest slot
        try:
            sides = {prim.entry["nets"]["ga"]: "A",
                     prim.entry["nets"]["gb"]: "B"}
        except (KeyError, TypeError):
            raise CheckError(f"{prim.name}: manifest entry has no gate "
                             f"nets ga and gb")
        groups = {}
        for x, shape in gates:
            slot = min(range(len(xs)), key=lambda i: abs(xs[i] - x))
            if abs(xs[slot] - x) > pitch // 2 or order[slot] not in "AB":
                continue
            net = net_name(prim.nets.at("poly", shape.bbox().center()))
            side = sides.get(net)
            if side is None:
                problems.append(f"gate at x {um(x)} um is on "
                                f"{net or 'no labelled net'}, neither "
                                f"gate of the pair")
                continue
            if side != order[slot]:
                problems.append(f"gate at x {um(x)} um is on {net}, where "
                                f"the manifest draws {order[slot]}")
            groups.setdefault((segments[slot], side), []).append(shape)
        for segment in sorted({key[0] for key in groups}):
            a = groups.get((segment, "A"), [])
            b = groups.get((segment, "B"), [])
            if not a or not b:
                problems.append(f"segment {segment}: no A or no B gate")
                continue
            (ax, ay), (bx, by) = centroid(a), centroid(b)
            figures[segment] = ((ax, ay), (bx, by))
            if abs(ax - bx) > CENTROID_NM or abs(ay - by) > CENTROID_NM:
                problems.append(f"segment {segment}: A centroid at x "
                                f"{ax / 1000:.4f} y {ay / 1000:.4f} um, B at "
                                f"x {bx / 1000:.4f} y {by / 1000:.4f} um")
    return problems, figures


def expand(names, entries):
    """The names with every unit replaced by the primitives it places, each
    as (name, the cell being checked)."""
    expanded = []
    for name in names:
        entry = entries.get(name)
        if entry is None or entry.get("kind") != "unit":
            expanded.append((name, name))
            continue
        parts = entry.get("parts")
        if (not isinstance(parts, list) or not parts
                or not all(isinstance(part, str) for part in parts)):
            raise CheckError(f"{name}: manifest entry has no list of parts")
        expanded.extend((part, name) for part in parts)
    return expanded


def check_leaves(layout, name, entry):
    """A cell of bare leaves: each leaf that it names is placed in it."""
    cell = layout.cell(name)
    if cell is None:
        raise NoCell(name)
    leaves = entry["leaves"]
    if (not isinstance(leaves, list) or not leaves
            or not all(isinstance(leaf, str) for leaf in leaves)):
        raise CheckError(f"{name}: manifest entry has no list of leaves")
    placed = {layout.cell(index).name
              for index in cell.called_cells()}
    return [("leaves", [f"{leaf} is not placed" for leaf in leaves
                        if leaf not in placed])]


def check(gds, manifest, only=None):
    """Lines of the report and the count of failures."""
    layout = load_gds(gds)
    entries = load_manifest(manifest)
    names = expand(only or sorted(entries), entries)
    lines, failures = [], 0
    for name, host in names:
        entry = entries.get(name)
        if entry is None:
            lines.append(f"{name}: FAIL not in the manifest")
            failures += 1
            continue
        if entry.get("kind") not in ("pair", "mirror", "caparray", "rstring",
                                     "cell"):
            lines.append(f"{name}: FAIL no check for a {entry.get('kind')!r}")
            failures += 1
            continue
        try:
            if entry["kind"] == "cell":
                properties = check_leaves(layout, name, entry)
            elif entry["kind"] == "caparray":
                properties = check_array(layout, name, entry)
            elif entry["kind"] == "rstring":
                places = Places(layout, name, host)
                properties = check_string(layout, name, entry) + [
                    ("ring", check_string_ring(layout, name, entry, places))]
            else:
                prim = Primitive(layout, name, entry)
                places = Places(layout, name, host)
                properties = [("end dummies", check_ends(prim)),
                              ("ring", check_rings(prim, places))]
                if entry["kind"] == "pair":
                    properties.append(("centroids",
                                       check_centroids(prim)[0]))
                else:
                    properties.append(("centroids",
                                       check_mirror_centroids(prim)))
                if (entry.get("ring") or {}).get("kind") == "iso":
                    properties.append(("isolation",
                                       check_isolation(layout, prim.cell,
                                                       entry["ring"],
                                                       places)))
        except NoCell:
            lines.append(f"{name}: FAIL not found in {gds}")
            failures += 1
            continue
        except NotPlaced:
            lines.append(f"{name}: FAIL not placed in {host}")
            failures += 1
            continue
        except KeyError as error:
            raise CheckError(f"{name}: manifest entry has no {error}")
        except (TypeError, ValueError) as error:
            raise CheckError(f"{name}: manifest entry is garbled ({error})")
        except (ArrayError, RingError, StringError) as error:
            raise CheckError(str(error))
        for label, problems in properties:
            if problems:
                failures += 1
                for problem in problems:
                    lines.append(f"{name} {label}: FAIL {problem}")
            else:
                lines.append(f"{name} {label}: pass")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("manifest")
    parser.add_argument("--only", action="append",
                        help="check this primitive alone (repeatable)")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.gds, args.manifest, args.only)
    except CheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if failures:
        print(f"layout check: {failures} failed")
        return 1
    print("layout check: every property holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
