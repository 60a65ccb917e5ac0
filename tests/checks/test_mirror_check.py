"""Mirror centroids from the nets of built test cells, and faults."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests"))

import geometry  # noqa: E402
import layout_check  # noqa: E402
import mirror_check  # noqa: E402
from drawn_copy import drawn_copy  # noqa: E402

CELLS = "kt_mirror_casc_p kt_mirror_casc_n kt_mirror_n"
OFF_CENTROID = ROOT / "tests" / "faults" / "mirror_off_centroid.patch"


def built(folder, patch=None):
    """The mirror test cells drawn in a copy of the project."""
    return drawn_copy(folder, cells=CELLS, patch=patch) / "build" / "layout"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return built(tmp_path_factory.mktemp("mirrors"))


def check(folder, cell, manifest=None):
    return layout_check.check(folder / f"{cell}.gds",
                              manifest or folder / "manifest.json", [cell])


@pytest.mark.parametrize("cell", CELLS.split())
def test_built_mirrors_are_centred(clean, cell):
    lines, failures = check(clean, cell)
    assert failures == 0, lines
    assert f"{cell} centroids: pass" in lines


def test_outputs_found_by_their_nets(clean):
    layout = layout_check.load_gds(clean / "kt_mirror_casc_p.gds")
    entries = json.loads((clean / "manifest.json").read_text())
    prim = layout_check.Primitive(layout, "kt_mirror_casc_p",
                                  entries["kt_mirror_casc_p"])
    # 20 gates a row (18 columns and two end dummies) about the middle of
    # its end dummies at 14.2 um, and six beside each output's net
    for row, nets in ((0, ("dp1", "op1")), (1, ("dp", "out"))):
        entry = prim.entry["rows"][row]
        gates = geometry.row_gates(prim.gates, entry, 1420)
        assert len(gates) == 20
        assert (gates[0][0] + gates[-1][0]) / 2 == pytest.approx(14200)
        for net in nets:
            beside = [x for x, gate in gates if net in {
                mirror_check.net_name(prim.nets.at("sd", layout_check.db.Point(
                    edge, gate.bbox().center().y)))
                for edge in (gate.bbox().left - 20, gate.bbox().right + 20)}]
            assert len(beside) == 6, (row, net)
    assert mirror_check.check_mirror_centroids(prim) == []


def test_off_centroid_core_fails(tmp_path):
    folder = built(tmp_path, OFF_CENTROID)
    lines, failures = check(folder, "kt_mirror_casc_p")
    assert failures == 1
    # the first output moved right and the second left, in both rows
    assert any("row 0: dp1 centroid at x 21.7733 um, the row's middle at "
               "14.2000 um" in line for line in lines), lines
    assert any("row 1: out centroid at x 6.6267 um" in line
               for line in lines), lines


def test_finger_count_against_ratio_fails(clean, tmp_path):
    # the manifest claims 1:2; six fingers each is not 6 and 12
    entries = json.loads((clean / "manifest.json").read_text())
    entries["kt_mirror_casc_p"]["ratio"] = [1, 2]
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps(entries))
    lines, _ = check(clean, "kt_mirror_casc_p", path)
    assert any("op1 has 6 fingers, not 12 for its ratio 2" in line
               for line in lines), lines
    # and 2:1 in the other order
    entries["kt_mirror_casc_p"]["ratio"] = [2, 1]
    path.write_text(json.dumps(entries))
    lines, _ = check(clean, "kt_mirror_casc_p", path)
    assert any("op1 has 6 fingers, not 3 for its ratio 1" in line
               for line in lines), lines


def test_unknown_output_net_fails(clean, tmp_path):
    entries = json.loads((clean / "manifest.json").read_text())
    entries["kt_mirror_n"]["nets"]["drains"][3] = "nowhere"
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps(entries))
    lines, _ = check(clean, "kt_mirror_n", path)
    assert any("no gate drives nowhere" in line for line in lines), lines


def test_manifest_without_ratio_fails(clean, tmp_path):
    entries = json.loads((clean / "manifest.json").read_text())
    del entries["kt_mirror_n"]["ratio"]
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps(entries))
    lines, failures = check(clean, "kt_mirror_n", path)
    assert failures == 1
    assert any("gives no rows, pitch, ratio or drains" in line
               for line in lines), lines
