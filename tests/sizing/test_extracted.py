"""Extracted unit and array in the sizing, and the second opinion."""

import math
import pathlib

import pytest

from sizing import design as des
from sizing import devices as dev
from sizing import extracted as ext
from sizing import tuning
from sizing.errors import SizingError

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sizing" / "extracted"
HEADER = "bench,corner,figure,value\n"


def table(tmp_path, text):
    path = tmp_path / "extracted.csv"
    path.write_text(text)
    return ext.ExtractedTable(path)


# the table

def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        ext.ExtractedTable(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SizingError, match="not a number"):
        table(tmp_path, HEADER + "ota,tt,lag_code0_deg,ten\n")


def test_wrong_header_fails(tmp_path):
    with pytest.raises(SizingError, match="header"):
        table(tmp_path, "corner,figure,value\n")


def test_missing_figure_fails(tmp_path):
    found = table(tmp_path, HEADER + "ota,tt,lag_code0_deg,10\n")
    with pytest.raises(SizingError, match="no lag_code4_deg"):
        found.require(["tt"])


# lag and its pole

def lags(tmp_path, values):
    rows = "".join(f"ota,tt,lag_code{code}_deg,{value}\n"
                   for code, value in zip(ext.LAG_CODES, values))
    return table(tmp_path, HEADER + rows)


def test_lag_between_codes_is_linear(tmp_path):
    found = lags(tmp_path, (10.0, 6.0, 3.0))
    assert ext.lag_deg(found, "tt", 2) == pytest.approx(8.0)
    assert ext.lag_deg(found, "tt", 5) == pytest.approx(5.0)
    assert ext.lag_deg(found, "tt", 7) == pytest.approx(3.0)


def test_lag_rising_with_code_is_read_in_order(tmp_path):
    # unequal values the other way round
    found = lags(tmp_path, (3.0, 6.0, 10.0))
    assert ext.lag_deg(found, "tt", 2) == pytest.approx(4.5)
    assert ext.lag_deg(found, "tt", 6) == pytest.approx(8.6667, rel=1e-4)


def test_code_past_the_bench_fails(tmp_path):
    found = lags(tmp_path, (10.0, 6.0, 3.0))
    with pytest.raises(SizingError, match="outside"):
        ext.lag_deg(found, "tt", 8)


def test_pole_of_the_lag_by_hand():
    # tan(5.231 deg) / (2 pi x 3 MHz) = 4.85 ns
    ota = {"gate_ground_ff": 0.0, "gate_couple_ff": 13.44, "cout_ff": 0.0}
    unit = ext.unit(ota, ext.ExtractedTable(), "tt", 4, 13.44)
    assert unit["tau_ns"] == pytest.approx(4.85, abs=0.01)
    assert math.tan(math.radians(5.231)) / (2 * math.pi * 3e6) == \
        pytest.approx(4.85e-9, rel=2e-3)


def test_input_under_the_model_fails():
    ota = {"gate_ground_ff": 0.0, "gate_couple_ff": 13.44, "cout_ff": 0.0}
    with pytest.raises(SizingError, match="under the model"):
        ext.unit(ota, ext.ExtractedTable(), "tt", 4, 1000.0)


# the array's wiring

def test_array_wiring_is_unit_over_the_model(tmp_path):
    found = table(tmp_path, HEADER + "caparray,tt,unit_bp_ff,155.6\n"
                  "caparray,tt,unit_lp_ff,152.6\n")
    model = dev.PassiveTable().get("tt", "cmim_w10_l10") * 1e15
    wiring = ext.array_wiring_ff(found, dev.PassiveTable())
    assert wiring["bp"] == pytest.approx(155.6 - model)
    assert wiring["lp"] == pytest.approx(152.6 - model)


def test_array_under_the_model_fails(tmp_path):
    found = table(tmp_path, HEADER + "caparray,tt,unit_bp_ff,150.0\n"
                  "caparray,tt,unit_lp_ff,156.0\n")
    with pytest.raises(SizingError, match="under the model"):
        ext.array_wiring_ff(found, dev.PassiveTable())


# the cells-extracted run

def test_run_read_and_garbled(tmp_path):
    values = ext.read_run()
    assert ("f0_code4_mhz", "tt") in values
    for name in ("run_garbled.csv", "run_twice.csv", "run_negative.csv"):
        with pytest.raises(SizingError):
            ext.read_run(CASES / name)
    with pytest.raises(SizingError, match="not found"):
        ext.read_run(tmp_path / "none.csv")


def measured():
    values = ext.read_run()
    return {"f0_mhz": values[("f0_code4_mhz", "tt")],
            "q": values[("q_code4", "tt")]}


def test_prediction_against_the_run(sized):
    # sizing at tt and code 4, unloaded, against the committed run
    predicted = sized.figures[("tt", False, 4)]
    assert ext.compare(predicted, measured()) == []


def test_just_past_each_bound_fails():
    run = measured()
    for name, bound in (("f0_mhz", 0.03), ("q", 0.05)):
        for sense in (1, -1):
            past = dict(run, **{name: run[name] * (1 + sense * bound * 1.01)})
            inside = dict(run, **{name: run[name] * (1 + sense * bound
                                                     * 0.99)})
            assert len(ext.compare(past, run)) == 1, (name, sense)
            assert ext.compare(inside, run) == [], (name, sense)


def test_lag_left_out_fails(sized):
    # the model's own unit at tt and code 4, without the extracted lag
    ota = des.ota_unit(sized.table, "tt", sized.sizes,
                       sized.bias["tt"]["tail_ua"], 4)
    unit = dict(sized.otas[("tt", 4)], tau_ns=ota["tau_ns"])
    predicted = tuning.filter_at(sized.passives, "tt", sized.sizes, unit,
                                 False)
    found = ext.compare(predicted, measured())
    assert any(line.startswith("q ") for line in found), found


def test_compare_without_a_figure_fails():
    with pytest.raises(SizingError, match="no q"):
        ext.compare({"f0_mhz": 3.0}, {"f0_mhz": 3.0, "q": 3.0})
