"""OTA unit bench at tt against the sizing, and its check helpers."""

import math

import pytest

import ota_check
import ota_run
import spice_run
from cell_spice import figures

DECK = spice_run.ROOT / "benches" / "ota.sp"
WIRING = spice_run.ROOT / "tests" / "cases" / "benches" / "ota_wiring.spice"
CODES = (0, 4, 7)
NAMES = ota_run.FIGURES
GM_BOUND = 0.15
GOUT_FACTOR = 1.6
EXTRA = {"dp": 10.0, "dm": 10.0, "x": 10.0}

# Read the gate-bulk overlap of one pair finger from the model. PSP keeps
# it out of its cgg, so the device tables of the sizing lack it.
OVERLAP_PROBE = {"foreach code 0 4 7": (
    "op\nlet gate_overlap_ff = @n.xdut.xpair.xa0.nsg13_hv_nmos[lp_cgbov]"
    " * 1e15\nprint gate_overlap_ff\nforeach code 0 4 7")}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    spice_run.run(DECK, folder, OVERLAP_PROBE)
    found = figures((folder / "run.log").read_text())
    for name in NAMES + ["gate_overlap_ff"]:
        assert len(found.get(name, [])) == 1, f"{name}: {found.get(name)}"
        print(f"ota at tt: {name} = {found[name][0]:.6g}")
    return {name: values[0] for name, values in found.items()}


# bench against the sizing

@pytest.mark.parametrize("code", CODES)
def test_gm_per_code(measured, code):
    model = ota_check.predicted("tt", code)["gm_us"]
    passed, message = ota_check.compare(measured[f"gm_code{code}_us"], model,
                                        GM_BOUND)
    print(f"gm at code {code}: {message}")
    assert passed, message


def test_gm_follows_unit_pairs(measured):
    # 9 active unit pairs at code 7 against 2 at code 0
    ratio = measured["gm_code7_us"] / measured["gm_code0_us"]
    print(f"gm7 / gm0 = {ratio:.4f}, by count 4.5")
    assert ratio == pytest.approx(9 / 2, rel=0.05)


@pytest.mark.parametrize("code", CODES)
def test_gout_per_code(measured, code):
    # The sizing takes the mirror's gds at the table's drain voltage for
    # both the mirror and its cascode, so it is rough. A factor of 1.6
    # holds every code at tt and still fails at a factor of 2.
    value = measured[f"gout_code{code}_us"]
    model = ota_check.predicted("tt", code)["gout_us"]
    print(f"gout at code {code}: measured {value:.4g} uS, predicted "
          f"{model:.4g} uS, ratio {value / model:.3f}")
    assert 1 / GOUT_FACTOR <= value / model <= GOUT_FACTOR


@pytest.mark.xfail(strict=True, reason=(
    "the device tables take cgg from PSP, which leaves out the gate-bulk "
    "overlap of every pair finger; the sizing reads about 13 fF against "
    "39 fF simulated"))
@pytest.mark.parametrize("name", ["cin_inp_ff", "cin_inn_ff"])
def test_input_capacitance_against_sizing(measured, name):
    passed, message = ota_check.compare(
        measured[name], ota_check.predicted("tt", 4)["cin_ff"], 0.15)
    print(f"{name} against the sizing: {message}")
    assert passed, message


@pytest.mark.parametrize("name", ["cin_inp_ff", "cin_inn_ff"])
def test_input_capacitance_with_gate_overlap(measured, name):
    # add the overlap of every finger on one input, on or off, to vss
    fingers = 2 * sum(ota_check.sized().sizes["segments"])
    model = (ota_check.predicted("tt", 4)["cin_ff"]
             + fingers * measured["gate_overlap_ff"])
    passed, message = ota_check.compare(measured[name], model, 0.15)
    print(f"{name} with {fingers} fingers of gate overlap: {message}")
    assert passed, message


def test_inputs_alike(measured):
    assert measured["cin_inp_ff"] == pytest.approx(measured["cin_inn_ff"],
                                                   rel=0.02)


@pytest.mark.xfail(strict=True, reason=(
    "the simulated lag holds the pair's quasi-static lag (about 0.42 degree "
    "at 3 MHz) and mirror lag that the sizing's poles lack, about twice "
    "the predicted lag in all"))
@pytest.mark.parametrize("code", CODES)
def test_lag_per_code(measured, code):
    passed, message = ota_check.within(
        measured[f"lag_code{code}_deg"],
        ota_check.predicted("tt", code)["lag_deg"])
    print(f"lag at code {code}: {message}")
    assert passed, message


@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    """Lag per code with 10 fF more on each mirror node."""
    folder = tmp_path_factory.mktemp("ota_wired")
    netlist = folder / "bpf_biquad.spice"
    text = (spice_run.ROOT / "netlists" / "bpf_biquad.spice").read_text()
    wiring = "".join(f"Cwire_{net} {net} vss 10f\n" for net in EXTRA)
    netlist.write_text(text.replace(".ends ota_unit",
                                    wiring + ".ends ota_unit"))
    spice_run.prepare(DECK, folder)
    deck = folder / "run.sp"
    original = str(spice_run.ROOT / "netlists" / "bpf_biquad.spice")
    deck.write_text(deck.read_text().replace(original, str(netlist)))
    spice_run.finish(spice_run.start(folder), folder)
    found = figures((folder / "run.log").read_text())
    return {code: found[f"lag_code{code}_deg"][0] for code in CODES}


@pytest.mark.parametrize("code", CODES)
def test_extra_capacitance_against_simulation(measured, wired, code):
    added = wired[code] - measured[f"lag_code{code}_deg"]
    model = (ota_check.predicted("tt", code, EXTRA)["lag_deg"]
             - ota_check.predicted("tt", code)["lag_deg"])
    passed, message = ota_check.compare(added, model, 0.15)
    print(f"lag added by 10 fF on dp, dm and x at code {code}: {message}")
    assert passed, message


# predicted figures

def test_predicted_lag_from_mirror_poles():
    figure = ota_check.predicted("tt", 4)
    tau = ota_check.sized().otas[("tt", 4)]["tau_mirror_ns"]
    assert figure["lag_deg"] == pytest.approx(
        360 * 3e6 * tau * 1e-9, rel=1e-9)


def test_extra_capacitance_on_mirror_nodes():
    # dp and dm load the same pmos mirror, each on half the paths
    base = ota_check.predicted("tt", 4)["tau_mirror_ns"]
    dp = ota_check.predicted("tt", 4, {"dp": 10})["tau_mirror_ns"] - base
    dm = ota_check.predicted("tt", 4, {"dm": 10})["tau_mirror_ns"] - base
    both = ota_check.predicted("tt", 4, {"dp": 10, "dm": 10})[
        "tau_mirror_ns"] - base
    x = ota_check.predicted("tt", 4, {"x": 10})["tau_mirror_ns"] - base
    print(f"10 fF adds {dp:.4f} ns on dp, {dm:.4f} on dm, {x:.4f} on x")
    assert dp > 0 and x > 0
    assert dm == pytest.approx(dp, rel=1e-9)
    assert both == pytest.approx(2 * dp, rel=1e-9)


def test_unknown_mirror_node_fails():
    with pytest.raises(ota_check.CheckError, match="no mirror node out"):
        ota_check.predicted("tt", 4, {"out": 10})


# verdicts

@pytest.mark.parametrize("extracted, schematic, expected", [
    (1.051, 1.0, False), (0.949, 1.0, False),
    (1.049, 1.0, True), (0.951, 1.0, True),
    (1.0, 1.06, False), (1.06, 1.0, False),
    (1.0, 1.04, True), (1.04, 1.0, True),
    (-1.0, 1.0, False), (None, 1.0, False), (1.0, None, False),
    (math.nan, 1.0, False), (1.0, 0.0, False)])
def test_compare_bound(extracted, schematic, expected):
    passed, message = ota_check.compare(extracted, schematic, 0.05)
    print(f"compare {extracted} with {schematic}: {message}")
    assert passed is expected


@pytest.mark.parametrize("value, model, expected", [
    (1.51, 1.0, False), (0.49, 1.0, False),
    (1.49, 1.0, True), (0.51, 1.0, True),
    (1.0, 1.6, False), (1.6, 1.0, False),
    (1.0, 1.3, True), (1.3, 1.0, True),
    (None, 1.0, False), (1.0, math.inf, False)])
def test_within_bound(value, model, expected):
    passed, message = ota_check.within(value, model, 0.5)
    print(f"within {value} of {model}: {message}")
    assert passed is expected


# wiring from an extracted netlist

def test_wiring_by_hand():
    found = ota_check.wiring_ff(WIRING, ["dp", "dm", "x", "out", "vbn"])
    print(f"wiring of the hand case: {found}")
    # dp: C0 C1 C2 C7, dm: C2 C3 C4, x: C4 C5 C6, out: C10 over two lines
    assert found["dp"] == pytest.approx(1.5 + 2.25 + 0.4 + 0.3)
    assert found["dm"] == pytest.approx(0.4 + 3.0 + 0.6)
    assert found["x"] == pytest.approx(0.6 + 1.1 + 2.0)
    assert found["out"] == pytest.approx(5.0)
    assert found["vbn"] == 0.0


@pytest.mark.parametrize("old, new", [
    ("C5 x vss 1.1f", "C5 x vss 1.1q"),
    ("C5 x vss 1.1f", "C5 x vss"),
    ("C5 x vss 1.1f", "C5 x vss f1.1")])
def test_garbled_capacitor_fails(tmp_path, old, new):
    text = WIRING.read_text()
    number = text.splitlines().index(old) + 1
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ota_check.CheckError,
                       match=rf"garbled\.spice:{number}: "):
        ota_check.wiring_ff(path, ["x"])


def test_absent_net_fails():
    with pytest.raises(ota_check.CheckError, match="no net dq"):
        ota_check.wiring_ff(WIRING, ["dp", "dq"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ota_check.CheckError, match="cannot read"):
        ota_check.wiring_ff(tmp_path / "none.spice", ["dp"])
