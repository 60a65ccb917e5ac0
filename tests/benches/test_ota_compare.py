"""OTA unit comparison of extracted and schematic figures."""

import json

import pytest

import ota_check
import ota_compare
import ota_run

BASE = {"gm_code0_us": 5.76, "lag_code0_deg": 3.0, "gout_code0_us": 0.00136,
        "gm_code4_us": 17.23, "lag_code4_deg": 1.78, "gout_code4_us": 0.0055,
        "gm_code7_us": 25.85, "lag_code7_deg": 1.53, "gout_code7_us": 0.011,
        "cin_inp_ff": 39.0, "cin_inn_ff": 39.0, "wire_dp_ff": 0.0,
        "wire_dm_ff": 0.0, "wire_x_ff": 0.0, "wire_out_ff": 0.0}
WIRED = {"wire_dp_ff": 47.2, "wire_dm_ff": 45.6, "wire_x_ff": 29.4,
         "wire_out_ff": 18.2}


def write(folder, changes=None, drop=(), corner_as=None):
    """figures.json of every corner, with changes at tt."""
    for corner in ota_compare.corners():
        if corner in drop:
            continue
        figures = dict(BASE, **(changes or {}) if corner == "tt" else {})
        path = folder / corner / "figures.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"corner": corner_as or corner,
                                    "figures": figures}))
    return folder


def expected_lag(extracted):
    wiring = {net: extracted[f"wire_{net}_ff"] for net in ("dp", "dm", "x")}
    model = ota_check.predicted("tt", 4, wiring)
    return model["lag_deg"] + model["pair_lag_deg"]


def test_same_figures_pass(tmp_path, capsys):
    status = ota_compare.main([str(write(tmp_path / "e")),
                               str(write(tmp_path / "s"))])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "ota compare: gm: pass" in out


@pytest.mark.parametrize("factor, status", [(1.051, 1), (0.949, 1),
                                            (1.049, 0), (0.951, 0)])
def test_gm_just_past_five_percent(tmp_path, capsys, factor, status):
    extracted = write(tmp_path / "e", {"gm_code4_us": 17.23 * factor})
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == status
    out = capsys.readouterr().out
    assert ("gm: FAIL" in out) == bool(status)


def test_gm_fails_in_both_orders(tmp_path, capsys):
    high = write(tmp_path / "high", {"gm_code4_us": 18.2})
    low = write(tmp_path / "low")
    assert ota_compare.main([str(high), str(low)]) == 1
    assert ota_compare.main([str(low), str(high)]) == 1


@pytest.mark.parametrize("offset, passed", [(0.51, False), (-0.51, False),
                                            (0.49, True), (-0.49, True)])
def test_lag_just_past_half_a_degree(offset, passed):
    extracted = dict(BASE, **WIRED)
    extracted["lag_code4_deg"] = expected_lag(extracted) + offset
    verdict = dict((name, ok) for name, ok, _ in
                   ota_compare.verdicts(extracted, BASE))
    assert verdict["lag"] is passed


def test_lag_increment_adds_the_wiring_share():
    extracted = dict(BASE, **WIRED)
    bare = ota_check.predicted("tt", 4)["lag_deg"]
    wired = ota_check.predicted("tt", 4, {"dp": 47.2, "dm": 45.6,
                                          "x": 29.4})["lag_deg"]
    extracted["lag_code4_deg"] = BASE["lag_code4_deg"] + wired - bare + 0.3
    verdict = {name: ok for name, ok, _ in
               ota_compare.verdicts(extracted, BASE)}
    assert verdict["lag_increment"] is True
    extracted["lag_code4_deg"] += 0.25
    verdict = {name: ok for name, ok, _ in
               ota_compare.verdicts(extracted, BASE)}
    assert verdict["lag_increment"] is False


def test_listed_miss_does_not_fail(tmp_path, capsys):
    extracted = write(tmp_path / "e", dict(WIRED, lag_code4_deg=9.0))
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == 0
    assert "lag: listed miss" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path, capsys):
    extracted = write(tmp_path / "e", drop=("sf_hot",))
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == 1
    assert "no figures for sf_hot" in capsys.readouterr().out


def test_wrong_corner_fails(tmp_path, capsys):
    extracted = write(tmp_path / "e", corner_as="tt")
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == 1
    assert "holds corner tt" in capsys.readouterr().out


def test_garbled_figures_fail(tmp_path, capsys):
    extracted = write(tmp_path / "e")
    (extracted / "fs_cold" / "figures.json").write_text("{\"figures\": 3")
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == 1
    assert "is garbled" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    extracted = write(tmp_path / "e")
    path = extracted / "tt" / "figures.json"
    record = json.loads(path.read_text())
    del record["figures"]["cin_inn_ff"]
    path.write_text(json.dumps(record))
    assert ota_compare.main([str(extracted), str(write(tmp_path / "s"))]) \
        == 1


# ngspice logs of the bench

def test_clean_log_has_no_problem():
    assert ota_run.problems("Note: Dynamic gmin stepping completed\n") == []


def test_transient_fallback_voids_the_run():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Warning: source stepping failed\n"
           "Note: Transient op finished successfully\n")
    assert ota_run.problems(log) == [
        "an operating point past gmin and source stepping"]


def test_error_voids_the_run():
    assert ota_run.problems("Error: unknown subckt: xbias\n") == ["an error"]


def test_figures_need_every_name():
    log = "\n".join(f"{name} = 1.0" for name in ota_run.FIGURES[:-1])
    with pytest.raises(ota_run.BenchError, match="no cin_inn_ff"):
        ota_run.figures(log)


def test_figures_in_bench_order():
    log = "\n".join(f"{name} = {index}.5" for index, name in
                    reversed(list(enumerate(ota_run.FIGURES))))
    values = ota_run.figures(log)
    assert [name for name, _ in values] == ota_run.FIGURES
    assert values[0][1] == 0.5


def test_bias_taken_from_the_block():
    text = ota_run.subcircuit(ota_run.BLOCK.read_text(), "bias")
    assert text.startswith(".subckt bias vbn vbcp vbcn pd_on pd_off vdd vss")
    assert text.rstrip().endswith(".ends bias")
    with pytest.raises(ota_run.BenchError, match="no subcircuit nothere"):
        ota_run.subcircuit(ota_run.BLOCK.read_text(), "nothere")
