"""EXTBlock over the rppd strips of a GDS."""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import extblock  # noqa: E402


def strips(path, spacing, count=2):
    """count strips of 0.5 x 5 um with heads, in a leaf placed count times."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    leaf = layout.create_cell("leaf")
    leaf.shapes(layout.layer(128, 0)).insert(db.Box(0, 430, 500, 5430))
    for y in (0, 5430):
        leaf.shapes(layout.layer(5, 0)).insert(db.Box(0, y, 500, y + 430))
    for k in range(count):
        top.insert(db.CellInstArray(leaf.cell_index(),
                                    db.Trans(k * (500 + spacing), 0)))
    layout.write(str(path))


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    return [p.bbox() for p in db.Region(
        layout.top_cell().begin_shapes_rec(index)).merged().each()]


def test_close_strips_share_one_block(tmp_path):
    # 0.48 um apart, each grown by 0.18 um: a gap of 0.12 um, under 0.31
    strips(tmp_path / "s.gds", 480)
    assert extblock.add_extblock(str(tmp_path / "s.gds")) == 1
    assert [str(b) for b in blocks(tmp_path / "s.gds")] == [
        "(-180,-180;1660,6040)"]


def test_far_strips_keep_their_own_blocks(tmp_path):
    # 0.70 um apart: a gap of 0.34 um, past 0.31
    strips(tmp_path / "s.gds", 700)
    extblock.add_extblock(str(tmp_path / "s.gds"))
    assert [str(b) for b in blocks(tmp_path / "s.gds")] == [
        "(-180,-180;680,6040)", "(1020,-180;1880,6040)"]


def test_gds_without_rppd_is_left_alone(tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(8, 0)).insert(
        db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "m.gds"))
    assert extblock.add_extblock(str(tmp_path / "m.gds")) == 0
