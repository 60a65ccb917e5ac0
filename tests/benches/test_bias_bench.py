"""Bias cell bench at tt against the sizing and the core's own device."""

import re

import pytest

import bias_run
import ota_check
import spice_run
from cell_spice import figures

DECK = spice_run.ROOT / "benches" / "bias.sp"
BLOCK = spice_run.ROOT / "netlists" / "bpf_biquad.spice"
UNITS = 8

# Read M2's own current and its 1 % entry, beside the copy's
M2 = "@n.xdut.xm2.nsg13_hv_nmos[ids]"
PROBES = {
    "tran 1n 10u 0 10n": f"save all {M2}\ntran 1n 10u 0 10n",
    "print core_ua vbn_v vbcp_v vbcn_v startup_us": (
        "print core_ua vbn_v vbcp_v vbcn_v startup_us\n"
        f"let m2 = {M2}\n"
        "meas tran m2_final avg m2 from=9u to=10u\n"
        "let m2_deviation = abs(m2 / m2_final - 1)\n"
        "meas tran m2_settled when m2_deviation=0.01 cross=last\n"
        "let m2_ua = m2_final * 1e6\n"
        "let m2_startup_us = (m2_settled - released) * 1e6\n"
        "print m2_ua m2_startup_us")}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    spice_run.run(DECK, folder, PROBES)
    found = figures((folder / "run.log").read_text())
    for name in bias_run.FIGURES + ["m2_ua", "m2_startup_us"]:
        assert len(found.get(name, [])) == 1, f"{name}: {found.get(name)}"
        print(f"bias at tt: {name} = {found[name][0]:.6g}")
    return {name: values[0] for name, values in found.items()}


def subcircuit(name):
    return re.search(rf"^\.subckt {name}\b.*?^\.ends", BLOCK.read_text(),
                     re.MULTILINE | re.DOTALL).group(0)


def gate_widths(text, gate):
    """Summed width (um) and the lengths of the devices gated by gate."""
    total, lengths = 0.0, set()
    for line in text.splitlines():
        width = re.search(r"\bw=([\d.]+)u", line)
        if line.startswith("X") and width and line.split()[2] == gate:
            total += float(width.group(1))
            lengths.add(re.search(r"\bl=([\d.]+)u", line).group(1))
    return total, lengths


# bench against the sizing and the schematic's own device

def test_core_current_against_sizing(measured):
    # the beta multiplier of doc/sizing.md: 106 kohm and M2/M1 = 4
    model = ota_check.sized().bias["tt"]["core_ua"]
    passed, message = ota_check.compare(measured["core_ua"], model, 0.05)
    print(f"core current against the sizing: {message}")
    assert passed, message


def test_copy_reads_the_core_branch(measured):
    # the copy reads XP3, which mirrors XP2 at a lower drain voltage
    passed, message = ota_check.compare(measured["core_ua"],
                                        measured["m2_ua"], 0.01)
    print(f"core current against M2's own: {message}")
    assert passed, message


def test_copy_settles_after_the_core(measured):
    # vbn follows the core through its own pole, so the copy lags M2
    lag = measured["startup_us"] - measured["m2_startup_us"]
    print(f"start-up {measured['startup_us']:.3f} us on the copy, "
          f"{measured['m2_startup_us']:.3f} us on M2")
    assert 0 <= lag <= 0.5


def test_outputs_in_their_ranges(measured):
    # the tails' gate, the pmos cascodes' gate, the nmos cascodes' gate
    assert 0.7 < measured["vbn_v"] < 1.1
    assert 1.3 < measured["vbcp_v"] < 2.4
    assert 0.9 < measured["vbcn_v"] < 1.4


# bench against the netlist

@pytest.mark.parametrize("gate, name", [
    ("vbn", "ota_tail"), ("vbcp", "ota_unit"), ("vbcn", "ota_unit")])
def test_loads_are_eight_units(gate, name):
    unit, unit_lengths = gate_widths(subcircuit(name), gate)
    load, load_lengths = gate_widths(DECK.read_text(), gate)
    print(f"{gate}: {load:g} um in the deck, {UNITS} x {unit:g} um "
          f"in the block")
    assert load == pytest.approx(UNITS * unit)
    assert load_lengths == unit_lengths


def test_copy_is_the_tail_reference():
    reference = re.search(r"^XREF vbn vbn vss vss (.*)$", BLOCK.read_text(),
                          re.MULTILINE).group(1)
    copy = re.search(r"^Xcopy copy_drain copy_gate vss vss (.*)$",
                     DECK.read_text(), re.MULTILINE).group(1)
    assert copy == reference


def test_reference_branch_is_twice_the_core():
    text = BLOCK.read_text()
    core = re.search(r"^XP2 pg pg vdd vdd \S+ w=([\d.]+)u l=([\d.]+)u",
                     text, re.MULTILINE)
    reference = re.search(r"^XP3 vbn pg vdd vdd \S+ w=([\d.]+)u l=([\d.]+)u",
                          text, re.MULTILINE)
    assert core.group(2) == reference.group(2)
    assert float(reference.group(1)) == 2 * float(core.group(1))


# the runner on a netlist as extraction writes it

def renumbered():
    """The bias subcircuit, its devices renumbered and vbn in two pieces
    that meet at the tail reference."""
    lines = subcircuit("bias").splitlines()
    devices = [line for line in lines if line.startswith("X")]
    body = []
    for index, line in enumerate(reversed(devices)):
        name, rest = line.split(None, 1)
        if name == "XREF":
            rest = rest.replace("vbn vbn", "vbn__1 vbn__1")
        body.append(f"X{index} {rest}")
    return "\n".join([lines[0], *body, "R_vbn vbn vbn__1 1", ".ends bias"])


def test_runner_on_renumbered_cell(tmp_path, measured):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(renumbered() + "\n")
    header = tmp_path / "header.spice"
    header.write_text(spice_run.HEADER.format(title="bias", netlist=netlist)
                      .split(".include")[0])
    values = dict(bias_run.cell_run.run("bias", "bias", bias_run.FIGURES,
                                        tmp_path / "run", header, netlist))
    for name in bias_run.FIGURES:
        print(f"renumbered: {name} = {values[name]:.6g}, "
              f"schematic {measured[name]:.6g}")
        assert values[name] == pytest.approx(measured[name], rel=2e-3)


# the runner's start-up checks

@pytest.mark.parametrize("core, startup, message", [
    (1.7, 2.4, None), (0.101, 2.4, None), (1.7, 8.79, None),
    (0.099, 2.4, "did not start"), (3.4e-9, 9.5, "did not start"),
    (float("nan"), 2.4, "did not start"), (1.7, 8.81, "past the 8.8 us")])
def test_start_up_bounds(core, startup, message):
    values = {"core_ua": core, "startup_us": startup}
    if message is None:
        bias_run.judge(values)
    else:
        with pytest.raises(bias_run.cell_run.BenchError, match=message):
            bias_run.judge(values)


# A second simulation: the whole block's operating point (benches/op.sp,
# code 4) holds the same bias voltages and core current as the cell alone
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    spice_run.run(spice_run.ROOT / "benches" / "op.sp", folder)
    found = figures((folder / "run.log").read_text())
    return {name: values[0] for name, values in found.items()}


@pytest.mark.parametrize("cell, net", [("vbn_v", "v_vbn"),
                                       ("vbcp_v", "v_vbcp"),
                                       ("vbcn_v", "v_vbcn")])
def test_bias_voltages_against_the_block(measured, block, cell, net):
    print(f"{cell}: cell alone {measured[cell]:.5f} V, "
          f"in the block {block[net]:.5f} V")
    assert measured[cell] == pytest.approx(block[net], abs=2e-3)


def test_core_current_against_the_block(measured, block):
    print(f"core: cell alone {measured['core_ua']:.4f} uA, "
          f"M2 in the block {block['core_ua']:.4f} uA")
    assert measured["core_ua"] == pytest.approx(block["core_ua"], rel=0.01)
