"""Sizing of bpf_biquad: the whole run, its checks and its limits."""

import pathlib
import re

import pytest

from sizing import design as des
from sizing import devices as dev
from sizing import report
from sizing import tuning

CASES = pathlib.Path(__file__).resolve().parents[1] / "cases" / "sizing"


# the whole run

def test_pair_leaf_and_segments(sized):
    assert sized.sizes["pair_leaf"] == "hvn_w0p15_l5p00"
    assert sized.sizes["segments"] == (2, 1, 2, 4)
    assert 0.595 <= sized.park["unloaded"] <= 0.605


def test_f0_proportional_to_active_units(sized):
    f0 = [sized.figures[("tt", False, code)]["f0_mhz"] for code in des.CODES]
    for code in des.CODES:
        units = des.active_units(sized.sizes["segments"], code)
        assert f0[code] / f0[0] == pytest.approx(units / 2, rel=0.02)


def test_predictions_within_limits(sized):
    t = sized.targets
    for name in sized.names:
        for loaded in (False, True):
            assert sized.figures[(name, loaded, 0)]["f0_mhz"] < \
                t.f0_code0_max_mhz
            assert sized.figures[(name, loaded, 7)]["f0_mhz"] > \
                t.f0_code7_min_mhz
            assert t.q_min < sized.figures[(name, loaded, 4)]["q"] < t.q_max


def test_supply_and_overdrive_budgets(sized):
    assert sized.supply["tt"]["idd_ua"] <= 150
    assert max(s["idd_ua"] for s in sized.supply.values()) <= 300
    assert min(o["pair"]["veff"] for o in sized.otas.values()) >= 0.18


def test_hand_check_within_one_percent(sized):
    # the hand figure leaves out the lag and the lead
    text = report.HAND.read_text()
    hand = float(re.search(r"by hand, no lag and no lead: ([0-9.]+) MHz",
                           text).group(1))
    sizes = dict(sized.sizes, lead_length_um=0)
    ota = dict(sized.otas[("tt", 7)], tau_ns=0)
    code = tuning.filter_at(sized.passives, "tt", sizes, ota,
                            False)["f0_mhz"]
    assert hand == pytest.approx(code, rel=0.01)


def test_hand_check_uses_the_code_inputs(sized):
    # a hand check left on old sizes fails here, not by chance above
    text = report.HAND.read_text()
    found = re.search(r"The hand figures above: unit pair gm ([0-9.]+) uS, "
                      r"bp ([0-9.]+) pF, lp ([0-9.]+) pF,\s+coupling "
                      r"([0-9.]+) fF, decoupling ([0-9.]+) pF", text)
    assert found, "hand check has no line of its input figures"
    gm, bp, lp, couple, decap = (float(v) for v in found.groups())
    ota = sized.otas[("tt", 7)]
    cbp, clp = report.effective_caps(sized, "tt", 7, False)
    unit = sized.passives.get("tt", "cmim_w10_l10")
    assert gm == pytest.approx(ota["pair"]["gm_us"], abs=5e-5)
    assert bp == pytest.approx(cbp * 1e12, abs=5e-5)
    assert lp == pytest.approx(clp * 1e12, abs=5e-5)
    assert couple == pytest.approx(ota["gate_couple_ff"], abs=5e-3)
    assert decap == pytest.approx(sized.sizes["decap_units"] * unit * 1e12,
                                  abs=5e-4)


def test_generated_files_are_current(sized):
    assert report.SIZES.read_text() == "\n".join(
        report.spice_lines(sized)) + "\n"
    assert report.REPORT.read_text() == "\n".join(
        report.report_lines(sized)).rstrip() + "\n"


def test_missing_device_table_fails():
    with pytest.raises(dev.TableError, match="not found"):
        des.size(table=dev.DeviceTable(CASES / "devices_missing.csv"))


def test_table_without_the_pair_leaf_fails():
    with pytest.raises(dev.TableError, match="no sweep"):
        des.size(table=dev.DeviceTable(CASES / "devices_small.csv"))


def test_limits_without_q_row_fail():
    with pytest.raises(des.SizingError, match="q_mid"):
        des.limits_targets(CASES / "limits_no_q.toml")


def test_limits_come_from_the_specification():
    targets = des.limits_targets()
    assert (targets.f0_code0_max_mhz, targets.f0_code7_min_mhz) == (1.5, 3.0)
    assert (targets.q_min, targets.q_max) == (2, 4)
    assert targets.idd_code7_max_ua == 300


# worst corner

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_greatest_and_least_in_either_order(order):
    given = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    values = {name: given[name] for name in order}
    assert des.worst(values, "x") == ("b", 2.0)
    assert des.worst(values, "x", greatest=False) == ("a", 1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(des.SizingError, match="no corner"):
        des.worst({}, "x")


# code range

def test_segments_of_the_plan():
    assert des.segments(des.Targets()) == (2, 1, 2, 4)
    with pytest.raises(des.SizingError, match="not above 1"):
        des.segments(des.Targets(f0_ratio=1.0))


def test_span_just_short_fails_and_just_enough_passes():
    targets = des.Targets()
    units = (2, 1, 2, 4)
    # needed = 3.0 / 1.5 * high / low against a span of 4.5
    des.check_span(targets, units, 1.0, 2.249)
    with pytest.raises(des.SizingError, match="cannot|need"):
        des.check_span(targets, units, 1.0, 2.251)


def test_span_with_a_range_the_codes_cannot_reach():
    targets = des.Targets(f0_code0_max_mhz=1.0, f0_code7_min_mhz=4.6)
    with pytest.raises(des.SizingError, match="codes span f0 by 4.50"):
        des.check_span(targets, (2, 1, 2, 4), 1.0, 1.0)


# supply

def supply(tt_otas, tt_bias, hot):
    return {"tt": {"otas_ua": tt_otas, "bias_ua": tt_bias, "divider_ua": 0.0,
                   "idd_ua": tt_otas + tt_bias},
            "hot_current": {"idd_ua": hot}}


def test_supply_just_inside_passes():
    des.check_supply(des.Targets(), supply(125.0, 24.9, 299.9))


def test_supply_over_budget_at_tt_fails():
    with pytest.raises(des.SizingError, match="150.1 uA"):
        des.check_supply(des.Targets(), supply(130.1, 20.0, 200.0))


def test_bias_over_budget_fails():
    with pytest.raises(des.SizingError, match="bias and divider"):
        des.check_supply(des.Targets(), supply(120.0, 25.1, 200.0))


@pytest.mark.parametrize("order", [("tt", "hot_current"),
                                   ("hot_current", "tt")])
def test_supply_over_limit_names_its_corner(order):
    given = supply(125.0, 20.0, 300.1)
    values = {name: given[name] for name in order}
    with pytest.raises(des.SizingError, match="300.1 uA at hot_current"):
        des.check_supply(des.Targets(), values)


# filter rows

def figures(q4=3.0, f0=1.2, f7=3.5):
    result = {}
    for loaded in (False, True):
        result[("tt", loaded, 0)] = {"f0_mhz": f0, "q": 3.0}
        result[("tt", loaded, 4)] = {"f0_mhz": 2.5, "q": q4}
        result[("tt", loaded, 7)] = {"f0_mhz": f7, "q": 3.0}
    return result


def test_filter_inside_limits_passes():
    des.check_filter(des.Targets(), figures(q4=3.99, f0=1.499, f7=3.001),
                     ["tt"])
    des.check_filter(des.Targets(), figures(q4=2.01), ["tt"])


@pytest.mark.parametrize("values, message", [
    (dict(q4=4.01), "Q at code 4 is 4.01"),
    (dict(q4=1.99), "Q at code 4 is 1.99"),
    (dict(f0=1.501), "f0 at code 0 is 1.501"),
    (dict(f7=2.999), "f0 at code 7 is 2.999"),
])
def test_filter_just_past_a_limit_fails(values, message):
    with pytest.raises(des.SizingError, match=message):
        des.check_filter(des.Targets(), figures(**values), ["tt"])


# excess phase and overdrive

class Passives:
    def __init__(self, values):
        self.values = values

    def get(self, corner, element):
        return self.values[corner]


def test_lag_judged_at_the_cap_bcs_corners_only():
    passives = Passives({"tt": 151.6e-15, "fast_rc": 136.6e-15})
    lags = {"tt": {"total_deg": 1.6}, "fast_rc": {"total_deg": 1.49}}
    des.check_lag(des.Targets(), lags, passives)
    lags["fast_rc"]["total_deg"] = 1.51
    with pytest.raises(des.SizingError, match="1.51 deg at fast_rc"):
        des.check_lag(des.Targets(), lags, passives)


@pytest.mark.parametrize("order", [("tt", "cold"), ("cold", "tt")])
def test_overdrive_under_floor_names_its_corner(order):
    given = {"tt": 0.30, "cold": 0.179}
    otas = {(name, 0): {"pair": {"veff": given[name]}} for name in order}
    with pytest.raises(des.SizingError, match="0.179 V at cold"):
        des.check_overdrive(des.Targets(), otas, list(order))


def test_no_pair_within_a_small_budget():
    table = dev.DeviceTable()
    targets = des.Targets(idd_code7_tt_max_ua=100.0)
    with pytest.raises(des.SizingError, match="no pair leaf"):
        des.choose_pair(table, targets, (2, 1, 2, 4), 3.3,
                        ["hvn_w0p15_l2p30", "hvn_w0p15_l5p00"])


def test_short_pair_leaf_refused_for_its_overdrive():
    table = dev.DeviceTable()
    leaf, tail, _ = des.choose_pair(table, des.Targets(), (2, 1, 2, 4), 3.3,
                                    ["hvn_w0p15_l2p30", "hvn_w0p15_l5p00"])
    assert leaf == "hvn_w0p15_l5p00"
    assert 0.8 < tail < 0.87
