"""Bias and vcm_ref comparisons of extracted and schematic figures."""

import json
import os

import pytest

import bias_compare
import cell_compare
import cell_run
import vcm_compare

BIAS = {"core_ua": 1.6957, "vbn_v": 0.8656, "vbcp_v": 1.8131,
        "vbcn_v": 1.1562, "startup_us": 2.4276}
VCM = {"vcm_on_v": 1.9747, "vcm_pd_v": 1.98, "vcm_step_v": 1.9741}


def write(folder, base, changes=None, drop=(), corner_as=None):
    """figures.json of every corner, with changes at tt."""
    for corner in cell_compare.corners():
        if corner in drop:
            continue
        figures = dict(base, **(changes or {}) if corner == "tt" else {})
        path = folder / corner / "figures.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"corner": corner_as or corner,
                                    "figures": figures}))
    return folder


def bias(tmp_path, capsys, extracted=None, schematic=None):
    status = bias_compare.main([
        str(write(tmp_path / "e", BIAS, extracted)),
        str(write(tmp_path / "s", BIAS, schematic))])
    out = capsys.readouterr().out
    print(out.splitlines()[-2:])
    return status, out


def vcm(tmp_path, capsys, extracted=None, schematic=None):
    status = vcm_compare.main([
        str(write(tmp_path / "e", VCM, extracted)),
        str(write(tmp_path / "s", VCM, schematic))])
    out = capsys.readouterr().out
    print(out.splitlines()[-2:])
    return status, out


# bias

def test_bias_same_figures_pass(tmp_path, capsys):
    status, out = bias(tmp_path, capsys)
    assert status == 0
    assert "bias compare: core: pass" in out
    assert "bias compare: startup: pass" in out


@pytest.mark.parametrize("factor, status", [(1.031, 1), (0.969, 1),
                                            (1.029, 0), (0.971, 0)])
def test_core_just_past_three_percent(tmp_path, capsys, factor, status):
    found, out = bias(tmp_path, capsys, {"core_ua": 1.6957 * factor})
    assert found == status
    assert ("core: FAIL" in out) == bool(status)


@pytest.mark.parametrize("offset, passed", [(0.201, False), (-0.201, False),
                                            (0.199, True), (-0.199, True)])
def test_startup_just_past_a_fifth_of_a_microsecond(offset, passed):
    schematic = dict(BIAS)
    extracted = dict(BIAS, startup_us=BIAS["startup_us"] + offset)
    verdict = dict((name, ok) for name, ok, _ in
                   bias_compare.verdicts(extracted, schematic))
    assert verdict["startup"] is passed
    swapped = dict((name, ok) for name, ok, _ in
                   bias_compare.verdicts(schematic, extracted))
    assert swapped["startup"] is passed


# The start-up verdict is a listed miss: printed, and the run still passes
def test_startup_miss_is_listed(tmp_path, capsys):
    found, out = bias(tmp_path, capsys, {"startup_us": 3.4711})
    assert found == 0
    assert "bias compare: startup: listed miss" in out
    assert "design review C3" in out


def test_listed_miss_does_not_hide_a_core_failure(tmp_path, capsys):
    found, out = bias(tmp_path, capsys, {"startup_us": 3.4711,
                                         "core_ua": 1.6957 * 1.05})
    assert found == 1
    assert "core: FAIL" in out and "startup: listed miss" in out


def test_core_fails_in_both_orders(tmp_path, capsys):
    assert bias(tmp_path / "a", capsys, {"core_ua": 1.8})[0] == 1
    assert bias(tmp_path / "b", capsys, None, {"core_ua": 1.8})[0] == 1


def test_bias_other_corners_do_not_judge(tmp_path, capsys):
    extracted = write(tmp_path / "e", BIAS)
    record = json.loads((extracted / "fs_cold" / "figures.json").read_text())
    record["figures"]["core_ua"] = 3.0
    (extracted / "fs_cold" / "figures.json").write_text(json.dumps(record))
    assert bias_compare.main([str(extracted),
                              str(write(tmp_path / "s", BIAS))]) == 0


# vcm

def test_vcm_same_figures_pass(tmp_path, capsys):
    status, out = vcm(tmp_path, capsys)
    assert status == 0
    assert "vcm compare: vcm_on_v: pass" in out
    assert "vcm compare: vcm_pd_v: pass" in out


@pytest.mark.parametrize("name", ["vcm_on_v", "vcm_pd_v", "vcm_step_v"])
@pytest.mark.parametrize("offset, status", [(0.0101, 1), (-0.0101, 1),
                                            (0.0099, 0), (-0.0099, 0)])
def test_vcm_just_past_ten_millivolts(tmp_path, capsys, name, offset, status):
    found, out = vcm(tmp_path, capsys, {name: VCM[name] + offset})
    assert found == status
    assert (f"{name}: FAIL" in out) == bool(status)


@pytest.mark.parametrize("changes", [
    {"vcm_on_v": 1.99, "vcm_pd_v": 1.98},
    {"vcm_on_v": 1.9747, "vcm_pd_v": 1.96}])
def test_vcm_fails_in_both_orders(tmp_path, capsys, changes):
    assert vcm(tmp_path / "a", capsys, changes)[0] == 1
    assert vcm(tmp_path / "b", capsys, None, changes)[0] == 1


def test_vcm_one_level_off_names_it(tmp_path, capsys):
    status, out = vcm(tmp_path, capsys, {"vcm_pd_v": 1.95})
    assert status == 1
    assert "vcm_on_v: pass" in out and "vcm_pd_v: FAIL" in out


# missing and garbled figures

@pytest.mark.parametrize("compare, base", [(bias_compare, BIAS),
                                           (vcm_compare, VCM)])
def test_missing_corner_fails(tmp_path, capsys, compare, base):
    extracted = write(tmp_path / "e", base, drop=("sf_hot",))
    assert compare.main([str(extracted), str(write(tmp_path / "s", base))]) \
        == 1
    assert "no figures for sf_hot" in capsys.readouterr().out


@pytest.mark.parametrize("compare, base", [(bias_compare, BIAS),
                                           (vcm_compare, VCM)])
def test_wrong_corner_fails(tmp_path, capsys, compare, base):
    extracted = write(tmp_path / "e", base, corner_as="tt")
    assert compare.main([str(extracted), str(write(tmp_path / "s", base))]) \
        == 1
    assert "holds corner tt" in capsys.readouterr().out


@pytest.mark.parametrize("compare, base", [(bias_compare, BIAS),
                                           (vcm_compare, VCM)])
@pytest.mark.parametrize("text", ['{"figures": 3', '{"corner": "tt"}',
                                  '{"corner": "tt", "figures": '
                                  '{"core_ua": "many"}}'])
def test_garbled_figures_fail(tmp_path, capsys, compare, base, text):
    schematic = write(tmp_path / "s", base)
    (schematic / "tt" / "figures.json").write_text(text)
    assert compare.main([str(write(tmp_path / "e", base)), str(schematic)]) \
        == 1
    assert "is garbled" in capsys.readouterr().out


@pytest.mark.parametrize("compare, base", [(bias_compare, BIAS),
                                           (vcm_compare, VCM)])
def test_missing_figure_fails(tmp_path, capsys, compare, base):
    extracted = write(tmp_path / "e", base)
    path = extracted / "tt" / "figures.json"
    record = json.loads(path.read_text())
    del record["figures"][next(iter(base))]
    path.write_text(json.dumps(record))
    assert compare.main([str(extracted), str(write(tmp_path / "s", base))]) \
        == 1


def test_nan_figure_fails(tmp_path, capsys):
    extracted = write(tmp_path / "e", BIAS, {"startup_us": float("nan")})
    assert bias_compare.main([str(extracted),
                              str(write(tmp_path / "s", BIAS))]) == 1
    assert "no value for startup_us" in capsys.readouterr().out


# the runner

def test_figures_need_every_name():
    log = "core_ua = 1.7\nvbn_v = 0.87\n"
    with pytest.raises(cell_run.BenchError, match="no vbcp_v, vbcn_v"):
        cell_run.figures(log, ["core_ua", "vbn_v", "vbcp_v", "vbcn_v"])


def test_figures_in_bench_order():
    log = "vbn_v = 0.87\ncore_ua = 1.7\nother = 3\n"
    assert cell_run.figures(log, ["core_ua", "vbn_v"]) == [
        ("core_ua", 1.7), ("vbn_v", 0.87)]


def test_deck_needs_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt logic pd vdd vss\n.ends logic\n")
    with pytest.raises(cell_run.BenchError, match="no subcircuit bias"):
        cell_run.deck("bias", "bias", tmp_path / "header.spice", netlist)


def test_deck_drops_the_title(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT vcm_ref vcm pd_on pd_off vdd vss\n.ends\n")
    text = cell_run.deck("vcm", "vcm_ref", tmp_path / "header.spice",
                         netlist)
    lines = text.splitlines()
    assert lines[0] == "* vcm, cells.spice"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {netlist}"]
    assert "* vcm: the vcm_ref cell" not in text


def test_runner_without_signoff_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delitem(os.environ, name, raising=False)
    assert cell_run.main("bias", "bias", ["core_ua"]) == 2
    assert "is not set" in capsys.readouterr().err
