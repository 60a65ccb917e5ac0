"""Tap rings of the block's resistor strings."""

import json
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests"))

import layout_check  # noqa: E402
from geometry import box_nm  # noqa: E402
from drawn_copy import drawn_copy  # noqa: E402

STRINGS = {"bias": "bias_res", "vcm_ref": "vcm_ref_divider"}
SIDES = ("bottom side", "top side", "left side", "right side")
# diffusion, contact, metal1 and pSD of the ring
RING_LAYERS = ((1, 0), (6, 0), (8, 0), (14, 0))
CUT_NM = 1000
SLACK_NM = 2000
PLACE = re.compile(r"x (-?[\d.]+) to (-?[\d.]+) um, y (-?[\d.]+) to "
                   r"(-?[\d.]+) um")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strings")
    print("drawing bias and vcm_ref in a copy")
    return drawn_copy(folder, cells="bias vcm_ref") / "build" / "layout"


def run_script(gds, manifest, name):
    done = subprocess.run(
        [sys.executable, str(ROOT / "checks" / "layout_check.py"), str(gds),
         str(manifest), "--only", name],
        capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def ring_boxes(folder, part):
    entry = json.loads((folder / "manifest.json").read_text())[part]
    return box_nm(entry["ring"]["inner"]), box_nm(entry["ring"]["outer"])


def side_cut(inner, outer, side):
    """A 1 um cut across the ring band at the middle of one side, a little
    past both edges, and the gap it leaves."""
    middle = inner.center()
    if side in ("bottom side", "top side"):
        low, high = ((outer.bottom, inner.bottom) if side == "bottom side"
                     else (inner.top, outer.top))
        x = middle.x - CUT_NM // 2
        return (db.Box(x, low - 100, x + CUT_NM, high + 100),
                db.Box(x, low, x + CUT_NM, high))
    low, high = ((outer.left, inner.left) if side == "left side"
                 else (inner.right, outer.right))
    y = middle.y - CUT_NM // 2
    return (db.Box(low - 100, y, high + 100, y + CUT_NM),
            db.Box(low, y, high, y + CUT_NM))


def cut_part(source, target, part, box):
    """The part's cell flattened and the box cut out of its ring layers,
    every placement of it in the GDS cut alike."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(part)
    cell.flatten(True)
    for spec in RING_LAYERS:
        index = layout.find_layer(*spec)
        shapes = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    layout.write(str(target))
    return layout


def placements(layout, host, part):
    """The part's placements straight in the host cell, as transformations."""
    return [inst.cplx_trans for inst in layout.cell(host).each_inst()
            if inst.cell.name == part]


def places_in(text):
    """Boxes in nm of the places that a message names, in its order."""
    boxes = []
    for match in PLACE.findall(text):
        left, right, bottom, top = (round(float(value) * 1000)
                                    for value in match)
        boxes.append(db.Box(left, bottom, right, top))
    return boxes


def near(box, expected):
    return all(abs(a - b) <= SLACK_NM for a, b in zip(
        (box.left, box.bottom, box.right, box.top),
        (expected.left, expected.bottom, expected.right, expected.top)))


def gap_lines(lines, part, layer):
    return [line for line in lines
            if line.startswith(f"{part} ring: FAIL") and f" {layer}:" in line]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("host", sorted(STRINGS))
def test_cut_in_a_string_ring_is_named(built, tmp_path, host, side):
    part = STRINGS[host]
    cut, gap = side_cut(*ring_boxes(built, part), side)
    print(f"cutting {part} in {host} on its {side}")
    gds = tmp_path / f"{host}.gds"
    layout = cut_part(built / f"{host}.gds", gds, part, cut)
    lines, failures = layout_check.check(gds, built / "manifest.json",
                                         [host])
    print("\n".join(line for line in lines if "FAIL" in line))

    # the string itself is whole, the ring alone fails
    assert failures == 1, lines
    assert f"{part} dummies: pass" in lines

    # its place in the part and in the host
    (trans,) = placements(layout, host, part)
    for layer in ("diffusion", "metal1"):
        (line,) = gap_lines(lines, part, layer)
        assert f"on its {side}, in {host} at x" in line, line
        own, placed = places_in(line)
        assert near(own, gap), line
        assert near(placed, trans * gap), line


@pytest.mark.parametrize("host", sorted(STRINGS))
def test_script_fails_a_cut_string_ring(built, tmp_path, host):
    part = STRINGS[host]
    cut, _ = side_cut(*ring_boxes(built, part), "left side")
    gds = tmp_path / f"{host}.gds"
    cut_part(built / f"{host}.gds", gds, part, cut)
    status, out = run_script(gds, built / "manifest.json", host)
    print(out)
    assert status == 1
    assert f"{part} ring: FAIL p ring diffusion" in out


@pytest.mark.parametrize("host", sorted(STRINGS))
def test_uncut_cells_pass(built, host):
    status, out = run_script(built / f"{host}.gds", built / "manifest.json",
                             host)
    print(out)
    assert status == 0, out
    assert f"{STRINGS[host]} ring: pass" in out


@pytest.mark.parametrize("part, count", [("bias_corep", 4), ("bias_m2", 2)])
def test_every_placement_of_a_mirror_is_named(built, tmp_path, part, count):
    cut, gap = side_cut(*ring_boxes(built, part), "bottom side")
    print(f"cutting {part}, placed {count} times in bias")
    gds = tmp_path / "bias.gds"
    layout = cut_part(built / "bias.gds", gds, part, cut)
    lines, failures = layout_check.check(gds, built / "manifest.json",
                                         ["bias"])
    assert failures == 1, lines
    expected = sorted((trans * gap for trans in placements(
        layout, "bias", part)), key=lambda box: (box.left, box.bottom))
    assert len(expected) == count
    for layer in ("diffusion", "metal1"):
        (line,) = gap_lines(lines, part, layer)
        print(line)
        own, *placed = places_in(line)
        assert near(own, gap), line
        assert placed == expected, line


def test_string_without_ring_fails(built, tmp_path):
    entries = json.loads((built / "manifest.json").read_text())
    entries["bias_res"]["ring"] = None
    manifest = tmp_path / "manifest.json"
    manifest.write_text(json.dumps(entries))
    lines, failures = layout_check.check(built / "bias.gds", manifest,
                                         ["bias"])
    assert failures == 1
    assert "bias_res ring: FAIL no ring in the manifest" in lines


def test_string_ring_without_boxes_fails(built, tmp_path):
    entries = json.loads((built / "manifest.json").read_text())
    del entries["vcm_ref_divider"]["ring"]["inner"]
    manifest = tmp_path / "manifest.json"
    manifest.write_text(json.dumps(entries))
    status, out = run_script(built / "vcm_ref.gds", manifest, "vcm_ref")
    assert status == 2
    assert "vcm_ref_divider: p ring has no inner and outer box" in out


def test_part_the_host_does_not_place_fails(built, tmp_path):
    # a spare copy of the string, in the GDS but outside bias
    layout = db.Layout()
    layout.read(str(built / "bias.gds"))
    spare = layout.create_cell("spare_res")
    spare.copy_tree(layout.cell("bias_res"))
    gds = tmp_path / "bias.gds"
    layout.write(str(gds))
    entries = json.loads((built / "manifest.json").read_text())
    entries["spare_res"] = entries["bias_res"]
    entries["bias"]["parts"].append("spare_res")
    manifest = tmp_path / "manifest.json"
    manifest.write_text(json.dumps(entries))
    lines, failures = layout_check.check(gds, manifest, ["bias"])
    assert failures == 1, lines
    assert "spare_res: FAIL not placed in bias" in lines
