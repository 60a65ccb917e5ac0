"""Filter model and capacitor choice of bpf_biquad."""

import math

from sizing import array
from sizing import model
from sizing import relations
from sizing.choice import OTA_UNITS, rppd
from sizing.errors import SizingError


# filter at a corner

def filter_at(passives, corner, sizes, ota, loaded):
    """f0 and Q of the linear model at one corner, code and load."""
    unit_cap = passives.get(corner, "cmim_w10_l10")
    lead = lead_at(passives, corner, sizes["lead_length_um"])
    circuit = model.Biquad(
        gm=ota["gm_us"] * 1e-6, tau=ota["tau_ns"] * 1e-9,
        gout=ota["gout_us"] * 1e-6, cout=ota["cout_ff"] * 1e-15,
        gate_couple=ota["gate_couple_ff"] * 1e-15,
        gate_ground=ota["gate_ground_ff"] * 1e-15,
        c1=sizes["c1_units"] * unit_cap, c2=sizes["c2_units"] * unit_cap,
        lead1=lead, lead2=lead,
        wiring_bp=wiring_ff(sizes, "bp") * 1e-15,
        wiring_lp=wiring_ff(sizes, "lp") * 1e-15,
        cdecap=sizes["decap_units"] * unit_cap,
        rvcm=sizes["divider_thevenin_ohm"][corner],
        load_bp=(targets_load(sizes, "bp_vss") if loaded else 0.0),
        load_bp_vcm=(targets_load(sizes, "bp_vcm") if loaded else 0.0),
        load_vcm=(targets_load(sizes, "vcm_vss") if loaded else 0.0))
    f0, q = circuit.f0_q()
    return {"f0_mhz": f0 / 1e6, "q": q, "ota": ota, "circuit": circuit}


def wiring_ff(sizes, node):
    """Top's route allowance and the array's wiring on bp or lp."""
    units = sizes["c1_units"] if node == "bp" else sizes["c2_units"]
    return sizes["wiring_ff"][node] + sizes["array_wiring_ff"][node] * units


def targets_load(sizes, name):
    return sizes["loads_pf"][name] * 1e-12


def ideal_loop(gm_us, c1, c2):
    """f0 in MHz and Q of the symbolic loop, G2 = G4 = 3 units, G3 = 1."""
    forms = relations.gmc_forms()
    gm = gm_us * 1e-6
    values = {relations.G1: OTA_UNITS["G1"] * gm,
              relations.G3: OTA_UNITS["G3"] * gm,
              relations.G2: OTA_UNITS["G2"] * gm,
              relations.G4: OTA_UNITS["G4"] * gm,
              relations.C1: c1, relations.C2: c2}
    return (relations.evaluate(forms["f0"], values) / 1e6,
            relations.evaluate(forms["q"], values))


# lead and capacitors

def lead_at(passives, corner, length):
    """Resistance of the 2 um wide lead rppd at a corner, none for 0 um."""
    return rppd(passives, corner, 2.0, length) if length > 0 else 0.0


def choose_capacitors(passives, targets, sizes, otas, names):
    """Unit counts of C1, C2 and the decoupling, and the lead resistor.

    Only counts that the common-centroid array can draw are tried. For
    each pair of counts the lead is set so that Q
    at code 4 sits in the middle of its aims over the corners and loads,
    and the pick balances the margins of f0 and Q against their targets.
    A coarse grid of even counts is searched first and then every count
    near its best.
    """
    unit_tt = passives.get("tt", "cmim_w10_l10")
    ota4 = otas[("tt", 4)]
    tried = {}

    def trial(c1, c2):
        if (c1, c2) in tried:
            return tried[(c1, c2)]
        sizes["c1_units"], sizes["c2_units"] = c1, c2
        if array.fits(c1, c2, targets.vcm_fraction) is None:
            tried[(c1, c2)] = (None, c1, c2, 0.0, 0.0, 0)
            return tried[(c1, c2)]
        sizes["decap_units"] = decap_units(targets, sizes, ota4, unit_tt)
        length = centred_lead(passives, targets, sizes, otas, names)
        sizes["lead_length_um"] = length
        sizes["lead_ohm"] = lead_at(passives, "tt", length)
        try:
            score = capacitor_score(passives, targets, sizes, otas, names)
        except model.ModelError:
            score = None
        tried[(c1, c2)] = (score, c1, c2, length, sizes["lead_ohm"],
                           sizes["decap_units"])
        return tried[(c1, c2)]

    step = targets.coarse_step
    if step % 2:
        raise SizingError(f"the coarse step {step} reaches odd counts, "
                          f"which the array cannot centre")
    coarse = [trial(c1, c2) for c1 in range(step, 41, step)
              for c2 in range(step, 41, step)]
    best = max((t for t in coarse if t[0] is not None), default=None,
               key=lambda t: t[0])
    if best is not None:
        _, c1, c2 = best[:3]
        fine = [trial(a, b) for a in range(max(1, c1 - step + 1), c1 + step)
                for b in range(max(1, c2 - step + 1), c2 + step)]
        best = max((t for t in fine + [best] if t[0] is not None),
                   key=lambda t: t[0])
    if best is None or best[0] <= 1:
        raise SizingError(f"no C1 and C2 up to 40 units each holds Q at "
                          f"code 4 within {targets.q_aim_low} to "
                          f"{targets.q_aim_high}, Q at the other codes and "
                          f"f0 within their targets")
    score, c1, c2, length, ohms, decap = best
    sizes.update(c1_units=c1, c2_units=c2, lead_length_um=length,
                 lead_ohm=ohms, decap_units=decap, f0_margin=score)


def q_code4_span(passives, sizes, otas, names):
    """Least and greatest Q at code 4 over the corners and loads."""
    values = [filter_at(passives, name, sizes, otas[(name, 4)], loaded)["q"]
              for name in names for loaded in (False, True)]
    return min(values), max(values)


def centred_lead(passives, targets, sizes, otas, names, shortest=0.5,
                 longest=80.0):
    """Lead length, to 0.1 um, that puts the least and greatest Q at code
    4 as far inside the aims as each other (Q falls as the lead grows)."""
    centre = targets.q_aim_low * targets.q_aim_high

    def product(length):
        sizes["lead_length_um"] = length
        try:
            low, high = q_code4_span(passives, sizes, otas, names)
        except model.ModelError:
            # a lead this long flattens the peak away
            return 0.0
        return low * high

    low, high = shortest, longest
    if product(low) <= centre:
        return low
    if product(high) >= centre:
        return high
    while high - low > 0.1:
        middle = (low + high) / 2
        if product(middle) > centre:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 1)


def decap_units(targets, sizes, ota, unit_cap):
    """Least decoupling that keeps the vcm feedback's Q rise in bounds."""
    couple = (ota["gate_couple_ff"] * (1 + OTA_UNITS["G4"]) * 1e-15
              + targets.load_bp_vcm_pf * 1e-12)
    ratio = OTA_UNITS["G2"] / OTA_UNITS["G3"]
    for units in range(1, 201):
        share = couple / (units * unit_cap)
        rise = 1 / (1 - (1 + ratio) * share) - 1
        if 0 < rise <= targets.vcm_q_rise_max:
            return units
    raise SizingError("no decoupling up to 200 units holds the Q rise from "
                      f"vcm feedback within {targets.vcm_q_rise_max:.0%}")


def capacitor_score(passives, targets, sizes, otas, names):
    """Least margin against the targets inside the rows: f0 at codes 0 and
    7, Q at code 4 within its aims and Q at codes 0 and 7 at least the
    row's least. Under 1 where a target is missed."""
    margins = []
    for name in names:
        for loaded in (False, True):
            q = filter_at(passives, name, sizes, otas[(name, 4)], loaded)["q"]
            margins += [targets.q_aim_high / q, q / targets.q_aim_low]
            for code in (0, 7):
                q = filter_at(passives, name, sizes, otas[(name, code)],
                              loaded)["q"]
                margins.append(q / targets.q_min)
    highest = max(filter_at(passives, name, sizes, otas[(name, 0)],
                            False)["f0_mhz"] for name in names)
    lowest = min(filter_at(passives, name, sizes, otas[(name, 7)],
                           True)["f0_mhz"] for name in names)
    margins += [targets.f0_code0_target_mhz / highest,
                lowest / targets.f0_code7_target_mhz]
    return min(margins)


# lag and parked level

def excess_phase(figures, names):
    """Lag of one OTA unit at f0 of code 4 (loaded), pair and mirrors."""
    lags = {}
    for name in names:
        figure = figures[(name, True, 4)]
        omega = 2 * math.pi * figure["f0_mhz"] * 1e6
        ota = figure["ota"]
        lags[name] = {
            "pair_deg": math.degrees(omega * ota["tau_pair_ns"] * 1e-9),
            "mirror_deg": math.degrees(omega * ota["tau_mirror_ns"] * 1e-9)}
        lags[name]["total_deg"] = (lags[name]["pair_deg"]
                                   + lags[name]["mirror_deg"])
    return lags


def bcs_corners(passives, names):
    """Corners whose cap_cmim is the least of all."""
    values = {name: passives.get(name, "cmim_w10_l10") for name in names}
    least = min(values.values())
    return [name for name in names if values[name] <= least * 1.001]


def parked_level(targets, sizes, passives):
    """Split of every capacitor to vdd, and the parked level over vdd.

    C1 and C2 are split as near 0.6 as even counts on both rails allow,
    so that the array centres them, and the decoupling takes the rest, so
    the whole set comes as near 0.6 as one unit allows.
    """
    unit = passives.get("tt", "cmim_w10_l10")
    total = sizes["c1_units"] + sizes["c2_units"] + sizes["decap_units"]
    fraction = targets.vcm_fraction
    sizes["c1_vdd_units"] = array.rail_split(sizes["c1_units"], fraction)
    sizes["c2_vdd_units"] = array.rail_split(sizes["c2_units"], fraction)
    sizes["decap_vdd_units"] = (round(total * fraction)
                                - sizes["c1_vdd_units"]
                                - sizes["c2_vdd_units"])
    drawn = array.fits(sizes["c1_units"], sizes["c2_units"], fraction)
    if drawn is None:
        raise SizingError(f"the array cannot draw C1 of {sizes['c1_units']} "
                          f"and C2 of {sizes['c2_units']} units")
    sizes["ring_units"] = drawn.ring_units
    sizes["ring_vdd_units"] = round(drawn.ring_units * fraction)
    split = (sizes["decap_vdd_units"],
             sizes["decap_units"] - sizes["decap_vdd_units"])
    if min(split) < 0:
        raise SizingError(f"the decoupling's split {split[0]} to vdd and "
                          f"{split[1]} to vss cannot be drawn")
    to_vdd = round(total * fraction)
    load = (targets.load_bp_vss_pf + targets.load_vcm_vss_pf) * 1e-12
    return {"unloaded": to_vdd / total,
            "loaded": to_vdd * unit / (total * unit + load)}
