"""Tables of bench and fault times from runtimes.py files."""

import argparse
import csv
import pathlib
import re
import sys

COLUMNS = ["program", "folder", "start_s", "wall_s", "cpu_s"]
FOLDER = re.compile(r"^[^/]+/(?:faults/(?P<fault>[^/]+)/run/)?spec/"
                    r"(?P<bench>[^/]+)/(?P<corner>[^/]+)$")


class TableError(Exception):
    """A runtimes file that can't be read."""


def load(path):
    """ngspice runs of one file as {(group, bench, corner): (cpu, wall)}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path}: columns are not {','.join(COLUMNS)}")
        runs = {}
        for number, row in enumerate(reader, start=2):
            if row["program"] != "ngspice":
                continue
            match = FOLDER.match(row["folder"] or "")
            if not match:
                raise TableError(f"{path}: line {number}: folder "
                                 f"{row['folder']!r} is no bench run")
            try:
                cpu, wall = float(row["cpu_s"]), float(row["wall_s"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number}: times are not "
                                 f"numbers")
            key = (match["fault"] or "spec", match["bench"], match["corner"])
            if key in runs:
                raise TableError(f"{path}: line {number}: {key} twice")
            runs[key] = (cpu, wall)
    if not runs:
        raise TableError(f"{path}: no ngspice run")
    return runs


def totals(runs):
    """CPU and wall seconds summed over the corners of each group and
    bench."""
    summed = {}
    for (group, bench, _), (cpu, wall) in runs.items():
        old = summed.get((group, bench), (0.0, 0.0))
        summed[(group, bench)] = (old[0] + cpu, old[1] + wall)
    return summed


def markdown(columns, labels):
    """Head of a table with CPU and wall columns for each label."""
    head = "| " + " | ".join(columns)
    for label in labels:
        head += f" | CPU s, {label} | wall s, {label}"
    lines = [head + " |", "|" + "---|" * (len(columns) + 2 * len(labels))]
    return lines


def tables(files):
    """Markdown lines of the per-run and summed tables of labelled files."""
    labels = list(files)
    loaded = {label: load(path) for label, path in files.items()}
    keys = sorted({key for runs in loaded.values() for key in runs},
                  key=lambda k: (k[0] != "spec", k))
    summed = {label: totals(runs) for label, runs in loaded.items()}
    sums = sorted({key for runs in summed.values() for key in runs},
                  key=lambda k: (k[0] != "spec", k))

    lines = markdown(["run", "bench"], labels)
    for key in sums:
        cells = [f"{summed[label][key][i]:.0f}" if key in summed[label]
                 else "-" for label in labels for i in (0, 1)]
        lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(cells) + " |")
    lines.append("")
    lines += markdown(["run", "bench", "corner"], labels)
    for key in keys:
        cells = [f"{loaded[label][key][i]:.1f}" if key in loaded[label]
                 else "-" for label in labels for i in (0, 1)]
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | "
                     + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="LABEL=FILE")
    args = parser.parse_args()
    files = {}
    for item in args.files:
        label, _, path = item.partition("=")
        if not label or not path:
            parser.error(f"{item!r} is not LABEL=FILE")
        files[label] = path
    try:
        print("\n".join(tables(files)))
    except TableError as error:
        print(f"runtime_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
