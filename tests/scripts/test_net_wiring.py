"""Wiring of the top's routes on bp and lp, and its use in the sizing."""

import pathlib

import pytest

import net_wiring
from sizing import extracted as ext
from sizing.errors import SizingError

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "net_wiring"
CELLS = {"ota_unit": CASES / "unit.spice", "park": CASES / "park.spice"}

# hand figures of the case, in fF
BLOCK_BP, BLOCK_LP = 31.0, 12.0
CELLS_BP, CELLS_LP = 7.0 + 3.0 + 2.0, 5.0 + 1.0


def figures(cells=CELLS, block=CASES / "block.spice"):
    return net_wiring.figures(block, cells, CASES / "schematic.spice")


def test_routes_are_the_block_less_the_cells():
    found = figures()
    assert found["bp"]["block_ff"] == pytest.approx(BLOCK_BP)
    assert found["bp"]["cells_ff"] == pytest.approx(CELLS_BP)
    assert found["bp"]["routes_ff"] == pytest.approx(BLOCK_BP - CELLS_BP)
    assert found["lp"]["routes_ff"] == pytest.approx(BLOCK_LP - CELLS_LP)


def test_pins_on_one_net_are_taken_together():
    # inn and out of one unit on bp: their own 1 fF is no load on bp
    text = (CASES / "schematic.spice").read_text()
    assert net_wiring.pins_on(text, "bpf_biquad", "ota_unit", "bp") == [
        ["inn", "out"], ["inp"]]


@pytest.mark.parametrize("missing", ["block", "cell"])
def test_missing_netlist_fails(tmp_path, missing):
    cells = dict(CELLS)
    block = CASES / "block.spice"
    if missing == "block":
        block = tmp_path / "none.spice"
    else:
        cells["park"] = tmp_path / "none.spice"
    with pytest.raises(net_wiring.WiringError, match="no such netlist"):
        figures(cells, block)


def test_garbled_capacitor_fails():
    with pytest.raises(net_wiring.WiringError, match="value unparsed"):
        figures(dict(CELLS, park=CASES / "garbled.spice"))


def test_netlist_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt park bp lp vdd vss\n.ends\n")
    with pytest.raises(net_wiring.WiringError, match="no capacitor"):
        figures(dict(CELLS, park=bare))


def csv(tmp_path, bp, lp):
    path = tmp_path / "top_wiring.csv"
    rows = ["# case", "bench,corner,figure,value"]
    if bp is not None:
        rows.append(f"top,tt,routes_bp_ff,{bp}")
    if lp is not None:
        rows.append(f"top,tt,routes_lp_ff,{lp}")
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("bp, lp", [(50.01, 49.99), (49.99, 50.01)])
def test_sizing_takes_the_larger_of_routes_and_allowance(tmp_path, bp, lp):
    found = ext.route_wiring_ff(50.0, csv(tmp_path, bp, lp))
    assert found == {"bp": max(bp, 50.0), "lp": max(lp, 50.0)}


@pytest.mark.parametrize("bp, lp, match", [
    (None, 60.0, "no routes_bp_ff"), (60.0, None, "no routes_lp_ff"),
    (60.0, "sixty", "not a number"), (0.0, 60.0, "not positive")])
def test_sizing_fails_on_a_missing_or_garbled_figure(tmp_path, bp, lp,
                                                     match):
    with pytest.raises(SizingError, match=match):
        ext.route_wiring_ff(50.0, csv(tmp_path, bp, lp))


def test_committed_routes_against_a_hand_figure():
    # TopMetal2 bus of bp, 332 um by 2 um, and the TopMetal1 jogs of its
    # eight pins, about 170 um by 1.64 um, with Magic's area and fringe
    # capacitance to substrate (3.233 aF/um2 and 31.175 aF/um for
    # TopMetal2, 5.649 and 37.383 for TopMetal1); the overlaps over the
    # units come on top, so the hand figure is a floor
    hand_bp = (332 * 2 * 3.233 + 2 * 332 * 31.175
               + 170 * 1.64 * 5.649 + 2 * 170 * 37.383) / 1000
    routes = ext.route_wiring_ff(0.0)
    assert hand_bp < routes["bp"] < 2 * hand_bp
