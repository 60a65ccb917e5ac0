"""Parallel fingers of an extracted netlist merged into one device."""

import pathlib

import pytest

import merge_fingers

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / \
    "merge_fingers"


def devices(text, subckt):
    body = text.split(f".subckt {subckt}")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines()
            if line.startswith("X")]


def test_identical_fingers_merge_and_others_stay():
    text, before, after = merge_fingers.merge(
        (CASES / "block.spice").read_text())
    assert (before, after) == (6, 4)
    one = devices(text, "one")

    # X0, X1 (drain and source swapped with their diffusion) and X2
    assert one[0][0] == "X0" and one[0][-1] == "m=3"

    # X3 with another drain area and X4 with another length stay apart
    assert [words[0] for words in one[1:]] == ["X3", "X4"]
    assert all(not word.startswith("m=") for words in one[1:]
               for word in words)


def test_fingers_of_two_subcircuits_stay_apart():
    text, _, _ = merge_fingers.merge((CASES / "block.spice").read_text())
    assert [words[0] for words in devices(text, "two")] == ["X0"]
    assert "C0 a vss 1f" in text


def test_swapped_diffusion_is_no_finger_of_the_same_device():
    # drain and source swapped without their areas: another device
    text = (".subckt one a b g vss\n"
            "X0 a g b vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u\n"
            "X1 b g a vss sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u\n"
            ".ends one\n")
    assert merge_fingers.merge(text)[1:] == (2, 2)


@pytest.mark.parametrize("case, match", [("multiplied", "already multiplied"),
                                         ("garbled", "parameter unparsed")])
def test_unsafe_netlist_fails(case, match):
    with pytest.raises(merge_fingers.MergeError, match=match):
        merge_fingers.merge((CASES / f"{case}.spice").read_text())


def test_netlist_without_mos_fails():
    with pytest.raises(merge_fingers.MergeError, match="no MOS"):
        merge_fingers.merge(".subckt one a b\nC0 a b 1f\n.ends one\n")


def test_missing_netlist_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err
