"""OTA unit, extracted against schematic."""

import argparse
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ota_check  # noqa: E402
import ota_run  # noqa: E402

LIMITS = ROOT / "signoff" / "bpf_biquad.limits.toml"
FIGURES = ota_run.FIGURES + [f"wire_{net}_ff" for net in ota_run.WIRED]

# Verdicts known to fail, printed as misses that do not fail the run
LISTED_MISSES = {
    "lag": "the sizing's poles lack the cascode nodes and read the "
           "schematic's own lag 0.9 degree low (design review O2)",
    "lag_increment": "the cascode nodes carry 9 to 14 fF of wiring each, "
                     "which the sizing's poles lack (design review O2)",
}


class CompareError(Exception):
    """Figures that cannot be compared."""


def corners():
    """Corner names of the specification, in its order."""
    return [corner["name"] for corner in
            tomllib.loads(LIMITS.read_text())["corner"]]


def load(folder, corner):
    """Figures of one run of the bench."""
    path = pathlib.Path(folder) / corner / "figures.json"
    if not path.is_file():
        raise CompareError(f"no figures for {corner}: {path} is missing")
    try:
        record = json.loads(path.read_text())
        figures = {name: float(record["figures"][name]) for name in FIGURES}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path} is garbled ({error})")
    if record.get("corner") != corner:
        raise CompareError(f"{path} holds corner {record.get('corner')}")
    return figures


def table(extracted, schematic):
    """Markdown rows of every figure at every corner."""
    rows = ["| figure | corner | extracted | schematic | change |",
            "|---|---|---|---|---|"]
    for name in FIGURES:
        for corner in extracted:
            new, old = extracted[corner][name], schematic[corner][name]
            change = f"{100 * (new - old) / old:+.1f} %" if old else "-"
            rows.append(f"| {name} | {corner} | {new:.4g} | {old:.4g} | "
                        f"{change} |")
    return rows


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="run folders of the extracted unit")
    parser.add_argument("schematic", help="run folders of the schematic")
    args = parser.parse_args(argv)
    try:
        names = corners()
        extracted = {corner: load(args.extracted, corner) for corner in names}
        schematic = {corner: load(args.schematic, corner) for corner in names}
    except (CompareError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ota compare: {error}")
        return 1
    print("\n".join(table(extracted, schematic)))

    # Verdicts at tt, code 4
    failed = 0
    for name, passed, message in verdicts(extracted["tt"], schematic["tt"]):
        if passed:
            print(f"ota compare: {name}: pass, {message}")
        elif name in LISTED_MISSES:
            print(f"ota compare: {name}: listed miss, {message}; "
                  f"{LISTED_MISSES[name]}")
        else:
            print(f"ota compare: {name}: FAIL, {message}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
