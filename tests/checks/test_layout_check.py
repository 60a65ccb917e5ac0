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


def draw(path, name="quad", order=ORDER, shift=None, drop=(), gap=False,
         wiring=None, m2_tie=False, iso=None):
    """A row of gates with end dummies tied to a closed p+ ring; the A
    gates wired up to ga and the B gates down to gb as wiring says (the
    manifest's order by default). With iso, an n-well ring around it on
    nBuLay: "full", "none" (no nBuLay), "short" (one side short) or
    "cut" (a slit through the n-well)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ, poly, cont, metal, via, metal2, text = (
        layout.layer(*l) for l in ((1, 0), (5, 0), (6, 0), (8, 0), (19, 0),
                                   (10, 0), (8, 25)))
    width = len(order) * PITCH
    cell.shapes(activ).insert(db.Box(0, -150, width, 150))
    shift = shift or {}
    wiring = wiring or order
    for slot, role in enumerate(order):
        if slot in drop:
            continue
        centre = slot * PITCH + PITCH // 2 + shift.get(slot, 0)
        side = wiring[slot]
        low, high = {"A": (-300, 1250), "B": (-1250, 600)}.get(side,
                                                              (-300, 600))
        cell.shapes(poly).insert(db.Box(centre - LENGTH // 2, low,
                                        centre + LENGTH // 2, high))
        if side in "AB":
            y = 1100 if side == "A" else -1100
            cell.shapes(cont).insert(db.Box(centre - 80, y - 80,
                                            centre + 80, y + 80))
        if role == "*":
            cell.shapes(cont).insert(db.Box(centre - 80, 420, centre + 80,
                                            580))
            cell.shapes(metal).insert(db.Box(centre - 150, 350, centre + 150,
                                             650))
            far = -2000 if slot == 0 else width + 2000
            if m2_tie and slot == 0:
                # through metal2 to the ring's middle
                for x in (centre, -2500):
                    cell.shapes(via).insert(db.Box(x - 100, 400, x + 100,
                                                   600))
                    cell.shapes(metal).insert(db.Box(x - 150, 350, x + 150,
                                                     650))
                cell.shapes(metal2).insert(db.Box(-2650, 350, centre + 150,
                                                  650))
                continue
            cell.shapes(metal).insert(db.Box(min(far, centre), 400,
                                             max(far, centre), 600))

    # gate straps of metal1 with their labels
    for side, y, label in (("A", 1100, "ga"), ("B", -1100, "gb")):
        xs = [slot * PITCH + PITCH // 2 + shift.get(slot, 0)
              for slot, role in enumerate(wiring) if role == side
              and slot not in drop]
        if xs:
            cell.shapes(metal).insert(db.Box(min(xs) - 150, y - 150,
                                             max(xs) + 150, y + 150))
            cell.shapes(text).insert(db.Text(label, min(xs), y))

    # ring band of diffusion and metal1
    inner = db.Box(-2000, -2000, width + 2000, 2000)
    outer = db.Box(-3000, -3000, width + 3000, 3000)
    band = db.Region(outer) - db.Region(inner)
    if gap:
        band -= db.Region(db.Box(width // 2, 2000, width // 2 + 5, 3000))
    for layer in (activ, metal):
        cell.shapes(layer).insert(band)
    ring = {"kind": "p", "net": "vss",
            "inner": [-2, -2, width / 1000 + 2, 2],
            "outer": [-3, -3, width / 1000 + 3, 3]}
    if iso:
        ring = draw_iso(layout, cell, outer, ring, iso)
    layout.write(str(path))

    entry = {
        "kind": "pair", "pitch": PITCH / 1000,
        "rows": [{"y": 0, "order": ORDER,
                  "x": [slot * PITCH / 1000 for slot in range(len(ORDER))],
                  "flipped": [0] * len(ORDER),
                  "segment": [-1] + [0] * (len(ORDER) - 2) + [-1]}],
        "nets": {"ga": "ga", "gb": "gb", "da": "da", "db": "db"},
        "ring": ring}
    return entry


def draw_iso(layout, cell, body, body_entry, kind):
    """An n-well ring of taps 1.5 um out from the body ring, its n-well
    0.62 um past the taps each way and nBuLay to the taps' middle."""
    activ, metal, nwell, nbulay = (layout.layer(*l) for l in
                                   ((1, 0), (8, 0), (31, 0), (32, 0)))
    inner = body.enlarged(1500, 1500)
    outer = inner.enlarged(1000, 1000)
    band = db.Region(outer) - db.Region(inner)
    for layer in (activ, metal):
        cell.shapes(layer).insert(band)
    well = db.Region(outer.enlarged(620, 620)) - db.Region(
        inner.enlarged(-620, -620))
    if kind == "cut":
        well -= db.Region(db.Box(outer.left - 1000, 0, inner.left + 1000, 5))
    cell.shapes(nwell).insert(well)
    buried = inner.enlarged(500, 500)
    if kind == "short":
        # stops 0.2 um inside the n-well's inner edge, on the p-well
        buried = db.Box(inner.left + 620 + 200, buried.bottom, buried.right,
                        buried.top)
    if kind != "none":
        cell.shapes(nbulay).insert(buried)

    def um(box):
        return [box.left / 1000, box.bottom / 1000, box.right / 1000,
                box.top / 1000]
    well_entry = {"kind": "n", "net": "vdd", "inner": um(inner),
                  "outer": um(outer)}
    return {"kind": "iso", "net": "vss", "well": "vdd",
            "inner": body_entry["inner"], "outer": um(outer),
            "buried": um(buried), "body": body_entry,
            "well_ring": well_entry}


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


# Cases of the check's former weaknesses: A and B told apart by their
# manifest slot, a dummy tied through metal2, the iso p-well's isolation

def test_ab_exchange_at_the_same_positions_fails(tmp_path):
    # A wired at slots 2 and 4, B at 1 and 3: A at 3500 nm, B at 2500 nm
    entry = draw(tmp_path / "q.gds", wiring="*BABA*")
    lines, _ = run(tmp_path / "q.gds",
                   manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("quad centroids: FAIL segment 0: A centroid at x 3.5000"
               in line for line in lines), lines
    assert any("where the manifest draws A" in line for line in lines)


def test_whole_unit_exchange_keeps_centroids_but_fails(tmp_path):
    # BAAB is centred too; the manifest's ABBA is still not what is drawn
    entry = draw(tmp_path / "q.gds", wiring="*BAAB*")
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 1
    assert sum("where the manifest draws" in line for line in lines) == 4


def test_gate_on_no_labelled_net_fails(tmp_path):
    path = tmp_path / "q.gds"
    entry = draw(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    texts = cell.shapes(layout.find_layer(8, 25))
    texts.erase(next(s for s in texts.each() if s.text.string == "gb"))
    layout.write(str(path))
    lines, _ = run(path, manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("on no labelled net, neither gate of the pair" in line
               for line in lines), lines


def test_manifest_without_gate_nets_fails(tmp_path):
    entry = draw(tmp_path / "q.gds")
    del entry["nets"]
    with pytest.raises(layout_check.CheckError, match="no gate nets"):
        run(tmp_path / "q.gds", manifest(tmp_path / "m.json",
                                         {"quad": entry}))


def test_dummy_tied_through_metal2_passes(tmp_path):
    entry = draw(tmp_path / "q.gds", m2_tie=True)
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 0, lines


def test_dummy_on_metal2_that_stops_short_fails(tmp_path):
    path = tmp_path / "q.gds"
    entry = draw(path, m2_tie=True)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    vias = cell.shapes(layout.find_layer(19, 0))
    vias.erase(next(s for s in vias.each() if s.box.left < -2000))
    layout.write(str(path))
    lines, _ = run(path, manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("x 0.500 um is not tied to the ring" in line
               for line in lines), lines


def test_iso_ring_on_nbulay_passes(tmp_path):
    entry = draw(tmp_path / "q.gds", iso="full")
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 0, lines
    assert "quad isolation: pass" in lines


@pytest.mark.parametrize("kind, words", [
    ("none", "the nBuLay leaves the p-well open"),
    ("short", "the nBuLay leaves the p-well open to the substrate near x "
              "-3.885"),
    ("cut", "no closed n-well ring around the p-well")])
def test_iso_ring_open_to_the_substrate_fails(tmp_path, kind, words):
    entry = draw(tmp_path / "q.gds", iso=kind)
    lines, failures = run(tmp_path / "q.gds",
                          manifest(tmp_path / "m.json", {"quad": entry}))
    assert failures == 1, lines
    assert any("quad isolation: FAIL" in line and words in line
               for line in lines), lines


def test_iso_nbulay_just_short_of_the_well_fails(tmp_path):
    # nBuLay edge 1 nm inside the n-well's inner edge: no overlap
    path = tmp_path / "q.gds"
    entry = draw(path, iso="full")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    layer = layout.find_layer(32, 0)
    box = next(cell.shapes(layer).each()).box
    cell.shapes(layer).clear()
    hole_left = round(entry["ring"]["well_ring"]["inner"][0] * 1000) + 620
    cell.shapes(layer).insert(db.Box(hole_left + 1, box.bottom, box.right,
                                     box.top))
    layout.write(str(path))
    lines, _ = run(path, manifest(tmp_path / "m.json", {"quad": entry}))
    assert any("quad isolation: FAIL" in line for line in lines), lines
    # and 5 nm under the well, the least overlap, holds
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(db.Box(hole_left - 5, box.bottom, box.right,
                                     box.top))
    layout.write(str(path))
    lines, _ = run(path, manifest(tmp_path / "m.json", {"quad": entry}))
    assert "quad isolation: pass" in lines, lines
