"""Wiring capacitance of the top's routes on bp and lp."""

import argparse
import pathlib
import re
import sys

NETS = ("bp", "lp")
ALLOWANCE_FF = 50.0


class WiringError(Exception):
    """A netlist that can't be read or lacks what the figure needs."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    text = path.read_text()

    # join continuation lines
    return re.sub(r"\n\+", " ", text)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value_of(word):
    """A SPICE number with an optional scale letter (10f, 4.4e-16)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?",
                         word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALE[match.group(2)]


def net_of(node):
    """The net of an extracted node: bp__label0xn27 is a piece of bp."""
    return node.lower().split("__")[0]


def capacitors(text, path):
    """Every capacitor as (net, net, farad); an unreadable value fails."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: capacitor line unparsed: {line}")
        try:
            value = value_of(words[3])
        except ValueError:
            raise WiringError(f"{path}: capacitor value unparsed: {line}")
        found.append((net_of(words[1]), net_of(words[2]), value))
    if not found:
        raise WiringError(f"{path}: no capacitor, so no extraction")
    return found


def load(caps, nets):
    """Capacitance in fF from the set of nets to everything else."""
    nets = set(nets)
    return 1e15 * sum(value for a, b, value in caps
                      if (a in nets) != (b in nets))


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends",
                             text, re.M | re.S | re.I):
        body = [line.split() for line in match.group(3).splitlines()
                if line[:1] in ("x", "X")]
        found[match.group(1).lower()] = (match.group(2).split(), body)
    return found


def pins_on(schematic, top, cell, net):
    """For each instance of cell in top, the cell's pins on net."""
    cells = subcircuits(schematic)
    if top not in cells or cell not in cells:
        raise WiringError(f"schematic lacks subcircuit {top} or {cell}")
    ports = cells[cell][0]
    found = []
    for words in cells[top][1]:
        if words[-1].lower() != cell:
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise WiringError(f"{words[0]}: {len(nodes)} nodes for "
                              f"{len(ports)} ports of {cell}")
        found.append([port for port, node in zip(ports, nodes)
                      if node == net])
    return found


def figures(block, cells, schematic, top="bpf_biquad"):
    """Per net: the block's wiring, what the cells hold of it, and the
    top's routes, the block's figure less the cells' own."""
    block_caps = capacitors(read(block), block)
    text = read(schematic)
    result = {}
    for net in NETS:
        total = load(block_caps, [net])
        inner = 0.0
        for cell, path in cells.items():
            caps = capacitors(read(path), path)
            for pins in pins_on(text, top, cell, net):
                if pins:
                    inner += load(caps, [pin.lower() for pin in pins])
        if total <= 0:
            raise WiringError(f"{block}: no capacitance on {net}")
        result[net] = {"block_ff": total, "cells_ff": inner,
                       "routes_ff": total - inner}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="extracted netlist of bpf_biquad")
    parser.add_argument("--cell", action="append", default=[],
                        metavar="NAME=NETLIST",
                        help="extracted netlist of a placed cell")
    parser.add_argument("--schematic", default="netlists/bpf_biquad.spice")
    parser.add_argument("--csv", help="write the routes' figures here for "
                        "the sizing")
    args = parser.parse_args(argv)
    try:
        cells = dict(item.split("=", 1) for item in args.cell)
        result = figures(args.block, cells, args.schematic)
    except (WiringError, ValueError) as error:
        print(f"net wiring: {error}", file=sys.stderr)
        return 2
    print("| net | block (fF) | in the cells (fF) | top's routes (fF) "
          f"| allowance (fF) |")
    print("|---|---|---|---|---|")
    over = 0
    for net, row in result.items():
        print(f"| {net} | {row['block_ff']:.2f} | {row['cells_ff']:.2f} | "
              f"{row['routes_ff']:.2f} | {ALLOWANCE_FF:g} |")
        over += row["routes_ff"] > ALLOWANCE_FF
    print(f"net wiring: {over} of {len(result)} nets over the allowance")
    if args.csv:
        lines = ["# generated by scripts/net_wiring.py (make top-wiring) from "
                 "the RC extraction of bpf_biquad",
                 "bench,corner,figure,value"]
        lines += [f"top,tt,routes_{net}_ff,{row['routes_ff']:.2f}"
                  for net, row in result.items()]
        pathlib.Path(args.csv).write_text("\n".join(lines) + "\n")
        print(f"net wiring: wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
