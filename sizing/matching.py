"""Mismatch and noise of bpf_biquad at code 4."""

import math

from sizing.choice import active_units, core_point, pair_point, tail_current
from sizing.errors import SizingError

DEVICE = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
GAMMA = 2 / 3
CODE = 4
CAP_UNIT_UM2 = 100.0
PAIR_FINGERS_SIDE = 2


def device_sigmas(mismatch, kind, width, length):
    """Threshold (V) and current-factor (relative) sigma of one instance.

    The kit draws one width and one length error per instance, not scaled
    with area, so both join the area term of the current factor.
    """
    name = DEVICE[kind]
    vth = mismatch.vth_sigma(name, width, length)
    beta = math.hypot(mismatch.beta_sigma(name, width, length),
                      mismatch.sigma(name, "width") * 1e6 / width,
                      mismatch.sigma(name, "length") * 1e6 / length)
    return vth, beta


def gm_slope(table, corner, leaf, density):
    """d ln(gm) / d vgs of a leaf at a current density (1/V)."""
    step = 1.05
    low = table.point(corner, leaf, density / step)
    high = table.point(corner, leaf, density * step)
    ratio = (high["gm_id"] * high["density"]) / (low["gm_id"] * low["density"])
    return math.log(ratio) / (high["vgs"] - low["vgs"])


def current_exponent(table, corner, leaf, density, vsb=0.0, vds=1.2):
    """d ln(gm) / d ln(Id) of a leaf at a current density."""
    step = 1.05
    low = table.point(corner, leaf, density / step, vsb, vds)
    high = table.point(corner, leaf, density * step, vsb, vds)
    return 1 + math.log(high["gm_id"] / low["gm_id"]) / math.log(step * step)


def mirror_current_sigma(mismatch, table, corner, kind, leaf, fingers_in,
                         fingers_out, current_in_ua):
    """Relative sigma of a mirror's output current against its input."""
    _, width, length = table.geometry[leaf]
    point = table.point(corner, leaf, current_in_ua / (fingers_in * width))
    vin, bin_ = device_sigmas(mismatch, kind, fingers_in * width, length)
    vout, bout = device_sigmas(mismatch, kind, fingers_out * width, length)
    return math.hypot(point["gm_id"] * math.hypot(vin, vout),
                      math.hypot(bin_, bout))


def mirror_gain_sigma(mismatch, table, corner, kind, leaf, fingers,
                      current_ua):
    """Relative sigma of a 1:1 mirror's small-signal gain."""
    _, width, length = table.geometry[leaf]
    density = current_ua / (fingers * width)
    vth, beta = device_sigmas(mismatch, kind, fingers * width, length)
    slope = gm_slope(table, corner, leaf, density)
    return math.hypot(slope * vth * math.sqrt(2), beta * math.sqrt(2))


def tail_sensitivity(table, corner, sizes, resistance, vdd, offset=0.0,
                     ratio=1.0, scale=1.0):
    """d ln(tail current) per volt of core offset, or per ln of a ratio
    or of a resistance scale; give one of the three."""
    def current(offset, ratio, scale):
        core = core_point(table, corner, sizes, resistance * scale, vdd,
                          offset=offset, ratio=ratio)
        return tail_current(table, corner, sizes, core, vdd)

    base = current(0.0, 1.0, 1.0)
    moved = current(offset, ratio, scale)
    step = offset or math.log(ratio * scale)
    if step == 0:
        raise SizingError("no step for the tail sensitivity")
    return math.log(moved / base) / step


def spread(mismatch, table, passives, sizes, bias, corner="tt"):
    """sigma(f0)/f0 and sigma(Q)/Q at code 4, split into its parts.

    Every figure is relative. The common part moves every OTA unit's tail
    current together, the unit part one OTA unit's gm; f0 goes as
    sqrt(G2 G4) over three units each, and Q as sqrt(G2 G4 C1 / C2) / G3.
    """
    vdd = sizes["vdd"][corner]
    core = bias[corner]
    tail_ua = core["tail_ua"]
    pair_leaf = sizes["pair_leaf"]
    pair = pair_point(table, corner, pair_leaf, tail_ua, vdd,
                      sizes["vcm_fraction"])
    alpha = current_exponent(table, corner, pair_leaf, pair["density"],
                             pair["vsb"], 0.9)
    parts = {}

    # core devices, an offset between M1 and M2
    leaf = sizes["core_leaf"]
    _, width, length = table.geometry[leaf]
    v1, b1 = device_sigmas(mismatch, "n", sizes["core_fingers1"] * width,
                           length)
    v2, b2 = device_sigmas(mismatch, "n", sizes["core_fingers2"] * width,
                           length)
    point = table.point(corner, leaf,
                        core["m1_ua"] / (sizes["core_fingers1"] * width))
    offset = math.hypot(v1, v2, math.hypot(b1, b2) / point["gm_id"])
    per_volt = tail_sensitivity(table, corner, sizes, core["core_r_ohm"],
                                vdd, offset=1e-3)
    parts["core devices"] = abs(per_volt) * offset

    # core pmos mirror, M1 copy and reference copy
    pleaf, pfingers = sizes["core_mirror_leaf"], sizes["core_mirror_fingers"]
    ratio = mirror_current_sigma(mismatch, table, corner, "p", pleaf,
                                 pfingers, pfingers, core["core_ua"])
    copy = mirror_current_sigma(mismatch, table, corner, "p", pleaf,
                                pfingers, pfingers * sizes["ref_ratio"],
                                core["core_ua"])
    per_ratio = tail_sensitivity(table, corner, sizes, core["core_r_ohm"],
                                 vdd, ratio=1.01)
    parts["core mirror"] = math.hypot(per_ratio * ratio, copy)

    # reference device, common to every tail
    rleaf = sizes["tail_leaf"]
    _, width, length = table.geometry[rleaf]
    vref, bref = device_sigmas(mismatch, "n", sizes["ref_fingers"] * width,
                               length)
    point = table.point(corner, rleaf,
                        core["ref_ua"] / (sizes["ref_fingers"] * width))
    parts["reference"] = math.hypot(point["gm_id"] * vref, bref)

    # core resistor, where the table holds rppd
    if mismatch.has("rppd", "rsh"):
        parts["core resistor"] = resistor_sigma(mismatch, sizes) * abs(
            tail_sensitivity(table, corner, sizes, core["core_r_ohm"], vdd,
                             scale=1.01))
    common = math.sqrt(sum(value ** 2 for value in parts.values()))

    # tail segments of one unit at code 4
    units = [count for count, bit in zip(sizes["segments"],
                                         (1, CODE & 1, CODE >> 1 & 1,
                                          CODE >> 2 & 1)) if bit]
    fingers = sizes["tail_fingers_per_unit"]
    errors = []
    for count in units:
        vseg, bseg = device_sigmas(mismatch, "n", count * fingers * width,
                                   length)
        errors.append(count * math.hypot(point["gm_id"] * vseg, bseg))
    unit_parts = {"tail segments": alpha * math.hypot(*errors) / sum(units)}

    # load mirrors, two pmos and one nmos a unit
    side_ua = active_units(sizes["segments"], CODE) * tail_ua / 2
    gains = {}
    for kind in ("p", "n"):
        gains[kind] = mirror_gain_sigma(
            mismatch, table, corner, kind, sizes[f"mirror_{kind}_leaf"],
            sizes[f"mirror_{kind}_fingers"], side_ua)
    unit_parts["pmos mirrors"] = gains["p"] * math.sqrt(2) / 2
    unit_parts["nmos mirror"] = gains["n"] / 2

    # pair current factor, gm as its square root
    _, pwidth, plength = table.geometry[pair_leaf]
    side_width = sum(units) * PAIR_FINGERS_SIDE * pwidth
    _, bpair = device_sigmas(mismatch, "n", side_width, plength)
    unit_parts["pair"] = bpair / 2 / math.sqrt(2)
    unit = math.sqrt(sum(value ** 2 for value in unit_parts.values()))

    # capacitors
    cap = mismatch.sigma("cap_cmim", "area") / math.sqrt(CAP_UNIT_UM2)
    capacitors = math.hypot(cap / math.sqrt(sizes["c1_units"]),
                            cap / math.sqrt(sizes["c2_units"])) / 2

    f0 = math.sqrt((alpha * common) ** 2 + unit ** 2 / 6 + capacitors ** 2)
    q = math.sqrt(unit ** 2 * (1 + 1 / 6) + capacitors ** 2)
    return {"f0": f0, "q": q, "alpha": alpha, "common": common,
            "unit": unit, "capacitors": capacitors,
            "common_parts": {key: alpha * value
                             for key, value in parts.items()},
            "unit_parts": {key: value / math.sqrt(6)
                           for key, value in unit_parts.items()},
            "unit_sigma_parts": unit_parts}


def resistor_sigma(mismatch, sizes):
    """Relative sigma of the core resistor, its units in series."""
    unit = mismatch.resistor_sigma("rppd", 0.5, sizes["core_r_length_um"])
    return unit / math.sqrt(sizes["core_r_units"])


def noise(table, sizes, bias, f0_mhz, corner="tt"):
    """Thermal input noise from f0/2 to 2 f0 at code 4, in uVrms.

    Each OTA unit refers 4 k T gamma (2 gm_pair + 4 gm_pmos + 2 gm_nmos)
    / gm_pair^2 to its input. G1, G3 and the three G2 units reach the
    input with gain 1 and the three G4 units with gain f0/f, so the band
    holds 12 f0 times that density.
    """
    tail_ua = bias[corner]["tail_ua"]
    units = active_units(sizes["segments"], CODE)
    side_ua = units * tail_ua / 2
    pair = pair_point(table, corner, sizes["pair_leaf"], tail_ua,
                      sizes["vdd"][corner], sizes["vcm_fraction"])
    gm = {"pair": 2 * pair["gm_id"] * side_ua}
    for kind, count, name in (("p", 4, "pmos mirrors"),
                              ("n", 2, "nmos mirror")):
        leaf = sizes[f"mirror_{kind}_leaf"]
        width = table.geometry[leaf][1] * sizes[f"mirror_{kind}_fingers"]
        point = table.point(corner, leaf, side_ua / width)
        gm[name] = count * point["gm_id"] * side_ua
    unit_gm = pair["gm_id"] * side_ua * 1e-6
    band = 12 * f0_mhz * 1e6
    powers = {name: 4 * BOLTZMANN * TEMPERATURE * GAMMA * value * 1e-6
              / unit_gm ** 2 * band for name, value in gm.items()}
    total = sum(powers.values())
    if total <= 0:
        raise SizingError("noise estimate is not positive")
    return {"vn_in_uvrms": math.sqrt(total) * 1e6,
            "shares": {name: value / total for name, value in powers.items()},
            "gm_us": gm}
