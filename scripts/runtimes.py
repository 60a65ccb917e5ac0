"""Wall and CPU time of every simulator run under a command."""

import argparse
import csv
import os
import pathlib
import subprocess
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
WATCHED = ("ngspice", "python3")


class StatError(Exception):
    """A /proc stat line that can't be read."""


def parse_stat(text):
    """Command name, start tick and CPU ticks of one /proc/PID/stat line."""
    open_at, close_at = text.find("("), text.rfind(")")
    if open_at < 0 or close_at < open_at:
        raise StatError(f"no command name in {text[:60]!r}")
    name = text[open_at + 1:close_at]
    fields = text[close_at + 2:].split()
    if len(fields) < 20:
        raise StatError(f"{len(fields)} fields after the name of {name!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
        start = int(fields[19])
    except ValueError:
        raise StatError(f"times of {name!r} are not numbers")
    return name, start, user + system


def run_folder(folder, root):
    """Part of folder under root/build/signoff, or None outside it."""
    try:
        return str(pathlib.Path(folder).relative_to(root / "build" / "signoff"))
    except ValueError:
        return None


def sample(root, runs, uptime):
    """Add the watched processes running now; return how many run."""
    running = 0
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = pathlib.Path(entry.path, "stat").read_text()
            folder = os.readlink(pathlib.Path(entry.path, "cwd"))
        except OSError:
            continue
        name, start, ticks = parse_stat(stat)
        if name not in WATCHED:
            continue
        where = run_folder(folder, root)
        if where is None:
            continue
        if name == "ngspice":
            running += 1
        key = (int(entry.name), start)
        record = runs.setdefault(key, {"name": name, "folder": where,
                                       "start": start / TICK, "cpu": 0.0})
        record["cpu"] = ticks / TICK
        record["last"] = uptime
    return running


def uptime_now():
    return float(pathlib.Path("/proc/uptime").read_text().split()[0])


def summary_rows(runs):
    """One row per run, in order of start."""
    rows = []
    for record in sorted(runs.values(), key=lambda r: r["start"]):
        rows.append({"program": record["name"], "folder": record["folder"],
                     "start_s": record["start"],
                     "wall_s": max(record["last"] - record["start"], 0.0),
                     "cpu_s": record["cpu"]})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="CSV of the runs")
    parser.add_argument("--every", type=float, default=0.2,
                        help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    root = pathlib.Path.cwd().resolve()

    # run the command and sample its runs
    runs, counts = {}, {}
    begin = uptime_now()
    child = subprocess.Popen(command)
    try:
        while child.poll() is None:
            running = sample(root, runs, uptime_now())
            counts[running] = counts.get(running, 0) + 1
            time.sleep(args.every)
    except BaseException:
        child.terminate()
        raise
    took = uptime_now() - begin

    # write runs and concurrency
    rows = summary_rows(runs)
    for row in rows:
        row["start_s"] = round(row["start_s"] - begin, 2)
        row["wall_s"] = round(row["wall_s"], 2)
        row["cpu_s"] = round(row["cpu_s"], 2)
    with open(args.out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["program", "folder", "start_s",
                                         "wall_s", "cpu_s"])
        writer.writeheader()
        writer.writerows(rows)
    total = sum(counts.values()) or 1
    print(f"runtimes: {len(rows)} runs in {took:.0f} s, written to {args.out}")
    for running in sorted(counts):
        print(f"runtimes: {running} ngspice at once in "
              f"{100 * counts[running] / total:.1f} % of samples")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
