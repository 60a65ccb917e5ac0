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
    """Figures of the mirror bench on the schematics, with a case cell
    and the deck's text replaced."""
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


# Pelgrom by hand against the 40 seeds of the mirror_sigma row

# the kit's coefficients (sizing/data/mismatch.csv): vth in V um, beta in
# um, width and length errors in um, each per finger
KIT = {"p": (0.0045, 0.004, 0.003, 0.003), "n": (0.007, 0.005, 0.003, 0.003)}


def by_hand(kind, w, l, fingers, gm_over_id):
    """sigma of an output against its input, in %: threshold, current
    factor, width and length, each a difference of two devices."""
    vth, beta, dw, dl = KIT[kind]
    area = w * l
    parts = [gm_over_id * vth / area ** 0.5, beta / area ** 0.5, dw / w,
             dl / l]
    return 100 * (2 / fingers) ** 0.5 * sum(p * p for p in parts) ** 0.5


def test_by_hand_terms():
    # one 0.5 x 0.7 um pmos finger at gm/Id 10: 76 mV %, so 7.6 % and
    # 0.68 %, 0.6 % and 0.43 %; two of them in difference, sqrt 2 more
    one = by_hand("p", 0.5, 0.7, 2, 10.0)
    assert one == pytest.approx((7.606 ** 2 + 0.676 ** 2 + 0.6 ** 2
                                 + 0.4286 ** 2) ** 0.5, rel=1e-3)


def test_forty_seeds_against_hand(tmp_path):
    import re
    import shutil
    import subprocess
    probes = ("let gm_cp = @n.xcp.xm0.nsg13_hv_pmos[gm]\n"
              "let id_cp = @n.xcp.xm0.nsg13_hv_pmos[ids]\n"
              "let gm_cn = @n.xcn.xm0.nsg13_hv_nmos[gm]\n"
              "let id_cn = @n.xcn.xm0.nsg13_hv_nmos[ids]\n"
              "print gm_cp id_cp gm_cn id_cn\nprint v_in_n")
    found = bench(tmp_path, replace={"print v_in_n": probes})
    hand = {"cp1": by_hand("p", 0.5, 0.7, 6,
                           found["gm_cp"][0] / found["id_cp"][0]),
            "cn1": by_hand("n", 0.5, 1.5, 4,
                           found["gm_cn"][0] / found["id_cn"][0])}
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(
        ["signoff", "sim", "signoff/khotile.toml", "mirror", "--corner", "tt",
         "--schematic", "--samples", "40"], cwd=ROOT, capture_output=True,
        text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    for output, value in hand.items():
        seeds = re.search(rf"dev_{output}=\S+\(sigma ([\d.]+)\)", done.stdout)
        assert seeds, done.stdout[:2000]
        # 40 seeds know a sigma to about 11 %
        assert float(seeds.group(1)) == pytest.approx(value, rel=0.25), output
