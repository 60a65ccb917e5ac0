"""Checks of bpf_biquad against its budgets."""

from sizing.errors import SizingError
from sizing.tuning import bcs_corners


def worst(values, key, greatest=True):
    """Name and value of the corner with the greatest (or least) figure."""
    if not values:
        raise SizingError(f"no corner gives {key}")
    pick = max if greatest else min
    name = pick(values, key=lambda corner: values[corner][key])
    return name, values[name][key]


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
