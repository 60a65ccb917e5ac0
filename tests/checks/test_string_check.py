"""String check against small resistor strings drawn here."""

import json
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))

import layout_check  # noqa: E402

PITCH = 1000
WIDTH = 500
BODY = 5000
HEAD = 430


def draw(path, count=3, untie=(), longer=None, short=None, drop_res=False,
         ring_cut=None, ring_shift=0):
    """count strips between two dummies; the dummies' heads are on a
    labelled rail bar; untie lists (strip, end) left off it, longer makes
    one strip's body longer and short ties a middle strip to the rail.
    A closed p+ ring goes round it all, less ring_cut (a box) and moved
    right by ring_shift."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("str")
    poly, cont, metal, res = (layout.layer(*spec) for spec in
                              ((5, 0), (6, 0), (8, 0), (128, 0)))
    text = layout.layer(8, 25)
    total = count + 2
    for k in range(total):
        x = k * PITCH
        body = BODY + (200 if k == longer else 0)
        if not drop_res:
            cell.shapes(res).insert(db.Box(x, HEAD, x + WIDTH, HEAD + body))
        for end, y in enumerate((0, HEAD + body)):
            cell.shapes(poly).insert(db.Box(x, y, x + WIDTH, y + HEAD))
            cell.shapes(cont).insert(db.Box(x + 170, y + 70, x + 330,
                                            y + 230))
            pad = db.Box(x + 100, y, x + 400, y + 300)
            cell.shapes(metal).insert(pad)
            tied = (k in (0, total - 1) or k == short) and \
                (k, end) not in untie
            if tied:
                # bar below or above the strip to the rail
                bar_y = -1000 if end == 0 else HEAD * 2 + body + 700
                cell.shapes(metal).insert(db.Box(x + 100, min(y, bar_y),
                                                 x + 400, max(y + 300,
                                                              bar_y + 300)))
    for bar_y in (-1000, HEAD * 2 + BODY + 700, HEAD * 2 + BODY + 900):
        cell.shapes(metal).insert(db.Box(-500, bar_y, total * PITCH,
                                         bar_y + 300))
    cell.shapes(metal).insert(db.Box(-500, -1000, -200,
                                     HEAD * 2 + BODY + 1200))
    cell.shapes(text).insert(db.Text("vss", -350, 0))

    # ring band of diffusion and metal1
    inner = db.Box(-1500 + ring_shift, -2000, total * PITCH + 1000 +
                   ring_shift, HEAD * 2 + BODY + 2200)
    outer = inner.enlarged(1000, 1000)
    band = db.Region(outer) - db.Region(inner)
    if ring_cut:
        band -= db.Region(ring_cut)
    for layer in (layout.layer(1, 0), metal):
        cell.shapes(layer).insert(band)
    layout.write(str(path))

    def um(box):
        return [box.left / 1000, box.bottom / 1000, box.right / 1000,
                box.top / 1000]
    return {"kind": "rstring", "count": count, "rail": "vss",
            "ring": {"kind": "p", "net": "vss", "inner": um(inner),
                     "outer": um(outer)}}


def run(tmp_path, **kwargs):
    entry = draw(tmp_path / "s.gds", **kwargs)
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"str": entry}))
    return layout_check.check(tmp_path / "s.gds", path)


def test_clean_string_passes(tmp_path):
    lines, failures = run(tmp_path)
    assert failures == 0, lines
    assert lines == ["str dummies: pass", "str ring: pass"]


@pytest.mark.parametrize("strip, side", [(0, "left"), (4, "right")])
def test_dummy_end_off_the_rail_fails(tmp_path, strip, side):
    lines, failures = run(tmp_path, untie=((strip, 1),))
    assert failures == 1
    assert any(f"{side} end strip" in line for line in lines), lines


def test_strip_of_another_size_fails(tmp_path):
    lines, _ = run(tmp_path, longer=2)
    assert any("strips of 2 sizes" in line for line in lines), lines


def test_middle_strip_on_the_rail_fails(tmp_path):
    lines, _ = run(tmp_path, short=2)
    assert any("inside the string is shorted to vss" in line
               for line in lines), lines


def test_count_against_the_manifest(tmp_path):
    entry = draw(tmp_path / "s.gds")
    entry["count"] = 4
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"str": entry}))
    lines, _ = layout_check.check(tmp_path / "s.gds", path)
    assert any("5 strips, the manifest draws 4" in line for line in lines)


def test_missing_resistor_layer_fails(tmp_path):
    with pytest.raises(layout_check.CheckError, match="no layer 128/0"):
        run(tmp_path, drop_res=True)


def test_ring_cut_by_one_grid_step_fails(tmp_path):
    # 1 nm across the bottom side, the least open ring
    lines, failures = run(tmp_path, ring_cut=db.Box(2000, -3000, 2001,
                                                    -2000))
    assert failures == 1, lines
    assert "str dummies: pass" in lines
    assert ("str ring: FAIL p ring diffusion: 1 pieces, 0 holes, open at x "
            "2.000 to 2.001 um, y -3.000 to -2.000 um, on its bottom side"
            in lines), lines


def test_ring_notched_short_of_a_cut_passes(tmp_path):
    # the same slit stopping 1 nm short of the inner edge
    lines, failures = run(tmp_path, ring_cut=db.Box(2000, -3000, 2001,
                                                    -2001))
    assert failures == 0, lines


@pytest.mark.parametrize("shift", [-1, 1])
def test_strips_at_the_ring_hole_edge(tmp_path, shift):
    # the hole clears the end strips by 1.5 um each side: moved that far
    # the string still fits, 1 nm further an end strip sticks out
    lines, failures = run(tmp_path, ring_shift=shift * 1500)
    assert failures == 0, lines
    lines, failures = run(tmp_path, ring_shift=shift * 1501)
    assert failures == 1, lines
    for layer in ("diffusion", "metal1"):
        assert (f"str ring: FAIL p ring {layer}: the group is not inside "
                f"its hole") in lines, lines


def test_string_without_a_ring_fails(tmp_path):
    entry = draw(tmp_path / "s.gds")
    del entry["ring"]
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"str": entry}))
    lines, failures = layout_check.check(tmp_path / "s.gds", path)
    assert failures == 1
    assert "str ring: FAIL no ring in the manifest" in lines
