"""Layout of vcm_ref and the room left for its rail columns."""

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from drawn_copy import LAYOUT_PARTS, drawn_copy  # noqa: E402

PARTS = ("vcm_ref_divider", "vcm_ref_top_switch", "vcm_ref_bottom_switch")


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vcm_ref")
    print("drawing vcm_ref in a copy")
    drawn_copy(folder, cells="vcm_ref")
    return folder / "build" / "layout"


def draw_with_gap(folder, gap):
    """Draw vcm_ref with another gap between the hold wells."""
    for part in LAYOUT_PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part)
        else:
            shutil.copy(source, folder / part)
    script = folder / "layout" / "vcm_ref.tcl"
    text = script.read_text()
    assert "variable well_gap 2.0\n" in text
    script.write_text(text.replace("variable well_gap 2.0\n",
                                   f"variable well_gap {gap}\n"))
    print(f"drawing vcm_ref with {gap} um between the hold wells")
    done = subprocess.run(["make", "layout", "CELLS=vcm_ref"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log = folder / "build" / "layout" / "magic.log"
    return done.returncode, done.stdout + done.stderr + log.read_text()


def test_every_part_checked(cell):
    entry = json.loads((cell / "manifest.json").read_text())["vcm_ref"]
    assert entry["kind"] == "unit"
    assert tuple(entry["parts"]) == PARTS
    done = subprocess.run(
        [sys.executable, str(ROOT / "checks" / "layout_check.py"),
         str(cell / "vcm_ref.gds"), str(cell / "manifest.json"),
         "--only", "vcm_ref"],
        capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "vcm_ref_divider dummies: pass" in done.stdout
    for part in PARTS[1:]:
        assert f"{part} ring: pass" in done.stdout
        assert f"{part} end dummies: pass" in done.stdout


def test_hold_row_at_the_columns_fits(tmp_path):
    status, out = draw_with_gap(tmp_path, 2.2)
    assert status == 0, out


def test_hold_row_past_the_columns_refused(tmp_path):
    status, out = draw_with_gap(tmp_path, 2.205)
    assert status != 0
    assert "layout: no GDS for vcm_ref" in out
    assert "too near the edge for the rail columns" in out


# The kit asks 1.8 um between n-wells of different nets (NW.b1); the DRC
# that signoff runs passed 1.5 um, so this stands in for the hold wells
NW_B1_NM = 1800


def close_wells(gds):
    """Pairs of separate n-wells nearer than NW.b1, as boxes in um."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    wells = db.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(31, 0))).merged()
    if wells.is_empty():
        raise AssertionError(f"{gds}: no n-well")
    pairs = wells.space_check(NW_B1_NM, False, db.Metrics.Projection)
    return [str(pair.bbox()) for pair in pairs.each()]


def test_hold_wells_apart(cell):
    found = close_wells(cell / "vcm_ref.gds")
    print(found)
    assert found == []


def test_hold_wells_too_close_found(tmp_path):
    status, out = draw_with_gap(tmp_path, 1.75)
    assert status == 0, out
    found = close_wells(tmp_path / "build" / "layout" / "vcm_ref.gds")
    print(found)
    assert len(found) == 4
