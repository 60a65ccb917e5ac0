"""Cells-extracted run: splice, counts, post logs and target misses."""

import types

import pytest

import cells_extracted as run

BLOCK = """* test block
.subckt ota_unit vdd vss inp inn out
M1 out inp vss vss sg13_hv_nmos w=1u l=1u
.ends ota_unit
.subckt helper a b
R1 a b 1k
.ends helper
.subckt cap_c1 bp vdd vss
XC1_0 bp vdd cap_cmim w=10u l=10u
XC1_1 bp vss cap_cmim w=10u l=10u
.ends cap_c1
.subckt cap_c2 lp vdd vss
XC2_0 lp vdd cap_cmim w=10u l=10u
.ends cap_c2
.subckt bpf_biquad vdd vss inp inn bp
X1 vdd vss inp inn bp ota_unit
X2 bp vdd vss cap_c1
X3 lp vdd vss cap_c2
.ends bpf_biquad
"""

EXTRACTED = """.subckt ota_unit vdd vss inp inn out
X0 out inp vss vss sg13_hv_nmos w=1u l=1u
C0 out vss 1f
.ends
"""

TARGETS = types.SimpleNamespace(f0_code0_target_mhz=1.45,
                                f0_code7_target_mhz=3.12, q_aim_low=2.15,
                                q_aim_high=3.75, q_min=2.0)


def test_splice_puts_the_extracted_cell_in():
    text = run.splice(BLOCK, {"ota_unit": EXTRACTED}, {"bp": 80.0})
    assert "C0 out vss 1f" in text
    assert "M1 out inp" not in text
    assert "Cwire_bp bp vss 80.00f" in text
    # the helper is reached from nothing and goes
    assert ".subckt helper" not in text
    assert text.count(".subckt ota_unit") == 1


def test_splice_with_other_ports_fails():
    other = EXTRACTED.replace("inp inn out", "inn inp out", 1)
    with pytest.raises(run.RunError, match="differ"):
        run.splice(BLOCK, {"ota_unit": other}, {})


def test_splice_of_a_cell_the_block_lacks_fails():
    with pytest.raises(run.RunError, match="no subcircuit bias"):
        run.splice(BLOCK, {"bias": EXTRACTED}, {})


def test_splice_of_an_empty_netlist_fails():
    with pytest.raises(run.RunError, match="holds no subcircuit"):
        run.splice(BLOCK, {"ota_unit": "* nothing\n"}, {})


def test_counts_of_the_capacitors():
    assert run.counts(BLOCK) == (2, 1)


def test_capacitor_with_no_unit_fails():
    empty = BLOCK.replace("XC2_0 lp vdd cap_cmim w=10u l=10u\n", "")
    with pytest.raises(run.RunError, match="cap_c2 holds no cap_cmim"):
        run.counts(empty)


# post logs

def post_text(skip=None, extra=""):
    lines = []
    for load in ("unloaded", "loaded"):
        lines.append(f"ac: {load}")
        for code in range(8):
            if (load, code) != skip:
                lines.append(f"f0_code{code}_mhz = {1 + code * 0.5}")
                lines.append(f"q_code{code} = 3.0")
    return "\n".join(lines) + "\n" + extra


def test_post_log_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_text())
    values = run.read_post(path)
    assert len(values) == 32
    assert values["f0_code7_loaded_mhz"] == pytest.approx(4.5)
    assert values["q_code0"] == pytest.approx(3.0)


def test_post_log_missing_a_code_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_text(skip=("loaded", 3)))
    with pytest.raises(run.RunError, match="no f0_code3_loaded_mhz"):
        run.read_post(path)


def test_post_log_garbled_and_twice_fail(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_text().replace("q_code4 = 3.0", "q_code4 = 3.x", 1))
    with pytest.raises(run.RunError, match="not a figure"):
        run.read_post(path)
    path.write_text(post_text(extra="q_code2 = 3.1\n"))
    with pytest.raises(run.RunError, match="given twice"):
        run.read_post(path)


def test_post_log_without_load_or_file_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f0_code0_mhz = 1.0\n" + post_text())
    with pytest.raises(run.RunError, match="before its load"):
        run.read_post(path)
    with pytest.raises(run.RunError, match="no post log"):
        run.read_post(tmp_path / "none.log")


# misses against the targets

def test_misses_just_past_each_target():
    inside = {("tt", "f0_code0_mhz"): 1.449, ("tt", "f0_code7_mhz"): 3.121,
              ("tt", "q_code4"): 2.151, ("tt", "q_code4_loaded"): 3.749,
              ("tt", "q_code2"): 2.001}
    assert run.misses(inside, TARGETS) == []
    past = {("tt", "f0_code0_mhz"): 1.451, ("tt", "f0_code7_mhz"): 3.119,
            ("tt", "q_code4"): 2.149, ("tt", "q_code4_loaded"): 3.751,
            ("tt", "q_code2"): 1.999}
    found = run.misses(past, TARGETS)
    assert len(found) == 5, found


def test_misses_name_the_corner():
    values = {("slow_rc", "f0_code7_loaded_mhz"): 3.0,
              ("fast_rc", "f0_code7_loaded_mhz"): 3.5}
    found = run.misses(values, TARGETS)
    assert len(found) == 1 and "slow_rc" in found[0]


# the RC run's deck

def test_rc_deck_starts_control_with_optran():
    deck = "* deck\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    text = run.rc_deck(deck)
    body = text.split(".control\n", 1)[1]
    assert body.splitlines()[3] == "optran 0 0 0 100n 10u 0"
    assert text.count("optran") == 1 and "V1 a 0 1" in text


def test_rc_deck_without_one_control_fails():
    with pytest.raises(run.RunError, match="single .control"):
        run.rc_deck("* deck\nV1 a 0 1\n.end\n")
    with pytest.raises(run.RunError, match="single .control"):
        run.rc_deck("* deck\n.control\nop\n.endc\n.control\nop\n.endc\n")
