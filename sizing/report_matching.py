"""Matching and noise section of the sizing report."""

from sizing import leaves
from sizing.matching import CODE

# plan budget of each part of sigma(f0)/f0 at code 4
PLAN = {"common": 0.010, "unit": 0.010, "capacitors": 0.002, "total": 0.015}
LEAF_KEY = {"core devices": "core_leaf", "core mirror": "core_mirror_leaf",
            "reference": "tail_leaf", "tail segments": "tail_leaf",
            "pmos mirrors": "mirror_p_leaf", "nmos mirror": "mirror_n_leaf",
            "pair": "pair_leaf"}


def percent(value):
    return f"{value * 100:.2f} %"


def matching_lines(sized, table_lines):
    spread, noise, sizes = sized.spread, sized.noise, sized.sizes
    targets = sized.targets
    out = ["## Matching and noise", "",
           f"The mismatch estimate takes the kit's coefficients from "
           f"sizing/data/mismatch.csv (`make mismatch`). One device has "
           f"sigma(vth) = A / sqrt(W L), a current factor sigma of "
           f"B / sqrt(W L), and a width and length error per instance. A "
           f"mirror's current error is gm/Id times the threshold difference "
           f"plus the current-factor difference, and a load mirror's gain "
           f"error takes d ln(gm) / d vgs from the device table in place of "
           f"gm/Id. The common part moves every tail current together and "
           f"reaches f0 through the pair's d ln(gm) / d ln(Id) of "
           f"{spread['alpha']:.2f}. The part of one OTA unit divides by "
           f"sqrt(6), because G2 and G4 each average three units.", ""]

    # parts of the f0 spread
    rows = []
    for name, value in spread["common_parts"].items():
        share = targets.spread_shares.get(name)
        rows.append(("common", name, sizes.get(LEAF_KEY.get(name), "rppd"),
                     percent(value), percent(share) if share else ""))
    for name, value in spread["unit_parts"].items():
        share = targets.spread_shares.get(name)
        rows.append(("OTA unit", name, sizes[LEAF_KEY[name]],
                     percent(value), percent(share) if share else ""))
    rows.append(("capacitors", "C1 and C2", "cmim_w10_l10",
                 percent(spread["capacitors"]), ""))
    out += table_lines(("part", "group", "leaf", f"sigma(f0)/f0 at code {CODE}",
                        "share"), rows)
    common = spread["alpha"] * spread["common"]
    unit = spread["unit"] / 6 ** 0.5
    if "core resistor" not in spread["common_parts"]:
        out += ["", "The core resistor is left out: the mismatch table "
                "holds the kit's MOS and cap_cmim terms only, and the "
                "kit's rppd mismatch lives inside its r3_cmc model."]
    out += ["", "Each group takes the shortest leaf of "
            "sizing/leaves.py whose part is within its share, or the "
            "longest where none is. The parts add in power:", ""]
    out += table_lines(("part", "plan budget", "sized"), (
        ("common", percent(PLAN["common"]), percent(common)),
        ("per OTA unit, after averaging", percent(PLAN["unit"]),
         percent(unit)),
        ("C1 and C2", percent(PLAN["capacitors"]),
         percent(spread["capacitors"])),
        ("sigma(f0)/f0 at code 4", f"{percent(PLAN['total'])} aim, 2 % row",
         percent(spread["f0"])),
        ("sigma(Q)/Q at code 4", "", percent(spread["q"]))))

    # three sigma on the f0 and Q rows
    margins = leaves.mismatch_margins(targets, sized.figures, sized.names,
                                      spread)
    rows = []
    for row, (corner, value, shifted, limit) in margins.items():
        rows.append((row, corner, f"{value:.3f}", f"{shifted:.3f}",
                     f"{limit:g}"))
    out += ["", "Each f0 and Q row at its worst corner, moved by 3 sigma "
            "of mismatch:", ""]
    out += table_lines(("row", "worst corner", "predicted", "with 3 sigma",
                        "limit"), rows)

    # noise
    shares = noise["shares"]
    out += ["", f"The noise estimate counts channel thermal noise "
            f"(4 k T gamma gm, gamma = 2/3) of the pair and of the six "
            f"load-mirror devices of every OTA unit at code {CODE}, "
            f"referred to the input and integrated from f0/2 to 2 f0 as "
            f"vn_in_uvrms is. Flicker noise and the excess noise of the "
            f"kit's model are not counted, so the noise bench reads "
            f"higher.", ""]
    out += table_lines(("group", "gm of one OTA unit (uS)", "share"), [
        (name, f"{noise['gm_us'][name]:.1f}", f"{shares[name] * 100:.0f} %")
        for name in shares])
    out += ["", f"The estimate is {noise['vn_in_uvrms']:.0f} uVrms against "
            f"the 250 uVrms stretch row.", ""]
    return out
