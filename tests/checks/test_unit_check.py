"""Layout check of a unit cell through the primitives it places."""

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

from drawn_copy import drawn_copy  # noqa: E402

PLACE = re.compile(r"x (-?[\d.]+) to (-?[\d.]+) um, y (-?[\d.]+) to "
                   r"(-?[\d.]+) um")
SLACK_NM = 2000
PARTS = ("ota_unit_pair", "ota_unit_tail", "ota_unit_load_dp",
         "ota_unit_load_dm", "ota_unit_load_x")


def run_check(gds, manifest, *names):
    command = [sys.executable, str(ROOT / "checks" / "layout_check.py"),
               str(gds), str(manifest)]
    for name in names:
        command += ["--only", name]
    done = subprocess.run(command, capture_output=True, text=True,
                          timeout=300)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    print("drawing ota_unit in a copy")
    drawn_copy(folder, cells="ota_unit")
    return folder / "build" / "layout"


def edited_manifest(unit, tmp_path, change):
    entries = json.loads((unit / "manifest.json").read_text())
    change(entries)
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps(entries))
    return path


def test_unit_checks_every_part(unit):
    status, out = run_check(unit / "ota_unit.gds", unit / "manifest.json",
                            "ota_unit")
    print(out)
    assert status == 0, out
    for part in PARTS:
        assert f"{part} ring: pass" in out
        assert f"{part} end dummies: pass" in out
        assert f"{part} centroids: pass" in out
    assert "ota_unit_pair isolation: pass" in out


def test_ring_tile_lost_inside_unit(unit, tmp_path):
    layout = db.Layout()
    layout.read(str(unit / "ota_unit.gds"))
    tail = layout.cell("ota_unit_tail")
    victim = next(inst for inst in tail.each_inst()
                  if inst.cell.name == "ptap"
                  and inst.dcplx_trans.disp.y < -6.0
                  and 60.0 < inst.dcplx_trans.disp.x < 70.0)
    lost = victim.bbox()
    victim.delete()
    gds = tmp_path / "ota_unit.gds"
    layout.write(str(gds))
    status, out = run_check(gds, unit / "manifest.json", "ota_unit")
    print(out)
    assert status == 1
    assert "ota_unit_tail ring: FAIL" in out
    assert "ota_unit_pair ring: pass" in out

    # the gap also named where the tail sits in ota_unit
    (placed,) = [inst.cplx_trans for inst in
                 layout.cell("ota_unit").each_inst()
                 if inst.cell.name == "ota_unit_tail"]
    lines = [line for line in out.splitlines()
             if line.startswith("ota_unit_tail ring: FAIL")]
    assert len(lines) == 2, out
    for line in lines:
        own, host = (db.Box(round(float(x1) * 1000), round(float(y1) * 1000),
                            round(float(x2) * 1000), round(float(y2) * 1000))
                     for x1, x2, y1, y2 in PLACE.findall(line))
        assert ", in ota_unit at x" in line, line
        assert lost.enlarged(SLACK_NM, SLACK_NM).contains(own.center()), line
        assert host == placed * own, line


def test_part_missing_from_gds(unit, tmp_path):
    manifest = edited_manifest(unit, tmp_path, lambda entries: entries[
        "ota_unit"]["parts"].append("ota_unit_ghost") or entries.update(
        ota_unit_ghost=entries["ota_unit_tail"]))
    status, out = run_check(unit / "ota_unit.gds", manifest, "ota_unit")
    assert status == 1
    assert "ota_unit_ghost: FAIL not found" in out


def test_unit_without_parts_is_garbled(unit, tmp_path):
    manifest = edited_manifest(
        unit, tmp_path, lambda entries: entries["ota_unit"].pop("parts"))
    status, out = run_check(unit / "ota_unit.gds", manifest, "ota_unit")
    assert status == 2
    assert "ota_unit: manifest entry has no list of parts" in out


def test_kind_without_check_fails(unit, tmp_path):
    manifest = edited_manifest(
        unit, tmp_path,
        lambda entries: entries["ota_unit_tail"].update(kind="fence"))
    status, out = run_check(unit / "ota_unit.gds", manifest,
                            "ota_unit_tail")
    assert status == 1
    assert "ota_unit_tail: FAIL no check for a 'fence'" in out
