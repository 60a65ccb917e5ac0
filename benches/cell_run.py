"""Bench of one block cell alone."""

import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A run that cannot give every figure."""


def problems(log):
    """What in ngspice's log voids a run."""
    found = []
    if re.search(r"^Error|simulation interrupted", log,
                 re.MULTILINE | re.IGNORECASE):
        found.append("an error")

    # An operating point that only the transient fallback found may be a
    # wrong state, so it is no result
    if re.search(r"source stepping failed", log, re.IGNORECASE):
        found.append("an operating point past gmin and source stepping")
    return found


def deck(bench, cell, header, netlist):
    """The bench deck around the cell's netlist."""
    if not re.search(rf"^\.subckt {cell}\b", netlist.read_text(),
                     re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    return "\n".join([f"* {bench}, {netlist.name}", f".include {header}",
                      f".include {netlist}", *body]) + "\n"


def figures(log, names):
    """Every named figure from ngspice's log, in the given order."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    return [(name, found[name]) for name in names]


def run(bench, cell, names, folder, header, netlist):
    """Write and run the deck in folder, and return its figures."""
    return run_deck(bench, deck(bench, cell, header, netlist), names, folder)


def run_deck(bench, text, names, folder):
    """Run a written deck in folder, and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.sp").write_text(text)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder,
                            capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    (folder / "seconds.txt").write_text(f"{time.monotonic() - start:.2f}\n")
    found = problems(log)
    if result.returncode:
        found.append(f"exit {result.returncode}")
    if found:
        raise BenchError(f"ngspice failed ({'; '.join(found)}), see "
                         f"{folder / f'{bench}.log'}")
    return figures(log, names)


def main(bench, cell, names, judge=None):
    """Run the bench in signoff's folder, and let judge void a run."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER")
    print(f"{bench}: {cell} at {corner}, {netlist}", file=sys.stderr)
    try:
        values = run(bench, cell, names, folder, header, netlist)
        if judge:
            judge(dict(values))
    except (BenchError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    # print the figures and keep them for the compare scripts
    for name, value in values:
        print(f"{name} = {value:.6g}")
    record = {"corner": corner, "netlist": str(netlist),
              "figures": dict(values),
              "seconds": float((folder / "seconds.txt").read_text())}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0
