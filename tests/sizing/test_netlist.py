"""Device sizes of the biquad netlist against netlists/sizes.spice."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
NETLIST = ROOT / "netlists" / "bpf_biquad.spice"
SIZES = ROOT / "netlists" / "sizes.spice"


def number(text):
    """SPICE value in um for lengths given with u, plain otherwise."""
    text = text.strip().lower()
    return float(text[:-1]) if text.endswith("u") else float(text)


def parameters():
    values = {}
    for line in SIZES.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = number(value)
    return values


def subcircuits():
    cells, current = {}, None
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = cells.setdefault(fields[1], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None and fields[0][0].upper() == "X":
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            nodes = [f for f in fields[1:] if "=" not in f]
            current.append({"name": fields[0], "nodes": nodes[:-1],
                            "model": nodes[-1],
                            "params": {k: number(v) for k, v in
                                       params.items()}})
    return cells


@pytest.fixture(scope="module")
def p():
    return parameters()


@pytest.fixture(scope="module")
def cells():
    return subcircuits()


def device(cells, cell, name):
    return next(d for d in cells[cell] if d["name"] == name)


def test_pair_segments(p, cells):
    units = [p[f"seg{i}_units"] for i in range(4)]
    for index, count in enumerate(units):
        for side in "AB":
            d = device(cells, "ota_pair", f"X{side}{index}")
            fingers = count * p["pair_fingers_side"]
            assert d["params"]["ng"] == fingers
            assert d["params"]["w"] == pytest.approx(fingers * p["pair_w"])
            assert d["params"]["l"] == p["pair_l"]


def test_tail_mirror(p, cells):
    units = [p[f"seg{i}_units"] for i in range(4)]
    for index, count in enumerate(units):
        d = device(cells, "ota_tail", f"XT{index}")
        fingers = count * p["tail_fingers_unit"]
        assert d["params"]["ng"] == fingers
        assert d["params"]["w"] == pytest.approx(fingers * p["tail_w"])
        assert d["params"]["l"] == p["tail_l"]
    ref = device(cells, "bias", "XREF")
    assert ref["params"]["ng"] == p["ref_fingers"]
    assert ref["params"]["w"] == pytest.approx(p["ref_fingers"] * p["tail_w"])


def test_load_mirrors(p, cells):
    for name in ("XPD", "XPC", "XPO", "XPQ", "XPE", "XPF", "XPG", "XPH"):
        d = device(cells, "ota_unit", name)
        assert d["params"]["ng"] == p["mirp_fingers"]
        assert d["params"]["w"] == pytest.approx(p["mirp_fingers"]
                                                 * p["mirp_w"])
        assert d["params"]["l"] == p["mirp_l"]
    for name in ("XND", "XNC", "XNO", "XNQ"):
        d = device(cells, "ota_unit", name)
        assert d["params"]["ng"] == p["mirn_fingers"]
        assert d["params"]["w"] == pytest.approx(p["mirn_fingers"]
                                                 * p["mirn_w"])
        assert d["params"]["l"] == p["mirn_l"]


def test_core(p, cells):
    for name, key in (("XM1", "core_m1_fingers"), ("XM2", "core_m2_fingers")):
        d = device(cells, "bias", name)
        assert d["params"]["ng"] == p[key]
        assert d["params"]["w"] == pytest.approx(p[key] * p["core_w"])
        assert d["params"]["l"] == p["core_l"]
    for name, key in (("XP1", "corep_fingers"), ("XP2", "corep_fingers"),
                      ("XP3", "corep_ref_fingers")):
        d = device(cells, "bias", name)
        assert d["params"]["ng"] == p[key]
        assert d["params"]["w"] == pytest.approx(p[key] * p["corep_w"])
        assert d["params"]["l"] == p["corep_l"]

    # the cascode branch takes half the core mirror, so every device of
    # the shared pmos row holds an even number of drain slots
    d = device(cells, "bias", "XP4")
    assert d["params"]["ng"] * 2 == p["corep_fingers"]
    assert d["params"]["w"] == pytest.approx(p["corep_fingers"] / 2 * p["corep_w"])
    assert p["corep_fingers"] % 4 == 0
    resistors = [d for d in cells["bias"] if d["model"] == "rppd"]
    assert len(resistors) == p["rcore_units"]
    for d in resistors:
        assert (d["params"]["w"], d["params"]["l"]) == (p["rcore_w"],
                                                         p["rcore_l"])


def test_vcm_divider_and_decoupling(p, cells):
    resistors = [d for d in cells["vcm_ref"] if d["model"] == "rppd"]
    assert len(resistors) == p["rdiv_top_units"] + p["rdiv_bottom_units"]
    for d in resistors:
        assert (d["params"]["w"], d["params"]["l"]) == (p["rdiv_w"],
                                                         p["rdiv_l"])
    caps = [d for d in cells["vcm_ref"] if d["model"] == "cap_cmim"]
    assert len(caps) == p["decap_units"]
    assert sum(d["nodes"][1] == "vdd" for d in caps) == p["decap_vdd_units"]


@pytest.mark.parametrize("cell, key", [("cap_c1", "c1"), ("cap_c2", "c2")])
def test_integrating_capacitors(p, cells, cell, key):
    caps = [d for d in cells[cell] if d["model"] == "cap_cmim"]
    assert len(caps) == p[f"{key}_units"]
    assert sum(d["nodes"][1] == "vdd" for d in caps) == p[f"{key}_vdd_units"]
    for d in caps:
        assert (d["params"]["w"], d["params"]["l"]) == (p["cunit_w"],
                                                         p["cunit_l"])
    lead = [d for d in cells[cell] if d["model"] == "rppd"]
    assert len(lead) == 1
    assert (lead[0]["params"]["w"], lead[0]["params"]["l"]) == (
        p["rlead_w"], p["rlead_l"])


def test_top_has_the_ota_counts_and_port_order(cells):
    otas = [d["name"] for d in cells["bpf_biquad"] if d["model"] == "ota_unit"]
    assert sorted(otas) == sorted(["XG1", "XG3", "XG2a", "XG2b", "XG2c",
                                   "XG4a", "XG4b", "XG4c"])
    header = next(line for line in NETLIST.read_text().splitlines()
                  if line.startswith(".subckt bpf_biquad"))
    assert header.split()[2:] == ["vdd", "vss", "inp", "inn", "bp", "vcm",
                                  "code0", "code1", "code2", "pd"]


def test_no_multiplier_and_no_ideal_element():
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        assert fields[0][0].upper() == "X", line
        assert not re.search(r"\bm=", line), line
