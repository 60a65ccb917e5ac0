"""Cell bench, extracted against schematic."""

import argparse
import json
import math
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bpf_biquad.limits.toml"


class CompareError(Exception):
    """Figures that cannot be compared."""


def corners():
    """Corner names of the specification, in its order."""
    return [corner["name"] for corner in
            tomllib.loads(LIMITS.read_text())["corner"]]


def load(folder, corner, names):
    """Named figures of one run of a bench."""
    path = pathlib.Path(folder) / corner / "figures.json"
    if not path.is_file():
        raise CompareError(f"no figures for {corner}: {path} is missing")
    try:
        record = json.loads(path.read_text())
        figures = {name: float(record["figures"][name]) for name in names}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path} is garbled ({error})")
    if record.get("corner") != corner:
        raise CompareError(f"{path} holds corner {record.get('corner')}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise CompareError(f"{path} has no value for {', '.join(bad)}")
    return figures


def table(extracted, schematic, names):
    """Markdown rows of every figure at every corner."""
    rows = ["| figure | corner | extracted | schematic | difference |",
            "|---|---|---|---|---|"]
    for name in names:
        for corner in extracted:
            new, old = extracted[corner][name], schematic[corner][name]
            rows.append(f"| {name} | {corner} | {new:.5g} | {old:.5g} | "
                        f"{new - old:+.3g} |")
    return rows


def main(bench, names, verdicts, argv=None, misses=None):
    """Compare two folders of runs, judging the figures at tt; a verdict
    named in misses is printed as a listed miss and fails nothing."""
    misses = misses or {}
    parser = argparse.ArgumentParser(
        description=f"{bench} bench, extracted against schematic")
    parser.add_argument("extracted", help="run folders of the extracted cell")
    parser.add_argument("schematic", help="run folders of the schematic")
    args = parser.parse_args(argv)
    try:
        found = corners()
        extracted = {corner: load(args.extracted, corner, names)
                     for corner in found}
        schematic = {corner: load(args.schematic, corner, names)
                     for corner in found}
    except (CompareError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"{bench} compare: {error}")
        return 1
    print("\n".join(table(extracted, schematic, names)))

    # judge at tt
    failed = 0
    for name, passed, message in verdicts(extracted["tt"], schematic["tt"]):
        if passed:
            print(f"{bench} compare: {name}: pass, {message}")
        elif name in misses:
            print(f"{bench} compare: {name}: listed miss, {message}; "
                  f"{misses[name]}")
        else:
            print(f"{bench} compare: {name}: FAIL, {message}")
            failed += 1
    return 1 if failed else 0
