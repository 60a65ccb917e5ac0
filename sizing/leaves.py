"""Leaf choice of the bias and mirrors for matching."""

from sizing import matching
from sizing.choice import (active_units, core_resistance, corner_bias,
                           even_fingers)
from sizing.errors import SizingError

# candidate leaves of each device group, shortest first
CANDIDATES = {
    "core": ("hvn_w0p15_l5p00", "hvn_w0p15_l10p0"),
    "core_mirror": ("hvp_w0p50_l1p00", "hvp_w1p00_l2p00", "hvp_w1p00_l4p00",
                    "hvp_w1p00_l8p00"),
    "tail": ("hvn_w0p50_l1p00", "hvn_w1p00_l4p00", "hvn_w1p00_l8p00"),
    "mirror_n": ("hvn_w0p50_l0p50", "hvn_w0p50_l1p00", "hvn_w0p50_l1p50"),
    "mirror_p": ("hvp_w0p50_l0p50", "hvp_w0p50_l0p70"),
}

# the group whose leaf sets each part of the f0 spread
GROUP = {"core devices": "core", "core mirror": "core_mirror",
         "reference": "tail", "tail segments": "tail",
         "pmos mirrors": "mirror_p", "nmos mirror": "mirror_n"}


def bias_sizes(table, passives, targets, sizes, names, tail, pick):
    """Fingers, core resistor and bias per corner for one leaf choice."""
    vdd = sizes["vdd"]["tt"]
    sizes["core_units"] = targets.core_units
    sizes["core_leaf"] = pick["core"]
    sizes["core_fingers1"] = 4 * targets.core_units
    sizes["core_fingers2"] = targets.core_ratio * sizes["core_fingers1"]

    # tail, reference and core mirror
    sizes["tail_leaf"] = pick["tail"]
    fingers, _ = even_fingers(table, "tt", pick["tail"], tail,
                              targets.veff_tail_max)
    sizes["tail_fingers_per_unit"] = fingers
    sizes["ref_ratio"] = targets.ref_ratio
    sizes["ref_fingers"] = fingers * targets.core_units * targets.ref_ratio
    # core mirror in steps of four, so that P1 and P2 each hold an even
    # number of drain slots and both centre in the shared row
    sizes["core_mirror_leaf"] = pick["core_mirror"]
    sizes["core_mirror_fingers"], _ = even_fingers(
        table, "tt", pick["core_mirror"], targets.core_units * tail,
        targets.veff_core_mirror_max, step=4)

    # core resistor for the tail current
    wanted, units, length = core_resistance(table, passives, sizes, tail, vdd)
    sizes["core_r_wanted_ohm"] = wanted
    sizes["core_r_units"] = units
    sizes["core_r_length_um"] = length
    bias = {name: corner_bias(table, passives, name, sizes) for name in names}

    # load mirrors at the code 7 current
    side7 = active_units(sizes["segments"], 7) * bias["tt"]["tail_ua"] / 2
    for kind in ("p", "n"):
        leaf = pick[f"mirror_{kind}"]
        count, _ = even_fingers(table, "tt", leaf, side7,
                                targets.veff_mirror_max)
        sizes[f"mirror_{kind}_leaf"] = leaf
        sizes[f"mirror_{kind}_fingers"] = count
    return bias


def over_share(targets, spread):
    """Groups whose part of sigma(f0)/f0 is over its share."""
    parts = {**spread["common_parts"], **spread["unit_parts"]}
    over = []
    for name, value in parts.items():
        if name in GROUP and value > targets.spread_shares[name]:
            over.append(GROUP[name])
    return list(dict.fromkeys(over))


def choose_leaves(table, passives, mismatch, targets, sizes, names, tail):
    """Shortest leaf of each group whose part of the f0 spread is within
    its share; a group with no such leaf keeps its longest. Returns the
    bias per corner of the leaves chosen."""
    pick = {group: 0 for group in CANDIDATES}
    sizes.setdefault("c1_units", 20)
    sizes.setdefault("c2_units", 20)
    rounds = sum(len(leaves) for leaves in CANDIDATES.values())
    for _ in range(rounds):
        leaves = {group: CANDIDATES[group][index]
                  for group, index in pick.items()}
        bias = bias_sizes(table, passives, targets, sizes, names, tail,
                          leaves)
        spread = matching.spread(mismatch, table, passives, sizes, bias)
        moved = False
        for group in over_share(targets, spread):
            if pick[group] + 1 < len(CANDIDATES[group]):
                pick[group] += 1
                moved = True
        if not moved:
            break
    return bias


def check_spread(targets, spread):
    """Predicted sigma(f0)/f0 at code 4 within the aim."""
    if spread["f0"] > targets.spread_f0_aim:
        parts = {**spread["common_parts"], **spread["unit_parts"]}
        largest = max(parts, key=parts.get)
        raise SizingError(
            f"predicted sigma(f0)/f0 at code 4 is {spread['f0']:.2%}, over "
            f"the aim of {targets.spread_f0_aim:.1%}; the largest part is "
            f"{largest} at {parts[largest]:.2%}")


def mismatch_margins(targets, figures, names, spread):
    """Worst corner of each f0 and Q row with 3 sigma of mismatch."""
    f0_sigma, q_sigma = spread["f0"], spread["q"]
    rows = {}
    values = {name: figures[(name, False, 0)]["f0_mhz"] for name in names}
    name = max(values, key=values.get)
    rows["f0_code0"] = (name, values[name], values[name] * (1 + 3 * f0_sigma),
                        targets.f0_code0_max_mhz)
    values = {name: figures[(name, True, 7)]["f0_mhz"] for name in names}
    name = min(values, key=values.get)
    rows["f0_code7"] = (name, values[name], values[name] * (1 - 3 * f0_sigma),
                        targets.f0_code7_min_mhz)
    values = {(name, loaded): figures[(name, loaded, 4)]["q"]
              for name in names for loaded in (False, True)}
    high = max(values, key=values.get)
    rows["q_high"] = (high[0], values[high], values[high] * (1 + 3 * q_sigma),
                      targets.q_max)
    low = min(values, key=values.get)
    rows["q_low"] = (low[0], values[low], values[low] * (1 - 3 * q_sigma),
                     targets.q_min)
    return rows


def check_margins(rows):
    """Every f0 and Q row holds with 3 sigma of mismatch."""
    for row, (name, value, shifted, limit) in rows.items():
        failing = (shifted > limit if row in ("f0_code0", "q_high")
                   else shifted < limit)
        if failing:
            raise SizingError(f"{row}: {value:.3f} at {name} moves to "
                              f"{shifted:.3f} with 3 sigma of mismatch, past "
                              f"the limit of {limit}")
