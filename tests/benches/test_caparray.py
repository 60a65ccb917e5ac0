"""Capacitor-array bench against hand values and a planted extra strap."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from drawn_copy import drawn_copy  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STRAP = ROOT / "tests" / "cases" / "benches" / "caparray_extra_strap.patch"
PARTS = ("khotile", "leaves", "layout", "netlists", "benches", "signoff",
         "Makefile")
TIMEOUT = 600

# kit's cmim terms at tt (cornerCAP.lib cap_typ, capacitors_mod.lib)
CAREA_F_UM2 = 1.5e-15
CPERI_F_UM = 40e-18
SIDE_UM = 10.0

# Magic's typical capacitance terms (ihp-sg13g2-extract.tech), aF/um2 and aF/um
TM1_FIELD, TM1_OVER_M4, TM1_OVER_M5 = 5.649, 19.309, 42.708
TM1_EDGE_TO_M5 = 65.859
TM2_FIELD, TM2_PERIMETER = 3.233, 31.175
TM2_OVER_M5, TM2_EDGE_OVER_M5 = 6.425, 37.206


def unit_by_hand():
    """One unit's capacitance from the kit's area and perimeter terms, fF."""
    area = SIDE_UM * SIDE_UM * CAREA_F_UM2
    perimeter = 4 * SIDE_UM * CPERI_F_UM
    return (area + perimeter) * 1e15


def wiring_by_hand():
    """Wiring of one C1 unit to AC ground, fF, as Magic counts it: its
    channel track, its TopMetal1 pad over its own bottom plate, and its
    share of C1's riser: two pitches over the 8 units of C1."""
    track = (2 * 0.4 * 11.8 * TM1_OVER_M4 + (1.9 * 11.8 - 2 * 0.4 * 11.8)
             * TM1_FIELD + 2 * 11.8 * TM1_EDGE_TO_M5)
    pad = 3.4 * 5.3 * TM1_OVER_M5 + 2 * (3.4 + 5.3) * TM1_EDGE_TO_M5
    riser = 2 * 13.1 / 8 * (2 * TM2_OVER_M5 + 2 * TM2_EDGE_OVER_M5)
    return (track + pad + riser) / 1000


def strap_by_hand():
    """The planted strap, fF: 24.3 um over the top ring row, 100 um clear."""
    over = 24.3 * (2 * TM2_OVER_M5 + 2 * TM2_EDGE_OVER_M5)
    clear = 100 * (2 * TM2_FIELD + 2 * TM2_PERIMETER)
    return (over + clear) / 1000


def figures(text):
    """name=value pairs of signoff sim's first line."""
    line = text.splitlines()[0]
    number = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    found = dict(re.findall(rf"(\w+)=({number})(?=,|$)", line))
    assert "c_bp_ff" in found, f"no caparray figures in: {text[:400]}"
    return {name: float(value) for name, value in found.items()}


def sim(folder, *extra, may_miss=False):
    """Run the caparray bench at tt in a folder; its figures. A planted
    array may miss the row cap_ratio, and nothing else."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(
        ["signoff", "sim", "signoff/khotile.toml", "caparray", "--corner",
         "tt", *extra], cwd=folder, capture_output=True, text=True,
        timeout=TIMEOUT)
    missed = (result.returncode == 1
              and "row cap_ratio, missed" in result.stdout)
    assert result.returncode == 0 or (may_miss and missed), \
        result.stdout + result.stderr
    return figures(result.stdout)


def project_copy(folder, patch=None):
    """The project's sources in a folder, patched, with the array drawn."""
    return drawn_copy(folder, PARTS, patch=patch, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Figures of the clean array and of the one with the extra strap."""
    clean = project_copy(tmp_path_factory.mktemp("caparray_clean"))
    planted = project_copy(tmp_path_factory.mktemp("caparray_strap"), STRAP)
    return sim(clean), sim(planted, may_miss=True)


def test_kit_terms_are_the_ones_used():
    corner = (MODELS / "cornerCAP.lib").read_text()
    model = (MODELS / "capacitors_mod.lib").read_text()
    typical = corner.split(".LIB cap_typ\n")[1].split(".ENDL")[0]
    assert re.search(r"cap_carea\s*=\s*1\.5E-15", typical)
    assert re.search(r"\.model cmim_core C \(.*CJSW=40E-18", model)


def test_unit_by_hand_is_151_6_ff():
    # 100 um2 x 1.5 fF/um2 + 40 um x 0.04 fF/um
    assert unit_by_hand() == pytest.approx(151.6)


def test_schematic_unit_against_hand():
    found = sim(ROOT, "--schematic")
    for name in ("unit_bp_ff", "unit_lp_ff", "unit_vcm_ff"):
        assert found[name] == pytest.approx(unit_by_hand(), rel=0.003), name


def test_extracted_unit_against_hand(extracted):
    clean, _ = extracted
    hand = unit_by_hand() + wiring_by_hand()
    assert clean["unit_bp_ff"] == pytest.approx(hand, rel=0.02)


def test_planted_strap_shows_in_c1_ratio(extracted):
    clean, planted = extracted
    strap = strap_by_hand()
    total = clean["c_bp_ff"] + clean["c_lp_ff"] + clean["c_vcm_ff"]
    expected = (strap / clean["c_bp_ff"] - strap / total) * 100
    rise = planted["ratio_dev_bp_pct"] - clean["ratio_dev_bp_pct"]
    assert planted["c_bp_ff"] - clean["c_bp_ff"] == pytest.approx(strap,
                                                                  rel=0.3)
    assert rise == pytest.approx(expected, rel=0.3)
    assert planted["c_lp_ff"] == pytest.approx(clean["c_lp_ff"], rel=1e-3)


def test_deck_counts_follow_the_sizing():
    deck = (ROOT / "benches" / "caparray.sp").read_text()
    sizes = (ROOT / "netlists" / "sizes.spice").read_text()
    cell = (ROOT / "layout" / "kt_caparray.tcl").read_text()
    counts = dict(re.findall(r"let n_(\w+) = (\d+)", deck))
    params = dict(re.findall(r"(\w+)=(\d+)", sizes))
    assert counts == {"bp": params["c1_units"], "lp": params["c2_units"],
                      "vcm": params["ring_units"]}
    split = (f"{{bp {params['c1_units']} {params['c1_vdd_units']}}} "
             f"{{lp {params['c2_units']} {params['c2_vdd_units']}}}")
    assert split in cell
    assert f"ring {{vcm {params['ring_vdd_units']}}}" in cell
