"""Device choice and bias of bpf_biquad."""

import math

from sizing.devices import TableError
from sizing.errors import SizingError

CODES = range(8)
OTA_UNITS = {"G1": 1, "G3": 1, "G2": 3, "G4": 3}


def clamp(value, low, high):
    return min(max(value, low), high)


# code range

def segments(targets):
    """Unit pairs per segment (fixed, bit 0, bit 1, bit 2)."""
    if targets.f0_ratio <= 1:
        raise SizingError(f"f0 ratio {targets.f0_ratio} is not above 1")
    fixed = max(1, round(7 / (targets.f0_ratio - 1)))
    return (fixed, 1, 2, 4)


def active_units(segment_units, code):
    fixed, bit0, bit1, bit2 = segment_units
    return (fixed + bit0 * (code & 1) + bit1 * (code >> 1 & 1)
            + bit2 * (code >> 2 & 1))


def check_span(targets, segment_units, per_unit_low, per_unit_high):
    """The code range must span the limits over the corner spread.

    per_unit_high is the greatest f0 per active unit pair at code 0 and
    per_unit_low the least at code 7, over every corner and load.
    """
    span = active_units(segment_units, 7) / active_units(segment_units, 0)
    needed = (targets.f0_code7_min_mhz / targets.f0_code0_max_mhz
              * per_unit_high / per_unit_low)
    if span < needed:
        raise SizingError(
            f"codes span f0 by {span:.2f}, but {targets.f0_code0_max_mhz} "
            f"and {targets.f0_code7_min_mhz} MHz over a corner spread of "
            f"{per_unit_high / per_unit_low:.2f} need {needed:.2f}")
    return span, needed


# devices

def even_fingers(table, corner, leaf, current_ua, veff_max, vsb=0.0, step=2):
    """Least finger count, a multiple of step, whose 2 Id/gm is at most veff_max."""
    width = table.geometry[leaf][1]
    for fingers in range(step, 65, step):
        density = current_ua / (fingers * width)
        point = table.point(corner, leaf, density, vsb)
        if point["veff"] <= veff_max:
            return fingers, point
    raise SizingError(f"{leaf}: no finger count in steps of {step} up to 64 reaches "
                      f"2 Id/gm = {veff_max} V at {current_ua:.3g} uA")


PMOS_DIODE_V = 0.85


def pair_point(table, corner, leaf, tail_ua, vdd, fraction):
    """Unit pair at one corner, its source below vcm by vgs.

    The drain sits one pmos diode drop (PMOS_DIODE_V) below vdd.
    """
    width = table.geometry[leaf][1]
    density = tail_ua / (4 * width)
    vsb = 0.9
    for _ in range(20):
        vds = clamp(vdd - PMOS_DIODE_V - vsb, 0.6, 2.4)
        point = table.point(corner, leaf, density, vsb, vds)
        vsb = fraction * vdd - point["vgs"]
    point = dict(point)
    point["vsb"] = vsb
    point["gm_us"] = point["gm_id"] * tail_ua / 2
    point["cgs_ff"] = point["cgs"] * width
    point["cgg_ff"] = point["cgg"] * width
    return point


def choose_pair(table, targets, segment_units, vdd, candidates):
    """Shortest pair leaf that reaches the overdrive within the budget.

    The tail current is the one that gives the target 2 Id/gm, or the
    budget where that is less, and a leaf is taken only if its 2 Id/gm at
    that current is within veff_tolerance of the target.
    """
    units = sum(OTA_UNITS.values()) * 2 * active_units(segment_units, 7)
    budget = (targets.idd_code7_tt_max_ua - targets.bias_max_ua) / units
    tried = []
    for leaf in sorted(candidates, key=lambda name: table.geometry[name][2]):
        low, high = 0.05, 10.0
        for _ in range(50):
            middle = math.sqrt(low * high)
            point = pair_point(table, "tt", leaf, middle, vdd,
                               targets.vcm_fraction)
            if point["veff"] < targets.veff_pair:
                low = middle
            else:
                high = middle
        tail = min(math.sqrt(low * high), budget)
        point = pair_point(table, "tt", leaf, tail, vdd, targets.vcm_fraction)
        tried.append(f"{leaf} gives {point['veff']:.3f} V at {tail:.3f} uA")
        if point["veff"] >= targets.veff_pair - targets.veff_tolerance:
            return leaf, tail, budget
    raise SizingError(f"no pair leaf reaches 2 Id/gm = {targets.veff_pair} V "
                      f"within the tail budget of {budget:.3f} uA "
                      f"({'; '.join(tried)})")


def core_point(table, corner, sizes, resistance, vdd, offset=0.0, ratio=1.0):
    """Beta-multiplier core and its reference branch at one corner.

    The pmos mirror copies the M2 branch into M1 and into the tail
    reference at the drain voltages each of them sees, so channel-length
    modulation of the short pmos devices is taken in. offset (V) adds to
    the threshold of M1 against M2, and ratio scales the copy into M1;
    both are for the mismatch estimate.
    """
    leaf = sizes["core_leaf"]
    width = table.geometry[leaf][1]
    pleaf = sizes["core_mirror_leaf"]
    pwidth = table.geometry[pleaf][1] * sizes["core_mirror_fingers"]
    rleaf = sizes["tail_leaf"]
    rwidth = table.geometry[rleaf][1] * sizes["ref_fingers"]
    fingers1, fingers2 = sizes["core_fingers1"], sizes["core_fingers2"]

    def copy(vgs_p, drain):
        """pmos copy current at a given gate drive and drain node."""
        vds = clamp(vdd - drain, 0.6, 2.4)
        return table.density_at_vgs(corner, pleaf, vgs_p, 0.0, vds) * pwidth

    def branches(current2):
        # diode of the mirror on the M2 branch
        vgs_p = 0.9
        for _ in range(4):
            vgs_p = table.point(corner, pleaf, current2 / pwidth, 0.0,
                                clamp(vgs_p, 0.6, 2.4))["vgs"]
        vgs1 = 0.9
        for _ in range(4):
            current1 = copy(vgs_p, vgs1) * ratio
            vgs1 = table.point(corner, leaf, current1 / (fingers1 * width),
                               0.0, clamp(vgs1, 0.6, 2.4))["vgs"]

        # a drop over vgs1 leaves M2 no gate drive, so excess is negative
        drop = current2 * 1e-6 * resistance
        if drop > vgs1:
            vgs2 = 0.0
        else:
            vds2 = clamp(vdd - vgs_p - drop, 0.6, 2.4)
            vgs2 = table.point(corner, leaf, current2 / (fingers2 * width),
                               drop, vds2)["vgs"]
        vref = 0.7
        for _ in range(4):
            reference = copy(vgs_p, vref) * sizes["ref_ratio"]
            vref = table.point(corner, rleaf, reference / rwidth, 0.0,
                               clamp(vref, 0.6, 2.4))["vgs"]
        return {"core_ua": current2, "m1_ua": current1, "ref_ua": reference,
                "vgs1": vgs1, "vgs2": vgs2, "vgs_p": vgs_p, "vref": vref,
                "excess": vgs1 - vgs2 - drop + offset}

    # bracket, the top cut back to the table's range
    low, high = 0.05, 10.0
    for _ in range(20):
        try:
            top = branches(high)
            break
        except TableError:
            high *= 0.8
    else:
        raise SizingError(f"core at {corner}: no current within the table")
    if branches(low)["excess"] <= 0 or top["excess"] >= 0:
        raise SizingError(f"core at {corner}: no operating point with "
                          f"{resistance / 1e3:.1f} kohm")
    for _ in range(30):
        middle = math.sqrt(low * high)
        if branches(middle)["excess"] > 0:
            low = middle
        else:
            high = middle
    return branches(math.sqrt(low * high))


def tail_current(table, corner, sizes, core, vdd):
    """Current of one tail unit, its drain below the pair's source."""
    rleaf = sizes["tail_leaf"]
    width = table.geometry[rleaf][1] * sizes["tail_fingers_per_unit"]
    source = sizes["vcm_fraction"] * vdd - 1.0
    vds = clamp(source - 0.05, 0.6, 2.4)
    return table.density_at_vgs(corner, rleaf, core["vref"], 0.0, vds) * width


# rppd units in the passive table: width to (element, length) twice
RPPD = {0.5: (("rppd_w0p50_l20p0", 20.0), ("rppd_w0p50_l40p0", 40.0)),
        2.0: (("rppd_w2p00_l2p00", 2.0), ("rppd_w2p00_l4p00", 4.0))}


def rppd(passives, corner, width, length):
    """One rppd unit, linear in length between the two table units."""
    (short_name, short_l), (long_name, long_l) = RPPD[width]
    short = passives.get(corner, short_name)
    slope = (passives.get(corner, long_name) - short) / (long_l - short_l)
    return short + slope * (length - short_l)


def rppd_length(passives, width, ohms):
    """Length, to 0.1 um, of one unit with the given resistance at tt."""
    short_l = RPPD[width][0][1]
    short = rppd(passives, "tt", width, short_l)
    slope = rppd(passives, "tt", width, short_l + 1.0) - short
    return round((short_l + (ohms - short) / slope) * 10) / 10


def resistor(passives, corner, units, length):
    """Series rppd units of 0.5 um width and the given length."""
    return units * rppd(passives, corner, 0.5, length)


def core_resistance(table, passives, sizes, tail_ua, vdd):
    """Core resistor that sets the tail unit current at tt."""
    low, high = 2e4, 3e5
    for _ in range(30):
        middle = math.sqrt(low * high)
        core = core_point(table, "tt", sizes, middle, vdd)
        if tail_current(table, "tt", sizes, core, vdd) > tail_ua:
            low = middle
        else:
            high = middle
    wanted = math.sqrt(low * high)
    units = max(1, math.ceil(wanted / resistor(passives, "tt", 1, 20.0)))
    return wanted, units, rppd_length(passives, 0.5, wanted / units)


# lag and output conductance of one OTA unit

def ota_unit(table, corner, sizes, tail_ua, code):
    """Small-signal figures of one OTA unit at a code."""
    units = active_units(sizes["segments"], code)
    pair = pair_point(table, corner, sizes["pair_leaf"], tail_ua,
                      sizes["vdd"][corner], sizes["vcm_fraction"])
    side_ua = units * tail_ua / 2
    result = {"units": units, "gm_us": units * pair["gm_us"],
              "pair": pair}

    # pair lag, non-quasi-static (fF over uS is ns)
    gm_finger = pair["gm_id"] * tail_ua / 4
    result["tau_pair_ns"] = 0.4 * pair["cgs_ff"] / gm_finger

    # mirror poles, both gates on the diode node
    taus = {}
    gout = 0.0
    cout = 0.0
    for kind in ("p", "n"):
        leaf = sizes[f"mirror_{kind}_leaf"]
        fingers = sizes[f"mirror_{kind}_fingers"]
        width = table.geometry[leaf][1]
        point = table.point(corner, leaf, side_ua / (fingers * width))
        gm = point["gm_id"] * side_ua
        node = 2 * point["cgg"] * fingers * width
        taus[kind] = node / gm
        gds = point["gds"] * fingers * width
        gout += gds * gds / gm
        cout += point["cjd"] * fingers * width
    result["tau_mirror_ns"] = taus["p"] + taus["n"] / 2
    result["tau_ns"] = result["tau_pair_ns"] + result["tau_mirror_ns"]
    result["gout_us"] = gout
    result["cout_ff"] = cout

    # gate capacitance of one input, on and off segments
    width = table.geometry[sizes["pair_leaf"]][1]
    off = table.curve(corner, sizes["pair_leaf"], 0.9)
    off_cgg = float(off.cgg[0]) * width
    total = sum(sizes["segments"])
    result["gate_couple_ff"] = units * 2 * pair["cgs_ff"] / 2
    result["gate_ground_ff"] = (units * 2 * (pair["cgg_ff"] - pair["cgs_ff"])
                                + (total - units) * 2 * off_cgg)
    return result


# corner figures

def corner_bias(table, passives, corner, sizes):
    """Core and tail current at one corner."""
    vdd = sizes["vdd"][corner]
    resistance = resistor(passives, corner, sizes["core_r_units"],
                          sizes["core_r_length_um"])
    core = core_point(table, corner, sizes, resistance, vdd)
    core["tail_ua"] = tail_current(table, corner, sizes, core, vdd)
    core["core_r_ohm"] = resistance
    return core
