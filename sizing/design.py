"""Sizing of bpf_biquad from the device tables."""

import dataclasses
import math
import pathlib
import tomllib

from sizing import devices as dev
from sizing import model
from sizing import relations

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bpf_biquad.limits.toml"
CODES = range(8)
OTA_UNITS = {"G1": 1, "G3": 1, "G2": 3, "G4": 3}


class SizingError(Exception):
    """A target that the sizing can't meet."""


@dataclasses.dataclass
class Targets:
    """Design targets of the plan, and the limits of the specification."""

    f0_ratio: float = 4.5
    f0_code0_aim_mhz: float = 1.35
    f0_code7_aim_mhz: float = 3.3
    f0_code0_max_mhz: float = 1.5
    f0_code7_min_mhz: float = 3.0
    q_min: float = 2.0
    q_max: float = 4.0
    q_aim_low: float = 2.3
    q_aim_high: float = 3.7
    veff_pair: float = 0.30
    veff_pair_cold_min: float = 0.18
    veff_tolerance: float = 0.01
    veff_mirror_max: float = 0.30
    veff_tail_max: float = 0.15
    idd_code7_tt_max_ua: float = 150.0
    idd_code7_max_ua: float = 300.0
    bias_max_ua: float = 25.0
    divider_ua: float = 15.0
    lag_max_deg: float = 1.5
    vcm_fraction: float = 0.6
    vcm_q_rise_max: float = 0.15
    core_units: int = 2
    core_ratio: int = 4
    load_bp_vss_pf: float = 0.5
    load_bp_vcm_pf: float = 0.1
    load_vcm_vss_pf: float = 1.0
    wiring_ff: float = 50.0
    coarse_step: int = 5


def limits_targets(path=LIMITS):
    """Targets with the limits taken from the specification's rows."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    rows = {row["name"]: row for row in data["spec"]}
    try:
        return Targets(f0_code0_max_mhz=rows["f0_code0"]["max"],
                       f0_code7_min_mhz=rows["f0_code7"]["min"],
                       q_min=rows["q_mid"]["min"], q_max=rows["q_mid"]["max"],
                       idd_code7_max_ua=rows["idd_top"]["max"])
    except KeyError as error:
        raise SizingError(f"{path}: row or bound {error} missing")


def corners(path=LIMITS):
    """Corners of the specification with their supply and temperature."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    return [{"name": c["name"], "vdd": float(c["vdd"]),
             "temp": float(c["temp"])} for c in data["corner"]]


def clamp(value, low, high):
    return min(max(value, low), high)


def worst(values, key, greatest=True):
    """Name and value of the corner with the greatest (or least) figure."""
    if not values:
        raise SizingError(f"no corner gives {key}")
    pick = max if greatest else min
    name = pick(values, key=lambda corner: values[corner][key])
    return name, values[name][key]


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

def even_fingers(table, corner, leaf, current_ua, veff_max, vsb=0.0):
    """Least even finger count whose 2 Id/gm is at most veff_max."""
    width = table.geometry[leaf][1]
    for fingers in range(2, 65, 2):
        density = current_ua / (fingers * width)
        point = table.point(corner, leaf, density, vsb)
        if point["veff"] <= veff_max:
            return fingers, point
    raise SizingError(f"{leaf}: no even finger count up to 64 reaches "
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


def core_point(table, corner, sizes, resistance, vdd):
    """Beta-multiplier core and its reference branch at one corner.

    The pmos mirror copies the M2 branch into M1 and into the tail
    reference at the drain voltages each of them sees, so channel-length
    modulation of the short pmos devices is taken in.
    """
    leaf = sizes["pair_leaf"]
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
            current1 = copy(vgs_p, vgs1)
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
            reference = copy(vgs_p, vref)
            vref = table.point(corner, rleaf, reference / rwidth, 0.0,
                               clamp(vref, 0.6, 2.4))["vgs"]
        return {"core_ua": current2, "m1_ua": current1, "ref_ua": reference,
                "vgs1": vgs1, "vgs2": vgs2, "vgs_p": vgs_p, "vref": vref,
                "excess": vgs1 - vgs2 - drop}

    low, high = 0.05, 10.0
    if branches(low)["excess"] <= 0 or branches(high)["excess"] >= 0:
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
        wiring_bp=sizes["wiring_ff"] * 1e-15,
        wiring_lp=sizes["wiring_ff"] * 1e-15,
        cdecap=sizes["decap_units"] * unit_cap,
        rvcm=sizes["divider_thevenin_ohm"][corner],
        load_bp=(targets_load(sizes, "bp_vss") if loaded else 0.0),
        load_bp_vcm=(targets_load(sizes, "bp_vcm") if loaded else 0.0),
        load_vcm=(targets_load(sizes, "vcm_vss") if loaded else 0.0))
    f0, q = circuit.f0_q()
    return {"f0_mhz": f0 / 1e6, "q": q, "ota": ota, "circuit": circuit}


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


# the whole sizing

def size(table=None, passives=None, targets=None, corner_list=None):
    """Size the biquad and predict its figures at every corner."""
    table = table or dev.DeviceTable()
    passives = passives or dev.PassiveTable()
    targets = targets or limits_targets()
    corner_list = corner_list or corners()
    names = [c["name"] for c in corner_list]
    vdd = {c["name"]: c["vdd"] for c in corner_list}
    if "tt" not in vdd:
        raise SizingError("the corners hold no tt")
    pair_leaves = [leaf for leaf, (kind, width, _) in table.geometry.items()
                   if kind == "n" and width < 0.2]
    needed = pair_leaves + ["hvn_w0p50_l1p00", "hvn_w0p50_l0p50",
                            "hvp_w0p50_l0p50", "hvp_w0p50_l1p00"]
    table.require(names, needed)

    sizes = {"vdd": vdd, "vcm_fraction": targets.vcm_fraction,
             "wiring_ff": targets.wiring_ff,
             "loads_pf": {"bp_vss": targets.load_bp_vss_pf,
                          "bp_vcm": targets.load_bp_vcm_pf,
                          "vcm_vss": targets.load_vcm_vss_pf}}

    # segments and pair
    sizes["segments"] = segments(targets)
    leaf, tail, budget = choose_pair(table, targets, sizes["segments"],
                                     vdd["tt"], pair_leaves)
    sizes["pair_leaf"] = leaf
    sizes["tail_budget_ua"] = budget

    # tail leaf, core mirror and core resistor
    sizes["core_units"] = targets.core_units
    sizes["core_fingers1"] = 4 * targets.core_units
    sizes["core_fingers2"] = targets.core_ratio * sizes["core_fingers1"]
    sizes["tail_leaf"] = "hvn_w0p50_l1p00"
    fingers, _ = even_fingers(table, "tt", sizes["tail_leaf"], tail,
                              targets.veff_tail_max)
    sizes["tail_fingers_per_unit"] = fingers
    sizes["ref_fingers"] = fingers * targets.core_units
    sizes["core_mirror_leaf"] = "hvp_w0p50_l1p00"
    sizes["core_mirror_fingers"], _ = even_fingers(
        table, "tt", sizes["core_mirror_leaf"], targets.core_units * tail,
        targets.veff_mirror_max)
    wanted, units, length = core_resistance(table, passives, sizes, tail,
                                            vdd["tt"])
    sizes["core_r_wanted_ohm"] = wanted
    sizes["core_r_units"] = units
    sizes["core_r_length_um"] = length

    bias = {name: corner_bias(table, passives, name, sizes) for name in names}
    tail_tt = bias["tt"]["tail_ua"]

    # load mirrors of the OTA unit
    side7 = active_units(sizes["segments"], 7) * tail_tt / 2
    for kind in ("p", "n"):
        name = f"hv{kind}_w0p50_l0p50"
        count, _ = even_fingers(table, "tt", name, side7,
                                targets.veff_mirror_max)
        sizes[f"mirror_{kind}_leaf"] = name
        sizes[f"mirror_{kind}_fingers"] = count

    # vcm divider
    unit_div = passives.get("tt", "rppd_w0p50_l40p0")
    step = 5
    total_units = max(step, round(vdd["tt"] / (targets.divider_ua * 1e-6)
                                  / unit_div / step) * step)
    bottom = round(total_units * targets.vcm_fraction)
    sizes["divider_top_units"] = total_units - bottom
    sizes["divider_bottom_units"] = bottom
    sizes["divider_thevenin_ohm"] = {}
    divider_ua = {}
    for name in names:
        unit = passives.get(name, "rppd_w0p50_l40p0")
        top, low = sizes["divider_top_units"] * unit, bottom * unit
        sizes["divider_thevenin_ohm"][name] = top * low / (top + low)
        divider_ua[name] = vdd[name] / (top + low) * 1e6

    # supply current at code 7
    supply = {}
    for name in names:
        ota = 2 * active_units(sizes["segments"], 7) * bias[name]["tail_ua"]
        branches = (bias[name]["core_ua"] + bias[name]["m1_ua"]
                    + bias[name]["ref_ua"] + 2 * bias[name]["tail_ua"])
        supply[name] = {"otas_ua": sum(OTA_UNITS.values()) * ota,
                        "bias_ua": branches, "divider_ua": divider_ua[name]}
        supply[name]["idd_ua"] = sum(supply[name].values())
    check_supply(targets, supply)

    # OTA unit at every corner and code
    otas = {(name, code): ota_unit(table, name, sizes, bias[name]["tail_ua"],
                                   code)
            for name in names for code in CODES}

    # code range against the corner spread
    sizes.update(c1_units=20, c2_units=20, decap_units=35, lead_ohm=0.0,
                 lead_length_um=0.0)
    per_unit = {}
    for name in names:
        low = filter_at(passives, name, sizes, otas[(name, 0)], False)
        high = filter_at(passives, name, sizes, otas[(name, 7)], True)
        per_unit[name] = {
            "code0": low["f0_mhz"] / active_units(sizes["segments"], 0),
            "code7": high["f0_mhz"] / active_units(sizes["segments"], 7)}
    _, highest = worst(per_unit, "code0")
    _, lowest = worst(per_unit, "code7", greatest=False)
    sizes["span"], sizes["span_needed"] = check_span(
        targets, sizes["segments"], lowest, highest)

    # capacitors: search the unit counts and the lead resistor
    choose_capacitors(passives, targets, sizes, otas, names)

    # predictions at every code and corner
    figures = {}
    for name in names:
        for loaded in (False, True):
            for code in CODES:
                figures[(name, loaded, code)] = filter_at(
                    passives, name, sizes, otas[(name, code)], loaded)
    check_filter(targets, figures, names)
    lags = excess_phase(figures, names)
    check_lag(targets, lags, passives)
    check_overdrive(targets, otas, names)
    park = parked_level(targets, sizes, passives)

    return Design(lags=lags, park=park, otas=otas, sizes=sizes, bias=bias,
                  supply=supply, figures=figures,
                  targets=targets, table=table, passives=passives,
                  names=names)


def check_supply(targets, supply):
    """Supply current at code 7 within the plan and the limit."""
    tt = supply["tt"]
    if tt["idd_ua"] > targets.idd_code7_tt_max_ua:
        raise SizingError(f"supply at code 7 and tt is {tt['idd_ua']:.1f} uA,"
                          f" over the budget of {targets.idd_code7_tt_max_ua}"
                          f" uA")
    if tt["bias_ua"] + tt["divider_ua"] > targets.bias_max_ua:
        raise SizingError(f"bias and divider take "
                          f"{tt['bias_ua'] + tt['divider_ua']:.1f} uA, over "
                          f"{targets.bias_max_ua} uA")
    name, value = worst(supply, "idd_ua")
    if value > targets.idd_code7_max_ua:
        raise SizingError(f"supply at code 7 is {value:.1f} uA at {name}, "
                          f"over the limit of {targets.idd_code7_max_ua} uA")


def lead_at(passives, corner, length):
    """Resistance of the 2 um wide lead rppd at a corner, none for 0 um."""
    return rppd(passives, corner, 2.0, length) if length > 0 else 0.0


def lead_resistor(passives, ohms):
    """Length of a 2 um wide rppd with the given resistance at tt."""
    length = max(0.5, rppd_length(passives, 2.0, ohms))
    return length, rppd(passives, "tt", 2.0, length)


def choose_capacitors(passives, targets, sizes, otas, names):
    """Unit counts of C1, C2 and the decoupling, and the lead resistor.

    The pick balances the margins of the f0 and Q rows against their
    limits, among the counts whose Q at code 4 stays within the aims at
    every corner and load. A coarse grid is searched first and then every
    count near its best.
    """
    unit_tt = passives.get("tt", "cmim_w10_l10")
    ota4 = otas[("tt", 4)]
    tried = {}

    def trial(c1, c2):
        if (c1, c2) in tried:
            return tried[(c1, c2)]
        sizes["c1_units"], sizes["c2_units"] = c1, c2
        # lead cancels the lag of G2 and G4 at code 4
        wanted = 2 * ota4["tau_ns"] * 1e-9 / ((c1 + c2) * unit_tt)
        length, ohms = lead_resistor(passives, wanted)
        sizes["lead_length_um"], sizes["lead_ohm"] = length, ohms
        sizes["decap_units"] = decap_units(targets, sizes, ota4, unit_tt)
        score = capacitor_score(passives, targets, sizes, otas, names)
        tried[(c1, c2)] = (score, c1, c2, length, ohms, sizes["decap_units"])
        return tried[(c1, c2)]

    step = targets.coarse_step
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
    if best is None:
        raise SizingError(f"no C1 and C2 up to 40 units each holds Q at "
                          f"code 4 within {targets.q_aim_low} to "
                          f"{targets.q_aim_high} and f0 within its limits")
    score, c1, c2, length, ohms, decap = best
    sizes.update(c1_units=c1, c2_units=c2, lead_length_um=length,
                 lead_ohm=ohms, decap_units=decap, f0_margin=score)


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
    """Least margin of the f0 and Q rows against their limits, or None
    where Q at code 4 leaves the aims."""
    margins = []
    for name in names:
        for loaded in (False, True):
            q = filter_at(passives, name, sizes, otas[(name, 4)], loaded)["q"]
            if not targets.q_aim_low <= q <= targets.q_aim_high:
                return None
            margins += [targets.q_max / q, q / targets.q_min]
    highest = max(filter_at(passives, name, sizes, otas[(name, 0)],
                            False)["f0_mhz"] for name in names)
    lowest = min(filter_at(passives, name, sizes, otas[(name, 7)],
                           True)["f0_mhz"] for name in names)
    margins += [targets.f0_code0_max_mhz / highest,
                lowest / targets.f0_code7_min_mhz]
    margin = min(margins)
    return margin if margin > 1 else None


def check_filter(targets, figures, names):
    """Predicted rows within the limits of the specification."""
    for loaded in (False, True):
        case = "loaded" if loaded else "unloaded"
        for name in names:
            q = figures[(name, loaded, 4)]["q"]
            if not targets.q_min <= q <= targets.q_max:
                raise SizingError(f"Q at code 4 is {q:.2f} at {name} "
                                  f"({case}), outside {targets.q_min} to "
                                  f"{targets.q_max}")
            f0 = figures[(name, loaded, 0)]["f0_mhz"]
            if f0 > targets.f0_code0_max_mhz:
                raise SizingError(f"f0 at code 0 is {f0:.3f} MHz at {name} "
                                  f"({case}), over "
                                  f"{targets.f0_code0_max_mhz} MHz")
            f7 = figures[(name, loaded, 7)]["f0_mhz"]
            if f7 < targets.f0_code7_min_mhz:
                raise SizingError(f"f0 at code 7 is {f7:.3f} MHz at {name} "
                                  f"({case}), under "
                                  f"{targets.f0_code7_min_mhz} MHz")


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


def check_lag(targets, lags, passives):
    """Excess phase at code 4 within budget at the cap bcs corners."""
    chosen = {name: lags[name] for name in bcs_corners(passives, list(lags))}
    name, value = worst(chosen, "total_deg")
    if value > targets.lag_max_deg:
        raise SizingError(f"OTA excess phase at code 4 is {value:.2f} deg at "
                          f"{name}, over {targets.lag_max_deg} deg")


def check_overdrive(targets, otas, names):
    """2 Id/gm of the unit pair at least veff_pair_cold_min everywhere."""
    values = {name: {"veff": otas[(name, 0)]["pair"]["veff"]}
              for name in names}
    name, value = worst(values, "veff", greatest=False)
    if value < targets.veff_pair_cold_min:
        raise SizingError(f"unit pair 2 Id/gm is {value:.3f} V at {name}, "
                          f"under {targets.veff_pair_cold_min} V")


def parked_level(targets, sizes, passives):
    """Split of every capacitor to vdd, and the parked level over vdd.

    C1 and C2 are split as near 0.6 as whole units allow, and the
    decoupling takes the rest, so the whole set comes as near 0.6 as one
    unit allows.
    """
    unit = passives.get("tt", "cmim_w10_l10")
    total = sizes["c1_units"] + sizes["c2_units"] + sizes["decap_units"]
    fraction = targets.vcm_fraction
    sizes["c1_vdd_units"] = round(sizes["c1_units"] * fraction)
    sizes["c2_vdd_units"] = round(sizes["c2_units"] * fraction)
    sizes["decap_vdd_units"] = (round(total * fraction)
                                - sizes["c1_vdd_units"]
                                - sizes["c2_vdd_units"])
    to_vdd = round(total * fraction)
    load = (targets.load_bp_vss_pf + targets.load_vcm_vss_pf) * 1e-12
    return {"unloaded": to_vdd / total,
            "loaded": to_vdd * unit / (total * unit + load)}


@dataclasses.dataclass
class Design:
    lags: dict
    park: dict
    otas: dict
    sizes: dict
    bias: dict
    supply: dict
    figures: dict
    targets: Targets
    table: object
    passives: object
    names: list
