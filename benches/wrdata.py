"""ngspice wrdata files for the bench scripts."""

import os
import pathlib
import sys


class BenchError(Exception):
    """A waveform or table file that can't be read."""


def read_columns(path, header, least):
    """Rows of a wrdata file with the given header, first column rising."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise BenchError(f"{path.name}: header is not '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise BenchError(f"{path.name}: line {number} has {len(fields)} "
                             f"fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name}: line {number} is not numeric")
        if rows and row[0] <= rows[-1][0]:
            raise BenchError(f"{path.name}: {header[0]} does not rise at "
                             f"line {number}")
        rows.append(row)
    if len(rows) < least:
        raise BenchError(f"{path.name}: {len(rows)} points")
    return rows


def read_wave(path):
    """Times and values of a wrdata file of one vector named x."""
    rows = read_columns(path, ["time", "x"], 10)
    return [row[0] for row in rows], [row[1] for row in rows]


def run_post(name, figures):
    """Print the figures of the run in SIGNOFF_DIR; 1 on a broken file."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out, log = figures(folder)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in log + out:
        print(line)
    return 0
