"""Pair bench on schematics: a planted threshold shift against the hand
value, and the bench's offset against a DC sweep at one point."""

import shutil
import subprocess

import pytest

from cell_spice import ROOT, deck_text, errors, figures, run, run_all

DECK = ROOT / "benches" / "pair.sp"
SHIFT = ROOT / "tests" / "cases" / "benches" / "pair_vth_shift.patch"
SHIFT_MV = 5.0
# A fingers of segment 0, and of all four segments
FINGERS_S0, FINGERS_ALL = 4, 18


def patched_pair(folder, patch, old=None, new=None):
    """kt_pair_n's schematic in a folder, patched."""
    (folder / "netlists").mkdir(parents=True)
    shutil.copy(ROOT / "netlists" / "kt_pair_n.spice", folder / "netlists")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder,
                   check=True)
    path = folder / "netlists" / "kt_pair_n.spice"
    if old is not None:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return path


def job(folder, pair_n):
    netlists = [pair_n, ROOT / "netlists" / "kt_pair_iso.spice"]
    return (deck_text(DECK), netlists, folder / "run", "pair")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Logs of the bench on the clean pair, with the 5 mV shift, with
    5.6 mV, and with 50 mV more on segment 1, all run at once."""
    folders = {name: tmp_path_factory.mktemp(f"pair_{name}")
               for name in ("clean", "shift", "more", "far")}
    pairs = {"clean": ROOT / "netlists" / "kt_pair_n.spice",
             "shift": patched_pair(folders["shift"], SHIFT),
             "more": patched_pair(folders["more"], SHIFT, "dc 5m",
                                  "dc 5.6m"),
             "far": patched_pair(folders["far"], SHIFT, "XA4  da ga s1",
                                 "XA4  da ga_far s1")}
    text = pairs["far"].read_text().replace(
        "Vshift ga ga_low dc 5m",
        "Vshift ga ga_low dc 5m\nVfar ga ga_far dc 50m")
    pairs["far"].write_text(text)
    names = list(folders)
    logs = run_all([job(folders[name], pairs[name]) for name in names])
    return {name: (pairs[name], log) for name, log in zip(names, logs)}


def test_schematic_offsets_are_nil(runs):
    found = figures(runs["clean"][1])
    assert len(found["offset_mv"]) == 10
    assert max(found["offset_mv"]) < 1e-4


def test_shift_against_hand(runs):
    found = figures(runs["shift"][1])
    assert found["offset_n_s0_mv"][0] == pytest.approx(
        SHIFT_MV / FINGERS_S0, rel=0.1)
    assert found["offset_n_all_mv"][0] == pytest.approx(
        SHIFT_MV / FINGERS_ALL, rel=0.1)
    for segment in ("s1", "s2", "s3"):
        assert abs(found[f"offset_n_{segment}_mv"][0]) < 1e-3
    # the iso pair is not patched
    assert abs(found["offset_i_all_mv"][0]) < 1e-3


def test_shift_with_ten_percent_more_misses_hand(runs):
    # a shift of 5.6 mV, just past the bound, reads outside 10 %
    found = figures(runs["more"][1])
    assert found["offset_n_s0_mv"][0] != pytest.approx(
        SHIFT_MV / FINGERS_S0, rel=0.1)


def test_offset_against_dc_sweep_at_one_point(runs, tmp_path):
    pair_n, log = runs["shift"]
    offset = figures(log)["offset_n_all_mv"][0] * 1e-3
    circuit = deck_text(DECK).split(".control")[0]
    control = f""".control
dc vid {offset - 0.5e-3} {offset + 0.5e-3} 0.5m
let diff = i(vda_n_all) - i(vdb_n_all)
let slope = (diff[2] - diff[0]) / 1m
let residual_mv = diff[1] / slope * 1e3
let step_mv = (v(ga)[1] - v(cm)[1]) * 1e3
print residual_mv step_mv
.endc
.end
"""
    netlists = [pair_n, ROOT / "netlists" / "kt_pair_iso.spice"]
    sweep = figures(run(circuit + control, netlists, tmp_path, "pair_dc"))
    assert sweep["step_mv"][0] == pytest.approx(offset * 1e3, abs=1e-6)
    assert abs(sweep["residual_mv"][0]) < 0.05


def test_offset_out_of_sweep_prints_no_figure(runs):
    # 50 mV on one of segment 1's two A fingers is 25 mV, past the sweep
    log = runs["far"][1]
    found = figures(log)
    assert "offset_n_s1_mv" not in found
    # the other nine print theirs; none takes another's value
    assert len(found["offset_mv"]) == 9
    assert "offset_mv = \n" in log
    assert any("vos_n_s1" in line or "not available" in line
               for line in errors(log))
