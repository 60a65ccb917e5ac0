"""Decks and parsing of the device table generator."""

import pytest

from sizing import characterise as ch


def test_corners_take_the_kit_defaults():
    corners = {c["name"]: c for c in ch.corners()}
    assert len(corners) == 9
    assert corners["tt"]["res"] == "typ" and corners["tt"]["cap"] == "typ"
    assert corners["cold_linearity"]["res"] == "wcs"
    assert corners["cold_linearity"]["cap"] == "typ"
    assert corners["sf_hot"]["process"] == "sf"


def test_deck_names_the_corner_sections():
    corner = {"name": "slow_rc", "process": "ss", "temp": 85.0,
              "res": "wcs", "cap": "wcs"}
    text, sweeps = ch.deck(corner)
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".lib cornerCAP.lib cap_wcs" in text
    assert ".temp 85.0" in text
    assert ".option num_threads=1" in text
    expected = sum(len(vsbs) * len(ch.VDS) for *_, vsbs in ch.LEAVES)
    assert len(sweeps) == expected


def test_wrdata_rows_parse(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.4 1e-9 0.4 2e-9\n 0.45 3e-9 0.45 4e-9\n")
    assert ch.numbers(path, 4)[1] == [0.45, 3e-9, 0.45, 4e-9]


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    (" 0.4 1e-9 0.4\n", "3 fields, expected 4"),
    (" 0.4 1e-9 0.4 abc\n", "could not convert"),
])
def test_broken_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        ch.numbers(path, 4)
