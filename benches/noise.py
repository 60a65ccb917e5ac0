"""Input-referred noise and its share by device group."""

import math
import pathlib
import sys

from wrdata import BenchError, run_post

GROUPS = ("pair", "tail", "pmos_mirror", "nmos_mirror", "bias", "other")
LEAST_SUM = 0.98
MOST_SUM = 1.02
EDGE = 1.03

# value on the failing side of the row, for a run with no peak
NO_NOISE = 1e6


def read_raw(path):
    """Names and values of a one-point ASCII raw file, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    lines = path.read_text().splitlines()

    # read the header
    count = points = None
    for number, line in enumerate(lines, start=1):
        key, _, value = line.partition(":")
        if key == "No. Variables":
            count = int(value) if value.strip().isdigit() else None
        elif key == "No. Points":
            points = value.strip()
        elif key == "Variables":
            start = number
            break
    else:
        raise BenchError(f"{path.name}: no line 'Variables:'")
    if count is None or points != "1":
        raise BenchError(f"{path.name}: expected a count of variables and "
                         f"one point")

    # read the variables, one a line as index, name and type
    # Split at tabs only, because the rppd noise sources have names such as
    # nr1_body thermal noise.
    names = []
    for offset, line in enumerate(lines[start:start + count]):
        fields = line.strip().split("\t")
        if len(fields) != 3 or fields[0] != str(offset):
            raise BenchError(f"{path.name}: line {start + offset + 1} is not "
                             f"variable {offset}")
        name = fields[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count or lines[start + count:start + count + 1] != \
            ["Values:"]:
        raise BenchError(f"{path.name}: {len(names)} variables, then no "
                         f"'Values:' after {count}")

    # read the values, the first behind the point's index
    first = start + count + 1
    fields = [line.split() for line in lines[first:] if line.strip()]
    if len(fields) != count or not fields or fields[0][:1] != ["0"]:
        raise BenchError(f"{path.name}: {len(fields)} values for {count} "
                         f"variables")
    fields[0] = fields[0][1:]
    values = []
    for offset, row in enumerate(fields):
        try:
            value, = [float(field) for field in row]
        except ValueError:
            raise BenchError(f"{path.name}: value {offset} ({names[offset]}) "
                             f"is not one number")
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{path.name}: {names[offset]} is {value}")
        values.append(value)
    return list(zip(names, values))


def read_peak(path):
    """f0, the gain there, and the coarse peak with its sweep."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    try:
        f0, gain, coarse, low, high = (float(field)
                                       for field in path.read_text().split())
    except ValueError:
        raise BenchError(f"{path.name}: expected f0, gain and the coarse "
                         f"sweep")
    return {"f0": f0, "gain": gain, "coarse": coarse, "low": low,
            "high": high}


def device_totals(entries, prefix="inoise_total_"):
    """Each device's own total entry, without its entries by noise kind.

    An entry by kind is the device's total name followed by _ and the kind
    (_flicker, _idid, _thermal), so every entry that extends another one
    in this way is left out.
    """
    named = {}
    for name, value in entries:
        if name.startswith(prefix):
            named.setdefault(name[len(prefix):], []).append(value)
    totals = []
    for device, values in named.items():
        head = device
        while "_" in head:
            head = head.rsplit("_", 1)[0]
            if head in named:
                break
        else:
            if len(values) > 1:
                raise BenchError(f"device {device} has {len(values)} totals")
            totals.append((device, values[0]))
    return totals


def groups(totals):
    """Power of every group, from the device totals."""
    paths = {device: device.split(".")[1:-1] for device, _ in totals}

    # find the OTA units, the instances that hold an xpair
    units = {tuple(path[:path.index("xpair")]) for path in paths.values()
             if "xpair" in path}

    power = dict.fromkeys(GROUPS, 0.0)
    for device, value in totals:
        path, inner = paths[device], device.rsplit(".", 1)[-1]
        found = next((name for name in ("pair", "tail", "bias")
                      if f"x{name}" in path), "other")
        if found == "other" and path and tuple(path[:-1]) in units:
            if path[-1].startswith("xp") and inner.endswith("pmos"):
                found = "pmos_mirror"
            elif path[-1].startswith("xn") and inner.endswith("nmos"):
                found = "nmos_mirror"
        power[found] += value * value
    return power


def figures(folder):
    """Lines of name = value, and log lines, for the run in folder."""
    folder = pathlib.Path(folder)
    peak = read_peak(folder / "noise_peak")
    entries = read_raw(folder / "noise2.raw")
    named = dict(entries)
    for name in ("inoise_total", "onoise_total"):
        if name not in named:
            raise BenchError(f"noise2.raw: no entry {name}")
    total = named["inoise_total"]
    totals = device_totals(entries)
    if not totals:
        raise BenchError("noise2.raw: no entries inoise_total_<device>")

    # check that the groups add up to the total in power
    power = groups(totals)
    added = sum(power.values()) / total ** 2 if total > 0 else math.inf
    if not LEAST_SUM <= added <= MOST_SUM:
        raise BenchError(f"noise2.raw: the {len(totals)} device totals add "
                         f"to {100 * added:.2f} % of inoise_total in power, "
                         f"outside {100 * LEAST_SUM:.0f} to "
                         f"{100 * MOST_SUM:.0f} %")

    log = [f"noise: f0 {peak['f0'] / 1e6:.4f} MHz, {len(totals)} devices "
           f"add to {100 * added:.2f} % of inoise_total"]
    vn_in = total * 1e6
    if not (peak["low"] * EDGE <= peak["coarse"] <= peak["high"] / EDGE
            and peak["gain"] > 0):
        log.append(f"noise: no peak inside the AC sweep from "
                   f"{peak['low'] / 1e6:.4g} to {peak['high'] / 1e6:.4g} MHz; "
                   f"vn_in_uvrms takes its failing value")
        vn_in = NO_NOISE

    out = [f"vn_in_uvrms = {vn_in:.5g}",
           f"vn_out_uvrms = {named['onoise_total'] * 1e6:.5g}",
           f"f0_mhz = {peak['f0'] / 1e6:.5g}",
           f"gain_f0 = {peak['gain']:.5g}"]
    out += [f"share_{name}_pct = {100 * power[name] / total ** 2:.4g}"
            for name in GROUPS]
    return out, log


if __name__ == "__main__":
    sys.exit(run_post("noise", figures))
