"""Array check against small capacitor arrays drawn here."""

import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))

import array_check  # noqa: E402
import layout_check  # noqa: E402

PITCH = 12000
SIDE = 10000


def draw(path, nets, rails, cut_ring=False, drop_layer=None, move=None):
    """A grid of units; nets and rails row by row from the top. The top
    plate reaches a labelled TopMetal2 pad through Vmim, TopMetal1 and
    TopVia2; each bottom plate carries its rail's label."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("arr")
    specs = {"mim": (36, 0), "vmim": (129, 0), "tm1": (126, 0),
             "tv2": (133, 0), "tm2": (134, 0), "m5": (67, 0)}
    layer = {name: layout.layer(*spec) for name, spec in specs.items()
             if name != drop_layer}
    tm2_text = layout.layer(134, 25)
    m5_text = layout.layer(67, 25)
    rows = len(nets)
    move = move or {}
    for r, (row_nets, row_rails) in enumerate(zip(nets, rails)):
        y = (rows - 1 - r) * PITCH
        for c, (net, rail) in enumerate(zip(row_nets, row_rails)):
            x = c * PITCH + move.get((r, c), 0)
            mim = db.Box(x, y, x + SIDE, y + SIDE)
            if "mim" in layer:
                cell.shapes(layer["mim"]).insert(mim)
            cell.shapes(layer["m5"]).insert(mim.enlarged(600, 600))
            cell.shapes(m5_text).insert(db.Text(rail, x + 500, y + 500))
            pad = db.Box(x + 4000, y + 4000, x + 6000, y + 6000)
            for name in ("vmim", "tm1", "tv2", "tm2"):
                if name in layer:
                    cell.shapes(layer[name]).insert(pad)

            # the last ring unit loses its label when the ring is cut
            last = (r, c) == (rows - 1, len(row_nets) - 1)
            if not (cut_ring and last):
                cell.shapes(tm2_text).insert(db.Text(net, x + 5000, y + 5000))
    layout.write(str(path))


RING_3X3 = [["r", "r", "r"], ["r", "a", "r"], ["r", "r", "r"]]
RAILS_3X3 = [["p", "n", "p"], ["n", "p", "n"], ["p", "n", "p"]]
ENTRY = {"kind": "caparray", "caps": [{"net": "a", "units": 1, "first": 1}],
         "ring": {"net": "r", "first": 4}}


def run(tmp_path, entry=ENTRY, **kwargs):
    draw(tmp_path / "a.gds", **kwargs)
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"arr": entry}))
    return layout_check.check(tmp_path / "a.gds", path)


def test_clean_array_passes(tmp_path):
    lines, failures = run(tmp_path, nets=RING_3X3, rails=RAILS_3X3)
    assert failures == 0, lines
    assert lines == ["arr centroids: pass", "arr ring: pass"]


def test_nets_and_rails_come_from_the_wiring(tmp_path):
    draw(tmp_path / "a.gds", nets=RING_3X3, rails=RAILS_3X3)
    layout = layout_check.load_gds(tmp_path / "a.gds")
    found = array_check.units(layout, layout.cell("arr"))
    pairs = sorted((u["top"], u["bottom"]) for u in found)
    assert pairs == [("a", "p")] + [("r", "n")] * 4 + [("r", "p")] * 4


def test_ring_unit_cut_off_its_net_fails(tmp_path):
    lines, failures = run(tmp_path, nets=RING_3X3, rails=RAILS_3X3,
                          cut_ring=True)
    # the ring's centroid moves with the unit it loses
    assert failures == 2, lines
    assert any("arr ring: FAIL ring unit at row 0 column 2 is on ''" in line
               for line in lines), lines


def test_ring_unit_on_another_net_fails(tmp_path):
    nets = [["r", "r", "r"], ["r", "a", "a"], ["r", "r", "r"]]
    lines, _ = run(tmp_path, nets=nets, rails=RAILS_3X3)
    assert any("row 1 column 2 is on 'a', not r" in line for line in lines)


def test_missing_unit_leaves_the_ring_open(tmp_path):
    lines, _ = run(tmp_path, nets=RING_3X3, rails=RAILS_3X3,
                   move={(0, 1): 60000})
    assert any("arr ring: FAIL no unit at row" in line for line in lines)


def found_row(xs, nets, rails=None):
    """Units of a row at the given x centres (nm)."""
    rails = rails or ["p"] * len(xs)
    return [{"box": db.Box(x - SIDE // 2, -SIDE // 2, x + SIDE // 2,
                           SIDE // 2), "top": n, "bottom": r}
            for x, n, r in zip(xs, nets, rails)]


@pytest.mark.parametrize("shift, fails", [(10, False), (12, True)])
def test_centroid_just_inside_and_past_5_nm(shift, fails):
    # a at -12000 and +12000 + shift, b at 0: a's centroid moves by shift/2
    entry = {"caps": [{"net": "a", "units": 2}, {"net": "b", "units": 1}]}
    for order in (slice(None), slice(None, None, -1)):
        found = found_row([-PITCH, 0, PITCH + shift], ["a", "b", "a"])[order]
        problems = array_check.check_centroids(entry, found)
        assert bool(problems) == fails, problems


def test_rail_subset_off_centre_fails():
    entry = {"caps": [{"net": "a", "units": 4}]}
    xs = [-2 * PITCH, -PITCH, PITCH, 2 * PITCH]
    centred = found_row(xs, ["a"] * 4, ["p", "n", "n", "p"])
    skewed = found_row(xs, ["a"] * 4, ["p", "p", "n", "n"])
    assert array_check.check_centroids(entry, centred) == []
    problems = array_check.check_centroids(entry, skewed)
    assert any(p.startswith("a on n: centroid") for p in problems)
    assert any(p.startswith("a on p: centroid") for p in problems)


def test_unit_count_against_the_manifest():
    entry = {"caps": [{"net": "a", "units": 3}]}
    found = found_row([-PITCH, PITCH], ["a", "a"])
    assert array_check.check_centroids(entry, found) == [
        "a: 2 units reach the net, the manifest draws 3"]


def test_missing_layer_and_garbled_gds_fail(tmp_path):
    draw(tmp_path / "a.gds", nets=RING_3X3, rails=RAILS_3X3,
         drop_layer="vmim")
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"arr": ENTRY}))
    with pytest.raises(layout_check.CheckError, match="no layer 129/0"):
        layout_check.check(tmp_path / "a.gds", path)
    script = ROOT / "checks" / "layout_check.py"
    (tmp_path / "junk.gds").write_text("no gds here")
    result = subprocess.run([sys.executable, str(script),
                             str(tmp_path / "junk.gds"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 2
