"""Filter relations of the class-1 biquad and the OTA-only lowpass."""

import sympy

s = sympy.Symbol("s")
a, b = sympy.symbols("a b", positive=True)
G1, G2, G3, G4, C1, C2 = sympy.symbols("G1 G2 G3 G4 C1 C2", positive=True)
B, gm1, gm2 = sympy.symbols("B g_m1 g_m2", positive=True)


def class1_forms():
    """f0, Q and bandwidth of 1/(1 + a s + b s^2)."""
    w0 = 1 / sympy.sqrt(b)
    f0 = w0 / (2 * sympy.pi)
    q = sympy.sqrt(b) / a
    bandwidth = a / (2 * sympy.pi * b)
    return {"f0": f0, "q": q, "delta_f": bandwidth}


def denominator_coefficients(transfer):
    """a and b of a transfer normalised to 1 + a s + b s^2."""
    _, den = sympy.fraction(sympy.together(sympy.simplify(transfer)))
    poly = sympy.Poly(sympy.expand(den), s)
    if poly.degree() != 2:
        raise ValueError(f"denominator of degree {poly.degree()}, not 2")
    c2, c1, c0 = poly.all_coeffs()
    return sympy.simplify(c1 / c0), sympy.simplify(c2 / c0)


def forms_of(transfer):
    """f0, Q and bandwidth of a second-order transfer."""
    coeff_a, coeff_b = denominator_coefficients(transfer)
    forms = class1_forms()
    return {key: sympy.simplify(value.subs({a: coeff_a, b: coeff_b}))
            for key, value in forms.items()}


def gmc_loop():
    """Transfer from the input to bp of the two-integrator gm-C loop.

    Signal voltages are taken around vcm, so every OTA input on vcm is zero.
    """
    vin, vbp, vlp = sympy.symbols("v_in v_bp v_lp")

    # currents into bp and lp
    i_g1 = G1 * vin
    i_g3 = G3 * (0 - vbp)
    i_g2 = G2 * (0 - vlp)
    i_g4 = G4 * (vbp - 0)

    # nodal equations
    node_bp = sympy.Eq(s * C1 * vbp, i_g1 + i_g3 + i_g2)
    node_lp = sympy.Eq(s * C2 * vlp, i_g4)
    solution = sympy.solve([node_bp, node_lp], [vbp, vlp], dict=True)[0]
    return sympy.simplify(solution[vbp] / vin)


def gmc_forms():
    """f0, Q, bandwidth and peak gain of the gm-C loop."""
    transfer = gmc_loop()
    forms = forms_of(transfer)
    w0 = 2 * sympy.pi * forms["f0"]
    forms["peak_gain"] = sympy.simplify(
        sympy.Abs(transfer.subs(s, sympy.I * w0)))
    return forms


def lowpass_ag1():
    """Transfer (1) of the OTA-only lowpass, op amps of A(s) = B/s."""
    return ((gm1 + gm2) * B**2
            / (gm2 * s**2 + (gm1 + gm2) * B * s + (gm1 + gm2) * B**2))


def lowpass_ag2():
    """Transfer (2) of the OTA-only lowpass."""
    return gm2 * B**2 / (gm1 * s**2 + gm1 * B * s + gm2 * B**2)


def lowpass_forms(transfer):
    """w0 and Q of a lowpass read off its denominator."""
    forms = forms_of(transfer)
    return {"w0": sympy.simplify(2 * sympy.pi * forms["f0"]),
            "q": forms["q"]}


def evaluate(expression, values):
    """Float value of an expression at the given symbol values."""
    return float(expression.subs(values).evalf())
