"""Layout check against small layouts drawn here."""

import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))

import layout_check  # noqa: E402

PITCH = 1000
LENGTH = 500
ORDER = "*ABBA*"


def draw(path, name="quad", order=ORDER, shift=None, drop=(), gap=False):
    """A row of gates with end dummies tied to a closed p+ ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ, poly, cont, metal = (layout.layer(*l) for l in
                                ((1, 0), (5, 0), (6, 0), (8, 0)))
    width = len(order) * PITCH
    cell.shapes(activ).insert(db.Box(0, -150, width, 150))
    shift = shift or {}
    for slot, role in enumerate(order):
        if slot in drop:
            continue
        centre = slot * PITCH + PITCH // 2 + shift.get(slot, 0)
        cell.shapes(poly).insert(db.Box(centre - LENGTH // 2, -300,
                                        centre + LENGTH // 2, 600))
        if role == "*":
            cell.shapes(cont).insert(db.Box(centre - 80, 420, centre + 80,
                                            580))
            cell.shapes(metal).insert(db.Box(centre - 150, 350, centre + 150,
                                             650))
            far = -2000 if slot == 0 else width + 2000
            cell.shapes(metal).insert(db.Box(min(far, centre), 400,
                                             max(far, centre), 600))

    # ring band of diffusion and metal1
    inner = db.Box(-2000, -2000, width + 2000, 2000)
    outer = db.Box(-3000, -3000, width + 3000, 3000)
    band = db.Region(outer) - db.Region(inner)
    if gap:
        band -= db.Region(db.Box(width // 2, 2000, width // 2 + 5, 3000))
    for layer in (activ, metal):
        cell.shapes(layer).insert(band)
    layout.write(str(path))

    entry = {
        "kind": "pair", "pitch": PITCH / 1000,
        "rows": [{"y": 0, "order": ORDER,
                  "x": [slot * PITCH / 1000 for slot in range(len(ORDER))],
                  "flipped": [0] * len(ORDER),
                  "segment": [-1] + [0] * (len(ORDER) - 2) + [-1]}],
        "ring": {"kind": "p", "net": "vss",
                 "inner": [-2, -2, width / 1000 + 2, 2],
                 "outer": [-3, -3, width / 1000 + 3, 3]}}
    return entry


def manifest(path, entries):
    path.write_text(json.dumps(entries))
    return path


def run(gds, manifest_path, *extra):
    return layout_check.check(gds, manifest_path, list(extra) or None)


def test_clean_quad_passes(tmp_path):
    entry = draw(tmp_path / "q.gds")
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 0, lines
    assert "quad end dummies: pass" in lines
    assert "quad ring: pass" in lines
    assert "quad centroids: pass" in lines


def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    entry = draw(tmp_path / "q.gds", gap=True)
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 1
    assert any("quad ring: FAIL" in line and "holes" in line
               for line in lines), lines


def test_a_finger_moved_by_10_nm_fails(tmp_path):
    entry = draw(tmp_path / "q.gds", shift={1: 10})
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures >= 1
    assert any("apart, not 1.000" in line for line in lines), lines


def test_a_finger_moved_by_20_nm_is_off_centroid(tmp_path):
    entry = draw(tmp_path / "q.gds", shift={1: 20})
    lines, _ = run(tmp_path / "q.gds",
                   manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("quad centroids: FAIL" in line for line in lines), lines


def test_row_whose_end_gate_is_active_fails(tmp_path):
    entry = draw(tmp_path / "q.gds", drop=(0,))
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures >= 1
    assert any("is no dummy of the manifest" in line for line in lines), lines


def test_untied_dummy_fails(tmp_path):
    path = tmp_path / "q.gds"
    entry = draw(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    contacts = cell.shapes(layout.find_layer(6, 0))
    first = next(s for s in contacts.each() if s.box.left < PITCH)
    contacts.erase(first)
    layout.write(str(path))
    lines, _ = run(path, manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("is not tied to the ring" in line for line in lines), lines


def test_primitive_not_drawn_fails(tmp_path):
    entry = draw(tmp_path / "q.gds")
    lines, failures = run(tmp_path / "q.gds", manifest(
        tmp_path / "m.json", {"quad": entry, "other": dict(entry)}))
    assert failures == 1
    assert any("other: FAIL not found" in line for line in lines), lines


def test_missing_gds_and_garbled_manifest_fail(tmp_path):
    entry = draw(tmp_path / "q.gds")
    good = manifest(tmp_path / "m.json", {"quad": entry})
    with pytest.raises(layout_check.CheckError, match="no such GDS"):
        run(tmp_path / "none.gds", good)
    bad = tmp_path / "bad.json"
    bad.write_text('{"quad": {"kind": "pair",')
    with pytest.raises(layout_check.CheckError, match="not valid JSON"):
        run(tmp_path / "q.gds", bad)
    (tmp_path / "junk.gds").write_text("no gds here")
    with pytest.raises(layout_check.CheckError, match="not a readable GDS"):
        run(tmp_path / "junk.gds", good)


def test_script_exit_codes(tmp_path):
    entry = draw(tmp_path / "q.gds", gap=True)
    good = manifest(tmp_path / "m.json", {"quad": entry})
    script = ROOT / "checks" / "layout_check.py"
    failed = subprocess.run([sys.executable, str(script),
                             str(tmp_path / "q.gds"), str(good)],
                            capture_output=True, text=True)
    missing = subprocess.run([sys.executable, str(script),
                              str(tmp_path / "none.gds"), str(good)],
                             capture_output=True, text=True)
    assert failed.returncode == 1
    assert missing.returncode == 2
    assert "no such GDS" in missing.stderr


def test_centroids_by_hand(tmp_path):
    # A at slots 1 and 4, B at 2 and 3, slot centres at 500 + 1000 k nm:
    # A = (1500 + 4500) / 2 = 3000 nm and B = (2500 + 3500) / 2 = 3000 nm.
    # With A of slot 1 moved by 20 nm, A = (1520 + 4500) / 2 = 3010 nm.
    entry = draw(tmp_path / "q.gds", shift={1: 20})
    layout = layout_check.load_gds(tmp_path / "q.gds")
    prim = layout_check.Primitive(layout, "quad", entry)
    _, figures = layout_check.check_centroids(prim)
    (ax, ay), (bx, by) = figures[0]
    assert (ax, bx) == (pytest.approx(3010), pytest.approx(3000))
    assert (ay, by) == (pytest.approx(0), pytest.approx(0))
