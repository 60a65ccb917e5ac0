"""Cells-extracted run of bpf_biquad: the ac bench on its extracted cells."""

import argparse
import csv
import io
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import extracted as figures  # noqa: E402

BLOCK = ROOT / "netlists" / "bpf_biquad.spice"
CONFIG = ROOT / "signoff" / "bpf_biquad.toml"
LIMITS = "signoff/bpf_biquad.limits.toml"
CELLS = ("ota_unit", "bias", "vcm_ref", "logic", "park")
WORK = ROOT / "build" / "cells_extracted"
OUT = ROOT / "doc" / "cells_extracted"
NAME = "cells_extracted"
ROWS = ("f0_code0_mhz", "f0_code7_mhz", "q_code4")
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?",
                    re.MULTILINE | re.DOTALL | re.IGNORECASE)


class RunError(Exception):
    """A step of the run that failed."""


# netlist splice

def subcircuits(text):
    """Name and text of each subcircuit, in order."""
    return {m.group(1).lower(): m.group(0) for m in SUBCKT.finditer(text)}


def instances(body):
    """Subcircuit names that a body instantiates (X lines, last word)."""
    used = set()
    for line in body.splitlines()[1:]:
        words = line.split()
        if words and words[0][0] in "xX":
            names = [w for w in words[1:] if "=" not in w]
            if names:
                used.add(names[-1].lower())
    return used


def splice(text, extracted, wiring_ff, top="bpf_biquad"):
    """The block's netlist with the extracted cells in place of their
    subcircuits, subcircuits no longer used dropped, and the wiring added
    on bp and lp of the top as capacitors to vss."""
    own = subcircuits(text)
    for name, body in extracted.items():
        if name not in own:
            raise RunError(f"the block has no subcircuit {name}")
        found = subcircuits(body)
        if name not in found:
            raise RunError(f"the extracted netlist of {name} holds no "
                           f"subcircuit {name}")
        ports = own[name].split("\n", 1)[0].split()[2:]
        got = found[name].split("\n", 1)[0].split()[2:]
        if [p.lower() for p in ports] != [p.lower() for p in got]:
            raise RunError(f"{name}: extracted ports {' '.join(got)} differ "
                           f"from {' '.join(ports)}")
    if top not in own:
        raise RunError(f"the block has no subcircuit {top}")

    # subcircuits still reached from the top
    bodies = dict(own)
    bodies.update({name: subcircuits(body)[name]
                   for name, body in extracted.items()})
    reached, queue = set(), [top]
    while queue:
        name = queue.pop()
        if name in reached or name not in bodies:
            continue
        reached.add(name)
        if name not in extracted:
            queue.extend(instances(bodies[name]))

    # rebuild: kept own text, then the extracted cells
    kept = SUBCKT.sub(lambda m: m.group(0) if m.group(1).lower() in reached
                      and m.group(1).lower() not in extracted else "", text)
    wires = [f"Cwire_{node} {node} vss {value:.2f}f"
             for node, value in sorted(wiring_ff.items())]
    kept = re.sub(rf"^(\.ends\s+{top}\b)", "\n".join(
        ["* wiring of the array and the top's routes", *wires, r"\1"]),
        kept, flags=re.MULTILINE | re.IGNORECASE)
    header = ["* bpf_biquad with extracted cells, written by "
              "scripts/cells_extracted.py; do not edit"]
    parts = [f"* extracted {name}\n{subcircuits(extracted[name])[name]}"
             for name in extracted]
    return "\n".join(header + [kept] + parts)


# capacitor counts and wiring

def counts(text):
    """Units of cap_c1 and cap_c2 in the block's netlist."""
    own = subcircuits(text)
    found = {}
    for name in ("cap_c1", "cap_c2"):
        if name not in own:
            raise RunError(f"the block has no subcircuit {name}")
        found[name] = sum(1 for line in own[name].splitlines()
                          if line.split() and line.split()[-3:][0] ==
                          "cap_cmim")
        if not found[name]:
            raise RunError(f"{name} holds no cap_cmim")
    return found["cap_c1"], found["cap_c2"]


def wiring(text, table, passives, allowance_ff):
    """Capacitance added on bp and lp: the array's and the top's."""
    c1, c2 = counts(text)
    per_unit = figures.array_wiring_ff(table, passives)
    routes = figures.route_wiring_ff(allowance_ff)
    return {"bp": routes["bp"] + per_unit["bp"] * c1,
            "lp": routes["lp"] + per_unit["lp"] * c2}


# configurations of the run

def extract_config(parasitics):
    """The block's configuration with the cells' parasitics set."""
    text = CONFIG.read_text()
    changed = re.sub(r'^parasitics = "[a-z]+"',
                     f'parasitics = "{parasitics}"', text, flags=re.MULTILINE)
    if changed.count(f'parasitics = "{parasitics}"') < len(CELLS):
        raise RunError(f"{CONFIG.name}: fewer than {len(CELLS)} cells with "
                       f"parasitics")
    return ("# cells-extracted run, written by scripts/cells_extracted.py\n"
            + changed)


def sim_config(netlist, deck="benches/ac.sp"):
    """The spliced netlist as the block's schematic, with the ac bench."""
    return "\n".join([
        "# cells-extracted run, written by scripts/cells_extracted.py",
        f'include = "{LIMITS}"', "",
        "[[cell]]", 'name = "bpf_biquad"', 'layout = ""',
        f'schematic = "{netlist}"',
        'ports = "vdd vss inp inn bp vcm code0 code1 code2 pd"', "",
        "[[bench]]", 'name = "ac"', f'deck = "{deck}"',
        'post = "python3 benches/ac.py"', ""])


OPTRAN = ("* operating point by a transient from the start: on the RC netlist\n"
          "* of ota_unit gmin and source stepping fail, and the fallback\n"
          "* comes only after them\n"
          "optran 0 0 0 100n 10u 0\n")


def rc_deck(text):
    """The ac deck with its operating point found by a transient at once."""
    if text.count("\n.control\n") != 1:
        raise RunError("the ac deck has no single .control section")
    return text.replace("\n.control\n", "\n.control\n" + OPTRAN, 1)


# figures of the run

FIGURE = re.compile(r"^(f0_code([0-7])_mhz|q_code([0-7]))\s*=\s*(\S+)$")
NAMES = ([f"f0_code{code}{load}_mhz" for load in ("", "_loaded")
          for code in range(8)]
         + [f"q_code{code}{load}" for load in ("", "_loaded")
            for code in range(8)])


def read_post(path):
    """f0 and Q per code and load of one corner's post log."""
    if not path.is_file():
        raise RunError(f"no post log {path}")
    values, load = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line in ("ac: unloaded", "ac: loaded"):
            load = "_loaded" if line == "ac: loaded" else ""
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        if load is None:
            raise RunError(f"{path}: {line!r} comes before its load")
        if match.group(2) is not None:
            name = f"f0_code{match.group(2)}{load}_mhz"
        else:
            name = f"q_code{match.group(3)}{load}"
        if name in values:
            raise RunError(f"{path}: {name} given twice")
        try:
            values[name] = float(match.group(4))
        except ValueError:
            raise RunError(f"{path}: {line!r} is not a figure")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing[:4])}"
                       f"{' and more' if len(missing) > 4 else ''}")
    return values


def misses(values, targets):
    """Each figure of the run outside its target, as text."""
    found = []
    for (corner, name), value in sorted(values.items()):
        code = int(re.search(r"code(\d)", name).group(1))
        if name.startswith("f0_code0") and value > targets.f0_code0_target_mhz:
            found.append(f"{name} {value:.4g} at {corner} over "
                         f"{targets.f0_code0_target_mhz}")
        if name.startswith("f0_code7") and value < targets.f0_code7_target_mhz:
            found.append(f"{name} {value:.4g} at {corner} under "
                         f"{targets.f0_code7_target_mhz}")
        if name.startswith("q_") and code == 4 and not (
                targets.q_aim_low <= value <= targets.q_aim_high):
            found.append(f"{name} {value:.4g} at {corner} outside "
                         f"{targets.q_aim_low} to {targets.q_aim_high}")
        if name.startswith("q_") and code != 4 and value < targets.q_min:
            found.append(f"{name} {value:.4g} at {corner} under "
                         f"{targets.q_min}")
    return found


# report

def table(values, corners, kind, wires, found):
    """The run's table in Markdown."""
    lines = [
        "# Cells-extracted run of bpf_biquad", "",
        "Generated by `make cells-extracted` (scripts/cells_extracted.py); "
        "do not edit.", "",
        f"The cells ota_unit, bias, vcm_ref, logic and park are the netlists "
        f"that `signoff extract` writes, {kind}. The capacitor subcircuits "
        f"and the top are the schematic's, with {wires['bp']:.1f} fF added "
        f"on bp and {wires['lp']:.1f} fF on lp for the array's wiring and "
        f"the top's routes. The ac bench ran at the nine corners.", "",
        "| figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners)]
    for name in NAMES:
        cells = [f"{values[(corner, name)]:.4g}" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "Targets: f0 at code 0 at most 1.45 MHz, f0 at code 7 at "
              "least 3.12 MHz, Q at code 4 from 2.15 to 3.75 and Q at every "
              "other code at least 2, at every corner, loaded and unloaded.",
              ""]
    if found:
        lines += ["Outside the targets:", ""] + [f"- {miss}" for miss in found]
    else:
        lines.append("Every figure is inside its target.")
    return "\n".join(lines) + "\n"


def values_csv(values, corners, kind):
    """The run's figures, one a line."""
    lines = [f"# generated by make cells-extracted "
             f"(scripts/cells_extracted.py), {kind}; do not edit",
             "figure,corner,value"]
    for name in NAMES:
        for corner in corners:
            lines.append(f"{name},{corner},{values[(corner, name)]:.6g}")
    return "\n".join(lines) + "\n"


# run

def run(command, log):
    """One signoff command, its output in log; fails on a non-zero exit."""
    print(f"cells-extracted: {' '.join(command)}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RunError(f"{' '.join(command[:3])} failed, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parasitics", choices=("c", "rc"), default="c")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    args = parser.parse_args()
    from sizing import devices
    from sizing.design import Targets, corners as spec_corners

    started = time.monotonic()
    kind = ("capacitance only" if args.parasitics == "c"
            else "resistance and capacitance")
    work = WORK / args.parasitics
    shutil.rmtree(work, ignore_errors=True)
    (work / "cells").mkdir(parents=True)
    try:
        # extract the five cells
        config = work / "extract.toml"
        config.write_text(extract_config(args.parasitics))
        run(["signoff", "extract", str(config.relative_to(ROOT)), *CELLS,
             "--to", str((work / "cells").relative_to(ROOT)), "--out",
             str((work / "extract").relative_to(ROOT)), "-j",
             str(args.cores)], work / "extract.log")
        cells = {}
        for name in CELLS:
            path = work / "cells" / f"{name}.spice"
            if not path.is_file():
                raise RunError(f"signoff extract wrote no {path}")
            cells[name] = path.read_text()

        # splice them into the block with its wiring
        text = BLOCK.read_text()
        wires = wiring(text, figures.ExtractedTable(),
                       devices.PassiveTable(), Targets().wiring_ff)
        netlist = work / "bpf_biquad.spice"
        netlist.write_text(splice(text, cells, wires))
        print(f"cells-extracted: wrote {netlist.relative_to(ROOT)}, "
              f"{wires['bp']:.1f} fF on bp, {wires['lp']:.1f} fF on lp",
              flush=True)

        # ac bench at every corner
        deck = "benches/ac.sp"
        if args.parasitics == "rc":
            (work / "ac.sp").write_text(rc_deck((ROOT / deck).read_text()))
            deck = str((work / "ac.sp").relative_to(ROOT))
        config = work / "sim.toml"
        config.write_text(sim_config(netlist.relative_to(ROOT), deck))
        run(["signoff", "sim", str(config.relative_to(ROOT)), "ac",
             "--schematic", "-j", str(args.cores), "--out",
             str((work / "sim").relative_to(ROOT))], work / "sim.log")
        corners = [c["name"] for c in spec_corners()]
        values = {}
        for corner in corners:
            post = work / "sim" / "spec" / "ac" / corner / "post.log"
            for name, value in read_post(post).items():
                values[(corner, name)] = value
    except RunError as error:
        sys.exit(f"cells-extracted: {error}")

    # write the table and the values
    seconds = time.monotonic() - started
    found = misses(values, Targets())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "table.md").write_text(
        table(values, corners, kind, wires, found))
    (args.out / "values.csv").write_text(values_csv(values, corners, kind))
    for miss in found:
        print(f"cells-extracted: outside the target: {miss}")
    print(f"cells-extracted: wrote {args.out}/table.md and values.csv in "
          f"{seconds:.0f} s, {len(found)} figures outside the targets")


if __name__ == "__main__":
    main()
