"""Places of the gaps that the ring check reports."""

import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "tests"))

import geometry  # noqa: E402
import layout_check  # noqa: E402
import ring_check  # noqa: E402
from drawn_copy import drawn_copy  # noqa: E402
from test_layout_check import draw, manifest, run  # noqa: E402

# the drawn quad's p+ ring, nm
INNER = db.Box(-2000, -2000, 8000, 2000)
OUTER = db.Box(-3000, -3000, 9000, 3000)


def cut(path, *boxes, layers=((1, 0), (8, 0))):
    """Boxes cut out of the ring's diffusion and metal1 in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.flatten(True)
    for spec in layers:
        index = layout.find_layer(*spec)
        shapes = db.Region(cell.shapes(index))
        for box in boxes:
            shapes -= db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    layout.write(str(path))


def ring_lines(tmp_path, *boxes):
    path = tmp_path / "q.gds"
    entry = draw(path)
    cut(path, *boxes)
    lines, failures = run(path, manifest(tmp_path / "m.json",
                                         {"quad": entry}))
    return [line for line in lines if line.startswith("quad ring")], failures


def test_gap_away_from_a_corner_is_named(tmp_path):
    lines, failures = ring_lines(tmp_path, db.Box(3000, -3100, 4000, -1900))
    assert failures == 1
    assert len(lines) == 2, lines
    for layer in ("diffusion", "metal1"):
        assert (f"quad ring: FAIL p ring {layer}: 1 pieces, 0 holes, open at "
                f"x 3.000 to 4.000 um, y -3.000 to -2.000 um, on its bottom "
                f"side") in lines, lines


def test_two_gaps_are_both_named(tmp_path):
    lines, _ = ring_lines(tmp_path, db.Box(7900, 500, 9100, 700),
                          db.Box(1000, 1900, 1200, 3100))
    diffusion = [line for line in lines if "ring diffusion" in line]
    assert len(diffusion) == 2, lines
    assert all("2 pieces" in line for line in diffusion), lines
    assert any("open at x 1.000 to 1.200 um, y 2.000 to 3.000 um, on its "
               "top side" in line for line in diffusion), lines
    assert any("open at x 8.000 to 9.000 um, y 0.500 to 0.700 um, on its "
               "right side" in line for line in diffusion), lines


def test_empty_corner_is_named(tmp_path):
    lines, _ = ring_lines(tmp_path, db.Box(8000, 2000, 9000, 3000),
                          db.Box(7999, 1999, 9001, 3001))
    assert any("open at x 8.000 to 9.000 um, y 2.000 to 3.000 um, on its "
               "top right corner" in line for line in lines), lines


def test_cut_of_one_grid_step_fails_and_a_notch_passes(tmp_path):
    # a notch leaving 1 nm of the band closed, then 1 nm more cut through
    lines, failures = ring_lines(tmp_path, db.Box(3000, -3000, 3001, -2001))
    assert failures == 0, lines
    lines, failures = ring_lines(tmp_path, db.Box(3000, -3000, 3001, -2000))
    assert failures == 1
    assert any("open at x 3.000 to 3.001 um" in line for line in lines)


def test_gaps_found_in_order_either_way(tmp_path):
    # a wide cut left of a narrow one, and the other way round
    band = db.Region(OUTER) - db.Region(INNER)
    for first, second in (((0, 500), (2000, 2010)),
                          ((0, 10), (2000, 2500))):
        shapes = band - db.Region(db.Box(first[0], -3000, first[1], -2000))
        shapes -= db.Region(db.Box(second[0], -3000, second[1], -2000))
        gaps = geometry.ring_gaps(shapes, INNER, OUTER)
        assert [(where, box.left, box.right) for where, box in gaps] == [
            ("bottom side", *first), ("bottom side", *second)]


def test_closed_ring_has_no_gap():
    band = db.Region(OUTER) - db.Region(INNER)
    assert geometry.ring_gaps(band, INNER, OUTER) == []


def test_ring_without_boxes_fails(tmp_path):
    entry = draw(tmp_path / "q.gds")
    for broken in ({"kind": "p", "net": "vss", "outer": [-3, -3, 9, 3]},
                   dict(entry["ring"], inner=[-2, -2, 8])):
        entry["ring"] = broken
        with pytest.raises(layout_check.CheckError,
                           match="quad: manifest entry"):
            run(tmp_path / "q.gds", manifest(tmp_path / "m.json",
                                             {"quad": entry}))


def test_cut_through_the_n_well_is_named(tmp_path):
    entry = draw(tmp_path / "q.gds", iso="cut")
    lines, _ = run(tmp_path / "q.gds",
                   manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("quad isolation: FAIL no closed n-well ring" in line and
               "open at x -5.500 to -4.500 um, y 0.000 to 0.005 um, on its "
               "left side" in line for line in lines), lines


def test_cut_in_a_built_ring_is_named(tmp_path):
    # 1 um across kt_pair_n's p+ ring at x 68.6 um on its bottom side
    folder = drawn_copy(tmp_path, cells="kt_pair_n") / "build" / "layout"
    gds = folder / "kt_pair_n.gds"
    cut(gds, db.Box(68100, -6000, 69100, -3000))
    lines, failures = layout_check.check(gds, folder / "manifest.json",
                                         ["kt_pair_n"])
    assert failures == 1, lines
    for layer in ("diffusion", "metal1"):
        assert (f"kt_pair_n ring: FAIL p ring {layer}: 1 pieces, 0 holes, open "
                f"at x 68.100 to 69.100 um, y -5.000 to -4.000 um, on its "
                f"bottom side") in lines, lines


@pytest.mark.parametrize("overlap", [0, 10])
def test_staggered_break_is_named(tmp_path, overlap):
    # the side's two halves meet at a corner point, or miss by 20 nm
    lines, failures = ring_lines(
        tmp_path, db.Box(3000, -3000, 3500, -2500 + overlap),
        db.Box(3500, -2500 - overlap, 4000, -2000))
    assert failures == 1
    assert any("p ring diffusion: 1 pieces, 0 holes, open at x 3.500 to "
               "3.500 um, y -3.000 to -2.000 um, on its bottom side" in line
               for line in lines), lines


def nested(flipped_first):
    """A part placed through a middle cell, once as drawn and once turned
    by 90 degrees, the placements made in either order."""
    layout = db.Layout()
    layout.dbu = 0.001
    part, middle, host = (layout.create_cell(name)
                          for name in ("part", "middle", "host"))
    part.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 500))
    middle.insert(db.CellInstArray(part.cell_index(),
                                   db.Trans(db.Point(1000, 0))))
    both = [db.Trans(db.Point(10000, 0)),
            db.Trans(db.Trans.R90, db.Point(0, 20000))]
    for trans in (both[::-1] if flipped_first else both):
        host.insert(db.CellInstArray(middle.cell_index(), trans))
    layout.create_cell("loose")
    return layout


@pytest.mark.parametrize("flipped_first", [False, True])
def test_places_through_the_hierarchy(flipped_first):
    # the box at 1 um in middle, then at 10 um, and turned to x -0.5 um
    layout = nested(flipped_first)
    places = ring_check.Places(layout, "part", "host")
    assert places.text(db.Box(0, 0, 1000, 500)) == (
        ", in host at x -0.500 to 0.000 um, y 21.000 to 22.000 um and at "
        "x 11.000 to 12.000 um, y 0.000 to 0.500 um")


def test_part_checked_as_its_own_cell_names_no_host():
    layout = nested(False)
    for host in (None, "part"):
        places = ring_check.Places(layout, "part", host)
        assert places.text(db.Box(0, 0, 1000, 500)) == ""


@pytest.mark.parametrize("part, host", [("loose", "host"),
                                        ("part", "nowhere")])
def test_part_outside_the_host_fails(part, host):
    with pytest.raises(ring_check.NotPlaced):
        ring_check.Places(nested(False), part, host)


def test_missing_part_fails():
    with pytest.raises(geometry.NoCell):
        ring_check.Places(nested(False), "ghost", "host")


def test_ring_round_nothing_fails():
    band = db.Region(OUTER) - db.Region(INNER)
    entry = {"ring": {"kind": "p", "inner": [-2, -2, 8, 2],
                      "outer": [-3, -3, 9, 3]}}
    places = ring_check.Places(nested(False), "part")
    assert ring_check.check_rings("quad", entry, {"diffusion": band},
                                  db.Box(), places) == [
        "nothing found for the ring to enclose"]
    assert ring_check.check_rings("quad", entry, {"diffusion": band},
                                  db.Box(0, 0, 10, 10), places) == []
