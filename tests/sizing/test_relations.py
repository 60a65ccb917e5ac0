"""Filter relations against the reference documents."""

import math

import pytest
import sympy

from sizing import relations as r


def test_class1_forms_from_denominator():
    forms = r.forms_of(1 / (1 + r.a * r.s + r.b * r.s**2))
    expected = 1 / (2 * sympy.pi * sympy.sqrt(r.b))
    assert sympy.simplify(forms["f0"] - expected) == 0
    assert sympy.simplify(forms["q"] - sympy.sqrt(r.b) / r.a) == 0
    assert sympy.simplify(forms["delta_f"] - r.a / (2 * sympy.pi * r.b)) == 0


def test_class1_bandwidth_is_f0_over_q():
    forms = r.class1_forms()
    assert sympy.simplify(forms["delta_f"] - forms["f0"] / forms["q"]) == 0


def test_gmc_loop_is_bandpass_to_bp():
    num, den = sympy.fraction(sympy.together(r.gmc_loop()))
    assert sympy.Poly(num, r.s).degree() == 1
    assert sympy.Poly(den, r.s).degree() == 2
    assert sympy.simplify(num.subs(r.s, 0)) == 0


def test_gmc_f0_against_closed_form():
    forms = r.gmc_forms()
    expected = sympy.sqrt(r.G2 * r.G4 / (r.C1 * r.C2)) / (2 * sympy.pi)
    assert sympy.simplify(forms["f0"] - expected) == 0


def test_gmc_q_against_equal_capacitor_form():
    forms = r.gmc_forms()
    c = sympy.Symbol("C", positive=True)
    q_equal = forms["q"].subs({r.C1: c, r.C2: c})
    assert sympy.simplify(q_equal - sympy.sqrt(r.G2 * r.G4) / r.G3) == 0


def test_gmc_peak_gain_and_plan_values():
    forms = r.gmc_forms()
    assert sympy.simplify(forms["peak_gain"] - r.G1 / r.G3) == 0
    g, c = 30e-6, 2.7e-12
    values = {r.G1: g / 3, r.G3: g / 3, r.G2: g, r.G4: g, r.C1: c, r.C2: c}
    assert r.evaluate(forms["q"], values) == pytest.approx(3.0, rel=1e-12)
    assert r.evaluate(forms["f0"], values) == pytest.approx(
        g / (2 * math.pi * c), rel=1e-12)
    assert r.evaluate(forms["peak_gain"], values) == pytest.approx(1.0)


def test_gmc_g2_and_g3_not_interchangeable():
    forms = r.gmc_forms()
    values = {r.G1: 1, r.G2: 3, r.G3: 1, r.G4: 3, r.C1: 1, r.C2: 1}
    swapped = {**values, r.G2: 1, r.G3: 3}
    assert r.evaluate(forms["q"], values) == pytest.approx(3.0)
    assert r.evaluate(forms["q"], swapped) == pytest.approx(math.sqrt(3) / 3)


def test_lowpass_forms_symbolic():
    ag1 = r.lowpass_forms(r.lowpass_ag1())
    ag2 = r.lowpass_forms(r.lowpass_ag2())
    ratio = r.gm1 / r.gm2
    assert sympy.simplify(ag1["w0"] - r.B * sympy.sqrt(1 + ratio)) == 0
    assert sympy.simplify(ag1["q"] - 1 / sympy.sqrt(1 + ratio)) == 0
    assert sympy.simplify(ag2["w0"] - r.B * sympy.sqrt(r.gm2 / r.gm1)) == 0
    assert sympy.simplify(ag2["q"] - sympy.sqrt(r.gm2 / r.gm1)) == 0


REFERENCE_B = 2 * math.pi * 648.457e3


def test_lowpass_first_form_reference_case():
    forms = r.lowpass_forms(r.lowpass_ag1())
    values = {r.B: REFERENCE_B, r.gm1: 99.54e-6, r.gm2: 99.54e-6}
    f0_khz = r.evaluate(forms["w0"], values) / (2 * math.pi) / 1e3
    assert abs(f0_khz - 917.05) <= 0.01
    assert abs(r.evaluate(forms["q"], values) - 1 / math.sqrt(2)) <= 1e-6


def test_lowpass_second_form_reference_case():
    forms = r.lowpass_forms(r.lowpass_ag2())
    values = {r.B: REFERENCE_B, r.gm1: 140.448e-6, r.gm2: 69.98e-6}
    f0_khz = r.evaluate(forms["w0"], values) / (2 * math.pi) / 1e3
    assert abs(f0_khz - 457.73) <= 0.01
    q = r.evaluate(forms["q"], values)
    assert abs(q - math.sqrt(69.98 / 140.448)) <= 1e-6


def test_first_order_denominator_refused():
    with pytest.raises(ValueError, match="degree 1"):
        r.denominator_coefficients(1 / (1 + r.a * r.s))
