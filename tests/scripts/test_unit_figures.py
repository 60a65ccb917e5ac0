"""Figures of the extracted unit and array as the sizing reads them."""

import pytest

import unit_figures as figures

WANTED = ("lag_code0_deg", "cin_inp_ff")


def test_parse_reads_each_corner():
    text = ("ota tt: lag_code0_deg=9.99, cin_inp_ff=74.1, other=1\n"
            "row lag, met\n"
            "ota slow_rc: lag_code0_deg=12.7, cin_inp_ff=74.9\n")
    found = figures.parse("ota", text, WANTED)
    assert found == {"tt": {"lag_code0_deg": 9.99, "cin_inp_ff": 74.1},
                     "slow_rc": {"lag_code0_deg": 12.7, "cin_inp_ff": 74.9}}


def test_parse_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="no cin_inp_ff"):
        figures.parse("ota", "ota tt: lag_code0_deg=9.99\n", WANTED)


def test_parse_garbled_figure_fails():
    with pytest.raises(figures.FigureError, match="not a figure"):
        figures.parse("ota", "ota tt: lag_code0_deg=nine, cin_inp_ff=74\n",
                      WANTED)


def test_parse_corner_twice_fails():
    line = "ota tt: lag_code0_deg=9.99, cin_inp_ff=74.1\n"
    with pytest.raises(figures.FigureError, match="twice"):
        figures.parse("ota", line + line, WANTED)


def test_parse_no_figures_fails():
    with pytest.raises(figures.FigureError, match="no figures"):
        figures.parse("ota", "caparray tt: unit_bp_ff=155\n", WANTED)


def test_rows_are_the_table_the_sizing_reads(tmp_path):
    from sizing.extracted import ExtractedTable
    path = tmp_path / "extracted.csv"
    path.write_text(figures.rows({"ota": {"tt": {"lag_code0_deg": 9.99}}}))
    assert ExtractedTable(path).get("ota", "tt", "lag_code0_deg") == 9.99
