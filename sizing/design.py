"""Sizing of bpf_biquad from the device tables."""

import dataclasses
import pathlib
import tomllib

from sizing import devices as dev
from sizing import extracted as ext
from sizing.budgets import (check_filter, check_lag, check_overdrive,
                            check_supply, worst)
from sizing import matching
from sizing.choice import (CODES, OTA_UNITS, active_units, check_span,
                           choose_pair, ota_unit, segments)
from sizing.errors import SizingError
from sizing.leaves import CANDIDATES, check_spread, choose_leaves
from sizing.tuning import (bcs_corners, choose_capacitors, excess_phase,
                           filter_at, ideal_loop, parked_level)

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bpf_biquad.limits.toml"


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
    q_aim_low: float = 2.15
    q_aim_high: float = 3.75
    f0_code0_target_mhz: float = 1.45
    f0_code7_target_mhz: float = 3.12
    veff_pair: float = 0.30
    veff_pair_cold_min: float = 0.18
    veff_tolerance: float = 0.01
    veff_mirror_max: float = 0.30
    veff_tail_max: float = 0.35
    veff_core_mirror_max: float = 0.30
    idd_code7_tt_max_ua: float = 150.0
    idd_code7_max_ua: float = 300.0
    bias_max_ua: float = 25.0
    divider_ua: float = 15.0
    lag_max_deg: float = 1.5
    vcm_fraction: float = 0.6
    vcm_q_rise_max: float = 0.15
    core_units: int = 2
    core_ratio: int = 4
    ref_ratio: int = 2
    load_bp_vss_pf: float = 0.5
    load_bp_vcm_pf: float = 0.1
    load_vcm_vss_pf: float = 1.0
    wiring_ff: float = 50.0
    coarse_step: int = 4
    spread_f0_aim: float = 0.015
    spread_shares: dict = dataclasses.field(default_factory=lambda: {
        "core devices": 0.0055, "core mirror": 0.0055, "reference": 0.0055,
        "tail segments": 0.003, "pmos mirrors": 0.008,
        "nmos mirror": 0.006})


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


# the whole sizing

def size(table=None, passives=None, targets=None, corner_list=None,
         mismatch=None, extracted=None):
    """Size the biquad and predict its figures at every corner."""
    table = table or dev.DeviceTable()
    passives = passives or dev.PassiveTable()
    mismatch = mismatch or dev.MismatchTable()
    extracted = extracted or ext.ExtractedTable()
    targets = targets or limits_targets()
    corner_list = corner_list or corners()
    names = [c["name"] for c in corner_list]
    vdd = {c["name"]: c["vdd"] for c in corner_list}
    if "tt" not in vdd:
        raise SizingError("the corners hold no tt")
    pair_leaves = [leaf for leaf, (kind, width, _) in table.geometry.items()
                   if kind == "n" and width < 0.2]
    needed = set(pair_leaves)
    for leaves in CANDIDATES.values():
        needed.update(leaves)
    table.require(names, sorted(needed))
    extracted.require(names)

    sizes = {"vdd": vdd, "vcm_fraction": targets.vcm_fraction,
             "wiring_ff": ext.route_wiring_ff(targets.wiring_ff),
             "wiring_allowance_ff": targets.wiring_ff,
             "array_wiring_ff": ext.array_wiring_ff(extracted, passives),
             "loads_pf": {"bp_vss": targets.load_bp_vss_pf,
                          "bp_vcm": targets.load_bp_vcm_pf,
                          "vcm_vss": targets.load_vcm_vss_pf}}

    # segments and pair
    sizes["segments"] = segments(targets)
    leaf, tail, budget = choose_pair(table, targets, sizes["segments"],
                                     vdd["tt"], pair_leaves)
    sizes["pair_leaf"] = leaf
    sizes["tail_budget_ua"] = budget

    # leaves for matching, then the bias and load mirrors they give
    bias = choose_leaves(table, passives, mismatch, targets, sizes, names,
                         tail)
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
    schematic = {(name, code): ota_unit(table, name, sizes,
                                        bias[name]["tail_ua"], code)
                 for name in names for code in CODES}

    # extracted lag, inputs and output wiring on the model's unit
    otas = {(name, code): ext.unit(unit, extracted, name, code,
                                   ext.input_ff(schematic[(name, 4)]))
            for (name, code), unit in schematic.items()}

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

    # mismatch and noise at code 4
    spread = matching.spread(mismatch, table, passives, sizes, bias)
    check_spread(targets, spread)
    noise = matching.noise(table, sizes, bias,
                           figures[("tt", True, matching.CODE)]["f0_mhz"])

    return Design(lags=lags, park=park, otas=otas, sizes=sizes, bias=bias,
                  spread=spread, noise=noise, mismatch=mismatch,
                  supply=supply, figures=figures,
                  targets=targets, table=table, passives=passives,
                  names=names)


@dataclasses.dataclass
class Design:
    spread: dict
    noise: dict
    mismatch: object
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
