"""Mirror bench on schematics: drawn ratios, a 2:1 mirror and its faults."""

import pytest

from cell_spice import ROOT, SpiceError, deck_text, figures, run

DECK = ROOT / "benches" / "mirror.sp"
CASE = ROOT / "tests" / "cases" / "benches" / "mirror_2to1.spice"
CELLS = ["kt_mirror_n", "kt_mirror_p", "kt_mirror_casc_p",
         "kt_mirror_casc_n"]
OUTPUTS = ["dev_n1", "dev_n2", "dev_n3", "dev_p1", "dev_cp1", "dev_cn1"]

# the 2:1 case in the place of kt_mirror_p, its output twice its input
TWO_TO_ONE = {
    "Xp in_p vdd in_p p1 vdd kt_mirror_p":
        "Xp in_p vdd in_p p1 vdd kt_test_2to1",
    "let dev_p1 = (i_p1 / i_p0 - 1) * 100":
        "let dev_p1 = (i_p1 / i_p0 / 2 - 1) * 100",
}


def schematics(*extra):
    return [ROOT / "netlists" / f"{cell}.spice" for cell in CELLS] + list(
        extra)


def bench(folder, case_text=None, replace=None):
    """Figures of the mirror bench on the schematics, with a case cell."""
    netlists = schematics()
    if case_text is not None:
        path = folder / "case.spice"
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(case_text)
        netlists.append(path)
    return figures(run(deck_text(DECK, replace), netlists, folder, "mirror"))


def test_schematic_outputs_match_their_ratios(tmp_path):
    found = bench(tmp_path)
    for name in OUTPUTS:
        assert abs(found[name][0]) < 1e-3, name
    assert found["ratio_err_pct"] == [pytest.approx(max(
        abs(found[name][0]) for name in OUTPUTS))]


def test_two_to_one_reads_its_drawn_ratio(tmp_path):
    found = bench(tmp_path, CASE.read_text(), TWO_TO_ONE)
    # eight fingers against four at equal drain voltage
    assert found["i_p1"][0] == pytest.approx(2 * 2.6, rel=1e-3)
    assert abs(found["dev_p1"][0]) < 0.1


def test_swapped_output_shows(tmp_path):
    # input and output exchanged: eight fingers in, four out, half by hand
    text = CASE.read_text().replace(" d0 g ", " dX g ").replace(
        " d1 g ", " d0 g ").replace(" dX g ", " d1 g ")
    found = bench(tmp_path, text, TWO_TO_ONE)
    assert found["dev_p1"][0] == pytest.approx(0.25 * 100 - 100, abs=1.0)
    assert found["ratio_err_pct"][0] > 1


def test_lost_finger_shows(tmp_path):
    # seven output fingers of eight: -12.5 % by hand
    text = CASE.read_text().replace(
        "XD11 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1\n", "")
    found = bench(tmp_path, text, TWO_TO_ONE)
    assert found["dev_p1"][0] == pytest.approx(-12.5, abs=0.3)
    assert found["ratio_err_pct"][0] > 1


def test_worst_output_in_either_order(tmp_path):
    # the worst is taken over the outputs wherever it stands
    lost_first = CASE.read_text().replace(
        "XD11 d1 g s vdd sg13_hv_pmos w=0.5u l=1u ng=1\n", "")
    found = bench(tmp_path / "p", lost_first, TWO_TO_ONE)
    assert found["ratio_err_pct"][0] == pytest.approx(
        abs(found["dev_p1"][0]))
    swap = dict(TWO_TO_ONE)
    swap["let dev_cn1 = (i_cn1 / i_cn0 - 1) * 100"] = \
        "let dev_cn1 = (i_cn1 / i_cn0 * 2 - 1) * 100"
    found = bench(tmp_path / "cn", CASE.read_text(), swap)
    assert found["ratio_err_pct"][0] == pytest.approx(
        abs(found["dev_cn1"][0]))
    assert found["ratio_err_pct"][0] == pytest.approx(100, abs=1)


def test_missing_cell_fails(tmp_path):
    # no kt_test_2to1 defined: ngspice stops, no figure stands
    with pytest.raises(SpiceError):
        found = bench(tmp_path, None, TWO_TO_ONE)
        assert "ratio_err_pct" in found
