"""The cascode mirror test cells against the load mirrors of the sizing."""

import re

import pytest

from test_netlist import ROOT, number, parameters

CELLS = {"kt_mirror_casc_p": ("mirp", "sg13_hv_pmos"),
         "kt_mirror_casc_n": ("mirn", "sg13_hv_nmos")}


def script_sizes(cell):
    """w, l and fingers of the khotile call in the cell's layout script."""
    text = (ROOT / "layout" / f"{cell}.tcl").read_text()
    found = {key: float(value) for key, value in
             re.findall(r"\b(w|l|fingers) (\d+(?:\.\d+)?)\b", text)}
    assert set(found) == {"w", "l", "fingers"}, text
    return found


def schematic_fingers(cell, model):
    """Active fingers of the schematic: every device not a dummy, by the
    name, with its W and L in um."""
    fingers = {}
    for line in (ROOT / "netlists" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(("XM", "XC")):
            continue
        assert model in fields
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        key = (fields[0][:2], fields[1], number(sizes["w"]),
               number(sizes["l"]))
        fingers[key] = fingers.get(key, 0) + 1
    return fingers


@pytest.mark.parametrize("cell", CELLS)
def test_script_takes_the_sized_leaf(cell):
    prefix, _ = CELLS[cell]
    p = parameters()
    found = script_sizes(cell)
    assert found["w"] == pytest.approx(p[f"{prefix}_w"])
    assert found["l"] == pytest.approx(p[f"{prefix}_l"])
    assert found["fingers"] == p[f"{prefix}_fingers"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_has_the_sized_devices(cell):
    prefix, model = CELLS[cell]
    p = parameters()
    fingers = schematic_fingers(cell, model)
    # two mirror devices and two cascodes, each of the sized fingers
    assert len(fingers) == 4, fingers
    for (_, _, w, l), count in fingers.items():
        assert (w, l) == (pytest.approx(p[f"{prefix}_w"]),
                          pytest.approx(p[f"{prefix}_l"]))
        assert count == p[f"{prefix}_fingers"]
