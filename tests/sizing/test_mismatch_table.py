"""Mismatch table: kit reader, committed table and loader."""

import math
import os
import pathlib
import re

import pytest

from sizing import kit_mismatch as ch
from sizing import devices as dev

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases" / "sizing"
MODELS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
          / "libs.tech" / "ngspice" / "models")

SWITCH = "(mm_ok != 1 ? 0 : 1)"
FAKE_VALUES = {
    "sg13g2_hv_nmos": ("0.0061", "0.0052", "2e-9", "4e-9"),
    "sg13g2_hv_pmos": ("0.0043", "0.0041", "5e-9", "6e-9"),
}


def fake_values():
    lines = ["* fake mismatch values"]
    for prefix, values in FAKE_VALUES.items():
        for suffix, value in zip(("delvto", "factuo", "dw", "dl"), values):
            lines.append(f".param {prefix}_{suffix}_mm = {value}")
    return "\n".join(lines) + "\n"


def fake_subcircuit(device, prefix):
    return "\n".join([
        f".subckt {device} d g s b",
        "+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1",
        ".include sg13g2_moshv_parm.lib",
        f"N{device} d g s b {prefix}_psp",
        f"  + w='agauss(w, {prefix}_dw_mm, {SWITCH})'",
        f"  + l='agauss(l, {prefix}_dl_mm, {SWITCH})'",
        "  + nf='ng' mult='m'",
        f"  + delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12), "
        f"{SWITCH})'",
        f"  + factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12), "
        f"{SWITCH})'",
        ".ends",
    ])


def fake_terms():
    return "\n".join(["* fake mismatch models"]
                     + [fake_subcircuit(device, prefix)
                        for device, prefix in ch.MOS_DEVICES]) + "\n"


def fake_cap():
    return "\n".join([
        ".subckt cap_cmim PLUS MINUS",
        ".param l=7u",
        ".param w=7u",
        ".param mm_ok=1",
        "R1 PLUS 1 r=55m",
        f".param cap_carea_mm='agauss(1, 0.012, {SWITCH})'",
        "C1 1 MINUS cmim_core l=l/sf w=w/sf "
        "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'",
        ".ends cap_cmim",
    ]) + "\n"


def fake_res():
    draw = "'gauss(1, 1, (mm_ok != 1 ? 0 : 1))'"
    return "\n".join([
        ".subckt rppd 1 2 bn",
        ".param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 m=1",
        "NR1 1 bn 2 dt res_rppd L=l W=w m=m",
        "+sw_mman=1",
        f"+nsmm_rsh={draw} ; number of standard deviations for rsh",
        f"+nsmm_w={draw}",
        f"+nsmm_l={draw}",
        ".model res_rppd r3_cmc",
        "+rsh=300",
        "+smm_rsh=1.2 ; relative standard deviation for rsh [%]",
        "+smm_w=0.02  ; absolute standard deviation for w [um]",
        "+smm_l=0.03  ; absolute standard deviation for l [um]",
        ".ends rppd",
    ]) + "\n"


def write_kit(folder, values=None, terms=None, cap=None, res=None):
    (folder / ch.MOS_VALUES).write_text(values or fake_values())
    (folder / ch.MOS_TERMS).write_text(terms or fake_terms())
    (folder / ch.CAP_TERMS).write_text(cap or fake_cap())
    (folder / ch.RES_TERMS).write_text(res or fake_res())
    return folder


def kit_delvto(prefix):
    text = (MODELS / ch.MOS_VALUES).read_text()
    match = re.search(rf"^\.param\s+{prefix}_delvto_mm\s*=\s*(\S+)", text,
                      re.MULTILINE)
    assert match, f"no {prefix}_delvto_mm in {ch.MOS_VALUES}"
    return float(match.group(1))


# kit reader on fake libraries

def test_fake_kit_gives_its_own_values(tmp_path):
    rows = ch.kit_mismatch(write_kit(tmp_path))
    assert rows == [
        ("sg13_hv_nmos", "vth", 0.0061, "area"),
        ("sg13_hv_nmos", "beta", 0.0052, "area"),
        ("sg13_hv_nmos", "width", 2e-9, "absolute"),
        ("sg13_hv_nmos", "length", 4e-9, "absolute"),
        ("sg13_hv_pmos", "vth", 0.0043, "area"),
        ("sg13_hv_pmos", "beta", 0.0041, "area"),
        ("sg13_hv_pmos", "width", 5e-9, "absolute"),
        ("sg13_hv_pmos", "length", 6e-9, "absolute"),
        ("cap_cmim", "area", 0.012, "area"),
        ("rppd", "rsh", pytest.approx(0.012), "area"),
        ("rppd", "width", pytest.approx(2e-8), "per_root_length"),
        ("rppd", "length", pytest.approx(3e-8), "per_root_width"),
    ]


@pytest.mark.parametrize("old, new, message", [
    ("+sw_mman=1", "+sw_mman=0", "rppd has no sw_mman=1"),
    ("+nsmm_w='gauss(1, 1,", "+nsmm_w='gauss(1, 2,", "rppd nsmm_w is not"),
    ("+smm_l=0.03", "+smm_l=x", "rppd smm_l = 'x' is not a number"),
    ("+smm_rsh=1.2", "+smm_rsh=-1", "rppd smm_rsh = '-1' is not positive"),
    (".subckt rppd 1 2 bn", ".subckt rhigh 1 2 bn", "no subcircuit rppd"),
])
def test_broken_rppd_terms_fail(tmp_path, old, new, message):
    res = fake_res()
    assert old in res
    with pytest.raises(ValueError, match=re.escape(message)):
        ch.kit_mismatch(write_kit(tmp_path, res=res.replace(old, new)))


def test_rppd_sigma_adds_its_three_terms(tmp_path):
    table = tmp_path / "mismatch.csv"
    table.write_text("device,term,sigma,scaling\n"
                     "rppd,rsh,0.015,area\n"
                     "rppd,width,1e-08,per_root_length\n"
                     "rppd,length,1e-08,per_root_width\n")
    sigma = dev.MismatchTable(table).resistor_sigma("rppd", 0.5, 18.1)
    hand = (0.015 ** 2 / (0.5 * 18.1) + (0.01 / 0.5) ** 2 / 18.1
            + (0.01 / 18.1) ** 2 / 0.5) ** 0.5
    assert sigma == pytest.approx(hand, rel=1e-9)


def test_delvto_without_area_scaling_fails(tmp_path):
    terms = fake_terms().replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                 "sg13g2_hv_nmos_delvto_mm")
    with pytest.raises(ValueError, match=re.escape(
            "sg13g2_moshv_mod_mismatch.lib: sg13_hv_nmos delvto (vth) is")):
        ch.kit_mismatch(write_kit(tmp_path, terms=terms))


def test_missing_param_fails(tmp_path):
    values = fake_values().replace(".param sg13g2_hv_pmos_factuo_mm", "* ")
    with pytest.raises(ValueError, match=re.escape(
            "sg13g2_moshv_mismatch.lib: no .param sg13g2_hv_pmos_factuo_mm "
            "for sg13_hv_pmos factuo (beta)")):
        ch.kit_mismatch(write_kit(tmp_path, values=values))


@pytest.mark.parametrize("old, new, message", [
    ("  + l='agauss(l, sg13g2_hv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'\n", "",
     "sg13_hv_pmos l (length) has no agauss term"),
    ("sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1)", "sg13g2_hv_nmos_dw_mm, 3",
     "sg13_hv_nmos w (width) is"),
    ("agauss(w, sg13g2_hv_pmos_dw_mm,",
     "agauss(w, sg13g2_hv_pmos_dw_mm/sqrt(m*l*w*1e12),",
     "sg13_hv_pmos w (width) is"),
    ("agauss(1, sg13g2_hv_pmos_factuo", "agauss(0, sg13g2_hv_pmos_factuo",
     "sg13_hv_pmos factuo (beta) is"),
    (".subckt sg13_hv_pmos", ".subckt sg13_hv_pmos_rf",
     "no subcircuit sg13_hv_pmos"),
])
def test_broken_mos_terms_fail(tmp_path, old, new, message):
    terms = fake_terms()
    assert old in terms
    with pytest.raises(ValueError, match=re.escape(
            f"sg13g2_moshv_mod_mismatch.lib: {message}")):
        ch.kit_mismatch(write_kit(tmp_path, terms=terms.replace(old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("/sqrt(l*w*1e12)", "", "scale is"),
    ("agauss(1, 0.012,", "agauss(1, 0.0x12,", "= '0.0x12' is not a number"),
    (".param cap_carea_mm", "* ", "has no agauss term"),
])
def test_broken_cap_terms_fail(tmp_path, old, new, message):
    cap = fake_cap()
    assert old in cap
    with pytest.raises(ValueError, match=re.escape(
            f"capacitors_mod_mismatch.lib: cap_cmim cap_carea_mm (area) "
            f"{message}")):
        ch.kit_mismatch(write_kit(tmp_path, cap=cap.replace(old, new)))


def test_missing_library_fails(tmp_path):
    write_kit(tmp_path)
    (tmp_path / ch.CAP_TERMS).unlink()
    with pytest.raises(ValueError, match="capacitors_mod_mismatch.lib: kit "
                                         "library not found"):
        ch.kit_mismatch(tmp_path)


# committed table against the kit

def test_committed_table_matches_the_kit():
    committed = (dev.DATA / "mismatch.csv").read_text()
    assert committed == ch.mismatch_text(ch.kit_mismatch(MODELS))


def test_committed_table_says_it_is_generated():
    first = (dev.DATA / "mismatch.csv").read_text().splitlines()[0]
    assert first.startswith("# generated by sizing/characterise.py")
    assert ch.MOS_TERMS in first and ch.CAP_TERMS in first
    assert first.endswith("do not edit")


def test_vth_sigma_scales_with_the_square_root_of_area():
    table = dev.MismatchTable()
    coefficient = kit_delvto("sg13g2_hv_nmos")
    assert table.vth_sigma("sg13_hv_nmos", 1.0, 1.0) == pytest.approx(
        coefficient, rel=1e-12)
    assert table.vth_sigma("sg13_hv_nmos", 2.0, 2.0) == pytest.approx(
        coefficient / 2, rel=1e-12)
    assert table.vth_sigma("sg13_hv_nmos", 0.5, 8.0) == pytest.approx(
        coefficient / 2, rel=1e-12)


def test_committed_table_holds_every_term():
    table = dev.MismatchTable()
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for term in ("vth", "beta"):
            assert table.scaling(device, term) == "area"
        for term in ("width", "length"):
            assert table.scaling(device, term) == "absolute"
            assert table.sigma(device, term) < 1e-6
    assert table.scaling("cap_cmim", "area") == "area"


# loader on small tables

def test_small_table_lookup():
    table = dev.MismatchTable(CASES / "mismatch_small.csv")
    assert table.sigma("sg13_hv_nmos", "vth") == 0.008
    assert table.beta_sigma("sg13_hv_nmos", 4.0, 0.25) == pytest.approx(0.005)
    assert table.vth_sigma("sg13_hv_nmos", 3.0, 3.0) == pytest.approx(
        0.008 / 3)
    assert table.sigma("cap_cmim", "area") == 0.01


@pytest.mark.parametrize("call, message", [
    (lambda t: t.vth_sigma("sg13_hv_pmos", 1.0, 1.0),
     "no vth term for sg13_hv_pmos"),
    (lambda t: t.sigma("sg13_hv_nmos", "length"),
     "no length term for sg13_hv_nmos"),
    (lambda t: t.beta_sigma("cap_cmim", 1.0, 1.0),
     "no beta term for cap_cmim"),
    (lambda t: t.vth_sigma("sg13_hv_nmos", 0.0, 1.0), "gate of 0.0 um by 1.0 um has no area"),
])
def test_missing_term_fails(call, message):
    table = dev.MismatchTable(CASES / "mismatch_small.csv")
    with pytest.raises(dev.TableError, match=message):
        call(table)


@pytest.mark.parametrize("name, message", [
    ("mismatch_missing.csv", "mismatch_missing.csv: table not found"),
    ("mismatch_not_number.csv", "sigma = '0.0O7' is not a number"),
    ("mismatch_bad_header.csv", "header"),
    ("mismatch_negative.csv", "sg13_hv_nmos vth: sigma -0.007 is not "
                              "positive"),
    ("mismatch_scaling.csv", "scaling 'perimeter' is not one of"),
    ("mismatch_twice.csv", "sg13_hv_nmos vth: listed twice"),
])
def test_broken_mismatch_table_fails(name, message):
    with pytest.raises(dev.TableError, match=re.escape(message)):
        dev.MismatchTable(CASES / name)
