"""Linear biquad model and its peak and -3 dB search."""

import math

import numpy
import pytest

from sizing import model
from sizing import relations as r


def ideal(f0, q):
    """Second-order bandpass of unit peak gain."""
    w0 = 2 * math.pi * f0

    def response(frequency):
        s = 2j * math.pi * numpy.atleast_1d(frequency)
        return (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)
    return response


@pytest.mark.parametrize("f0, q", [(1e6, 3.0), (4.5e6, 2.0), (2e6, 4.0)])
def test_search_finds_ideal_bandpass(f0, q):
    found_f0, found_q = model.peak_and_q(ideal(f0, q), f0 * 1.3)
    assert found_f0 == pytest.approx(f0, rel=1e-6)
    assert found_q == pytest.approx(q, rel=1e-6)


def test_no_peak_fails():
    with pytest.raises(model.ModelError, match="no peak"):
        model.peak_and_q(lambda f: numpy.atleast_1d(f) * 1.0, 1e6)


def test_no_lower_3db_point_fails():
    # a peak of Q 0.3 is too wide for the window
    with pytest.raises(model.ModelError, match="-3 dB"):
        model.peak_and_q(ideal(1e6, 0.3), 1e6, span=2.0)


def test_not_finite_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.peak_and_q(lambda f: numpy.full(numpy.size(f), numpy.nan), 1e6)


def test_plain_loop_matches_closed_form():
    gm, c = 10e-6, 2.7e-12
    f0, q = model.Biquad(gm=gm, c1=c, c2=c).f0_q()
    assert f0 == pytest.approx(3 * gm / (2 * math.pi * c), rel=1e-6)
    assert q == pytest.approx(3.0, rel=1e-6)


def test_unequal_capacitors_match_symbolic_forms():
    gm, c1, c2 = 10e-6, 2.0e-12, 3.0e-12
    f0, q = model.Biquad(gm=gm, c1=c1, c2=c2).f0_q()
    forms = r.gmc_forms()
    values = {r.G1: gm, r.G3: gm, r.G2: 3 * gm, r.G4: 3 * gm, r.C1: c1,
              r.C2: c2}
    assert f0 == pytest.approx(r.evaluate(forms["f0"], values), rel=1e-6)
    assert q == pytest.approx(r.evaluate(forms["q"], values), rel=1e-6)


def test_lag_lowers_one_over_q_by_twice_its_angle():
    gm, c, tau = 10e-6, 2.7e-12, 1e-9
    f0, q = model.Biquad(gm=gm, c1=c, c2=c, tau=tau).f0_q()
    angle = 2 * math.pi * f0 * tau
    assert 1 / q == pytest.approx(1 / 3 - 2 * angle, rel=0.03)


def test_lead_resistor_cancels_lag():
    gm, c, tau = 10e-6, 2.7e-12, 1e-9
    lead = 2 * tau / (2 * c)
    _, q = model.Biquad(gm=gm, c1=c, c2=c, tau=tau, lead1=lead,
                        lead2=lead).f0_q()
    assert q == pytest.approx(3.0, rel=0.01)


def test_vcm_coupling_raises_q():
    gm, c = 10e-6, 2.7e-12
    base = dict(gm=gm, c1=c, c2=c, cdecap=5e-12, rvcm=50e3)
    _, q0 = model.Biquad(**base).f0_q()
    _, q1 = model.Biquad(**base, load_bp_vcm=0.1e-12).f0_q()
    assert q1 > q0 * 1.05


def test_output_conductance_lowers_q():
    gm, c = 10e-6, 2.7e-12
    _, q = model.Biquad(gm=gm, c1=c, c2=c, gout=0.1e-6).f0_q()
    assert q < 3.0 * 0.97
