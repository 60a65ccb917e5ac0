"""Mismatch and noise estimates of the sizing code."""

import math

import pytest

from sizing import design, leaves, matching
from sizing import devices as dev
from sizing.errors import SizingError

CASES = __import__("pathlib").Path(__file__).resolve().parents[1] / "cases"


def pelgrom_ratio(vth_coefficient, beta_coefficient, gm_id, width, length):
    """Current ratio sigma of a 1:1 mirror, two devices of W x L (um)."""
    area = width * length
    threshold = math.sqrt(2) * vth_coefficient / math.sqrt(area)
    factor = math.sqrt(2) * beta_coefficient / math.sqrt(area)
    return math.hypot(gm_id * threshold, factor)


def within(value, reference, bound):
    return abs(value / reference - 1) <= bound


def test_mirror_ratio_against_pelgrom(sized):
    sizes, table = sized.sizes, sized.table
    leaf, fingers = sizes["tail_leaf"], sizes["ref_fingers"]
    _, width, length = table.geometry[leaf]
    current = sized.bias["tt"]["ref_ua"]
    code = matching.mirror_current_sigma(sized.mismatch, table, "tt", "n",
                                         leaf, fingers, fingers, current)
    point = table.point("tt", leaf, current / (fingers * width))
    hand = pelgrom_ratio(0.007, 0.005, point["gm_id"], fingers * width,
                         length)
    print(f"reference mirror: code {code:.4%}, Pelgrom by hand {hand:.4%}")
    assert within(code, hand, 0.05)


def test_pelgrom_bound_just_past_fails():
    assert within(1.049, 1.0, 0.05)
    assert not within(1.051, 1.0, 0.05)
    assert not within(0.949, 1.0, 0.05)


def test_spread_within_aim(sized):
    print(f"sigma(f0)/f0 {sized.spread['f0']:.3%}, "
          f"sigma(Q)/Q {sized.spread['q']:.3%}")
    assert 0 < sized.spread["f0"] <= sized.targets.spread_f0_aim
    parts = [*sized.spread["common_parts"].values(),
             *sized.spread["unit_parts"].values()]
    assert all(part >= 0 for part in parts)


def spread_with(f0, parts=None):
    parts = parts or {"core devices": 0.01, "pmos mirrors": 0.004}
    return {"f0": f0, "q": 0.02, "common_parts":
            {k: v for k, v in parts.items() if k.startswith("core")},
            "unit_parts":
            {k: v for k, v in parts.items() if not k.startswith("core")}}


def test_spread_just_past_the_aim_is_rejected():
    targets = design.Targets()
    leaves.check_spread(targets, spread_with(targets.spread_f0_aim))
    with pytest.raises(SizingError, match="core devices"):
        leaves.check_spread(targets, spread_with(targets.spread_f0_aim
                                                 + 1e-5))


@pytest.mark.parametrize("parts, largest", [
    ({"core devices": 0.012, "pmos mirrors": 0.006}, "core devices"),
    ({"core devices": 0.006, "pmos mirrors": 0.012}, "pmos mirrors")])
def test_largest_part_named_in_both_orders(parts, largest):
    with pytest.raises(SizingError, match=largest):
        leaves.check_spread(design.Targets(), spread_with(0.02, parts))


@pytest.mark.parametrize("parts, groups", [
    ({"core devices": 0.0056, "pmos mirrors": 0.0080}, ["core"]),
    ({"core devices": 0.0055, "pmos mirrors": 0.0081}, ["mirror_p"])])
def test_groups_over_their_share(parts, groups):
    assert leaves.over_share(design.Targets(), spread_with(0.01, parts)) \
        == groups


def figures_with(values):
    """Model figures of two corners: f0 code 0, f0 code 7, Q code 4."""
    figures = {}
    for corner, (f0, f7, q) in values.items():
        for loaded in (False, True):
            figures[(corner, loaded, 0)] = {"f0_mhz": f0}
            figures[(corner, loaded, 7)] = {"f0_mhz": f7}
            figures[(corner, loaded, 4)] = {"q": q}
    return figures


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_margins_pick_the_worst_corner_in_both_orders(order):
    values = {order[0]: (1.30, 3.40, 3.60), order[1]: (1.20, 3.20, 2.30)}
    rows = leaves.mismatch_margins(design.Targets(), figures_with(values),
                                   list(values), {"f0": 0.01, "q": 0.02})
    assert rows["f0_code0"][:2] == (order[0], 1.30)
    assert rows["f0_code7"][:2] == (order[1], 3.20)
    assert rows["q_high"][:2] == (order[0], 3.60)
    assert rows["q_low"][:2] == (order[1], 2.30)
    leaves.check_margins(rows)


@pytest.mark.parametrize("row, values", [
    ("f0_code0", (1.4564, 3.4, 3.0)),
    ("f0_code7", (1.2, 3.0920, 3.0)),
    ("q_high", (1.2, 3.4, 3.7737)),
    ("q_low", (1.2, 3.4, 2.1270))])
def test_margin_just_past_each_limit_fails(row, values):
    figures = figures_with({"x": values})
    rows = leaves.mismatch_margins(design.Targets(), figures, ["x"],
                                   {"f0": 0.01, "q": 0.02})
    with pytest.raises(SizingError, match=row):
        leaves.check_margins(rows)


def test_margins_of_the_design_hold(sized):
    rows = leaves.mismatch_margins(sized.targets, sized.figures, sized.names,
                                   sized.spread)
    for row, (corner, value, shifted, limit) in rows.items():
        print(f"{row}: {value:.3f} at {corner}, {shifted:.3f} with 3 sigma, "
              f"limit {limit}")
    leaves.check_margins(rows)


def test_noise_pair_part_by_hand(sized):
    tail = sized.bias["tt"]["tail_ua"]
    units = design.active_units(sized.sizes["segments"], matching.CODE)
    gm = units * sized.otas[("tt", matching.CODE)]["pair"]["gm_us"] * 1e-6
    f0 = sized.figures[("tt", True, matching.CODE)]["f0_mhz"] * 1e6
    hand = math.sqrt(12 * f0 * 8 * 1.380649e-23 * 300.15 * (2 / 3) / gm)
    noise = sized.noise
    pair = noise["vn_in_uvrms"] * math.sqrt(noise["shares"]["pair"]) * 1e-6
    print(f"pair noise: code {pair * 1e6:.1f} uVrms, by hand "
          f"{hand * 1e6:.1f} uVrms, tail {tail:.3f} uA")
    assert within(pair, hand, 0.01)
    assert sum(noise["shares"].values()) == pytest.approx(1.0)


def test_sizing_without_mismatch_table_fails(tmp_path):
    with pytest.raises(dev.TableError, match="not found"):
        design.size(mismatch=dev.MismatchTable(tmp_path / "none.csv"))


def test_sizing_with_garbled_mismatch_table_fails():
    with pytest.raises(dev.TableError, match="not a number"):
        dev.MismatchTable(CASES / "sizing" / "mismatch_not_number.csv")


def test_sizing_without_a_mismatch_term_fails():
    table = dev.MismatchTable(CASES / "sizing" / "mismatch_small.csv")
    with pytest.raises(dev.TableError, match="length"):
        matching.device_sigmas(table, "n", 1.0, 1.0)
