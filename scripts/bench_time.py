"""Share of a signoff spec run's wall time spent on some benches."""

import argparse
import pathlib
import sys


class TimeError(Exception):
    """A run folder whose time can't be read."""


def run_seconds(folder):
    """Seconds from a run's deck to its last log, from the file times."""
    folder = pathlib.Path(folder)
    deck = folder / "run.sp"
    logs = [folder / name for name in ("run.log", "post.log")
            if (folder / name).is_file()]
    if not deck.is_file() or not any(log.name == "run.log" for log in logs):
        raise TimeError(f"{folder}: no run.sp and run.log")
    seconds = max(log.stat().st_mtime for log in logs) - deck.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{folder}: log older than its deck")
    return seconds


def bench_seconds(spec, benches, jobs):
    """Run time of the benches' folders, shared out over jobs at once."""
    if jobs < 1:
        raise TimeError(f"{jobs} jobs at once")
    total, count = 0.0, 0
    for bench in benches:
        folders = sorted(path for path in (pathlib.Path(spec) / bench).glob("*")
                         if path.is_dir())
        if not folders:
            raise TimeError(f"{spec}/{bench}: no run folders")
        for folder in folders:
            total += run_seconds(folder)
            count += 1
    return total / jobs, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="signoff's spec folder of one run")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, required=True,
                        help="ngspice runs that signoff ran at once")
    args = parser.parse_args()
    try:
        seconds, count = bench_seconds(args.spec, args.benches, args.jobs)
    except TimeError as error:
        sys.exit(f"bench_time: {error}")
    print(f"bench_time: {count} runs of {' '.join(args.benches)}, "
          f"{seconds:.0f} s on {args.jobs} cores", file=sys.stderr)
    print(round(seconds))


if __name__ == "__main__":
    main()
