"""OTA unit, extracted against schematic."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cell_compare  # noqa: E402
import ota_check  # noqa: E402
import ota_run  # noqa: E402

FIGURES = ota_run.FIGURES + [f"wire_{net}_ff" for net in ota_run.WIRED]
corners = cell_compare.corners

# Verdicts known to fail, printed as misses that do not fail the run
LISTED_MISSES = {
    "lag": "the sizing's poles lack the cascode nodes and read the "
           "schematic's own lag 0.9 degree low (design review O2)",
    "lag_increment": "the cascode nodes carry 9 to 14 fF of wiring each, "
                     "which the sizing's poles lack (design review O2)",
}


def verdicts(extracted, schematic):
    """Each verdict at tt, code 4: (name, passed, message)."""
    gm = ota_check.compare(extracted["gm_code4_us"], schematic["gm_code4_us"],
                           ota_check.GM_BOUND)

    # Sizing's poles with the extracted wiring on the mirror nodes
    wiring = {net: extracted[f"wire_{net}_ff"] for net in ("dp", "dm", "x")}
    model = ota_check.predicted("tt", 4, wiring)
    expected = model["lag_deg"] + model["pair_lag_deg"]
    lag = ota_check.within(extracted["lag_code4_deg"], expected,
                           ota_check.LAG_BOUND_DEG)

    # The schematic's lag with the wiring's share of the sizing's poles
    bare = ota_check.predicted("tt", 4)
    added = schematic["lag_code4_deg"] + model["lag_deg"] - bare["lag_deg"]
    increment = ota_check.within(extracted["lag_code4_deg"], added,
                                 ota_check.LAG_BOUND_DEG)
    return [("gm", *gm), ("lag", *lag), ("lag_increment", *increment)]


def main(argv=None):
    return cell_compare.main("ota", FIGURES, verdicts, argv, LISTED_MISSES)


if __name__ == "__main__":
    sys.exit(main())
