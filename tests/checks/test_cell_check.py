"""Layout check of a cell built from bare leaves."""

import json
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[2]


def run_check(gds, manifest, name):
    command = [sys.executable, str(ROOT / "checks" / "layout_check.py"),
               str(gds), str(manifest), "--only", name]
    done = subprocess.run(command, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


def write_case(tmp_path, leaves, placed=("leaf_a", "leaf_b")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo")
    for index, name in enumerate(placed):
        child = layout.create_cell(name)
        child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 500))
        top.insert(db.CellInstArray(child.cell_index(),
                                    db.Trans(db.Point(index * 1000, 0))))
    gds = tmp_path / "demo.gds"
    layout.write(str(gds))
    manifest = tmp_path / "manifest.json"
    manifest.write_text(json.dumps({"demo": {"kind": "cell",
                                             "bbox": [0, 0, 1.5, 0.5],
                                             "leaves": leaves}}))
    return gds, manifest


def test_every_leaf_placed(tmp_path):
    status, out = run_check(*write_case(tmp_path, ["leaf_a", "leaf_b"]),
                            "demo")
    print(out)
    assert status == 0
    assert "demo leaves: pass" in out


def test_leaf_not_placed(tmp_path):
    gds, manifest = write_case(tmp_path, ["leaf_a", "leaf_b"],
                               placed=("leaf_a",))
    status, out = run_check(gds, manifest, "demo")
    print(out)
    assert status == 1
    assert "demo leaves: FAIL leaf_b is not placed" in out


def test_no_leaves_listed(tmp_path):
    status, out = run_check(*write_case(tmp_path, []), "demo")
    print(out)
    assert status == 2
    assert "no list of leaves" in out


def test_garbled_leaves(tmp_path):
    status, out = run_check(*write_case(tmp_path, "leaf_a"), "demo")
    print(out)
    assert status == 2


def test_cell_missing_from_gds(tmp_path):
    gds, manifest = write_case(tmp_path, ["leaf_a"])
    manifest.write_text(json.dumps({"ghost": {"kind": "cell",
                                              "leaves": ["leaf_a"]}}))
    status, out = run_check(gds, manifest, "ghost")
    print(out)
    assert status == 1
    assert "ghost: FAIL not found" in out
