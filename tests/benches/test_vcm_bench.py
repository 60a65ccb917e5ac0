"""vcm_ref cell bench at tt against the divider and the hold."""

import pytest

import spice_run
import vcm_run
from cell_spice import figures

DECK = spice_run.ROOT / "benches" / "vcm.sp"
VDD = 3.3

# Read the divider's ends inside both switches while enabled
PROBES = {"print vcm_on_v vcm_pd_v vcm_step_v": (
    "print vcm_on_v vcm_pd_v vcm_step_v\n"
    "meas tran top_v find v(xdut.vt) at=0.9u\n"
    "meas tran bottom_v find v(xdut.vb) at=0.9u")}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vcm")
    spice_run.run(DECK, folder, PROBES)
    found = figures((folder / "run.log").read_text())
    for name in vcm_run.FIGURES + ["top_v", "bottom_v"]:
        assert len(found.get(name, [])) == 1, f"{name}: {found.get(name)}"
        print(f"vcm at tt: {name} = {found[name][0]:.6g}")
    return {name: values[0] for name, values in found.items()}


def test_enabled_level_is_six_tenths_of_the_string(measured):
    # six of the ten equal units lie below vcm
    top, bottom = measured["top_v"], measured["bottom_v"]
    hand = bottom + 0.6 * (top - bottom)
    print(f"vcm enabled {measured['vcm_on_v']:.5f} V, by hand {hand:.5f} V, "
          f"switch drops {VDD - top:.4f} V and {bottom:.4f} V")
    assert measured["vcm_on_v"] == pytest.approx(hand, abs=1e-3)


def test_switch_drops_are_small(measured):
    assert 0 < VDD - measured["top_v"] < 0.05
    assert 0 < measured["bottom_v"] < 0.05
    assert measured["vcm_on_v"] == pytest.approx(0.6 * VDD, abs=0.015)


def test_power_down_level_is_three_of_five_diodes(measured):
    # two hold diodes above vcm and three below
    print(f"vcm in power-down {measured['vcm_pd_v']:.5f} V, "
          f"by hand {0.6 * VDD:.5f} V")
    assert measured["vcm_pd_v"] == pytest.approx(0.6 * VDD, abs=2e-3)


def test_step_into_power_down_is_small(measured):
    # the parked level differs from the enabled one by a few mV only
    assert measured["vcm_step_v"] == pytest.approx(measured["vcm_on_v"],
                                                   abs=0.01)


# A second opinion on the operating point: the 20 ms transient that the
# hold takes to settle, on the schematic only
LONG = {"tran 1n 5u 0 10n": "tran 10n 20m 0 20u",
        "meas tran stepped find v(vcm) at=5u":
        "meas tran stepped find v(vcm) at=20m"}


def test_operating_point_equals_the_settled_transient(tmp_path):
    spice_run.run(DECK, tmp_path, LONG)
    found = figures((tmp_path / "run.log").read_text())
    settled, parked = found["vcm_step_v"][0], found["vcm_pd_v"][0]
    print(f"vcm after 20 ms of power-down {settled:.6f} V, "
          f"operating point {parked:.6f} V")
    assert settled == pytest.approx(parked, abs=3e-4)
