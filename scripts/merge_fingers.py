"""Parallel fingers of an extracted netlist as one device each."""

import argparse
import collections
import pathlib
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SIDES = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    """A netlist that can't be merged safely."""


def params(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"parameter unparsed: {line}")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    if "m" in found:
        raise MergeError(f"device already multiplied: {line}")
    return found


def key(words, line):
    """Terminals and sizes of a MOS line, the same for every finger that
    can stand in for another: drain and source may swap, each with its
    own diffusion area and perimeter."""
    drain, gate, source, bulk, model = words[1:6]
    values = params(words[6:], line)
    drain_side = (drain, values.pop("ad", ""), values.pop("pd", ""))
    source_side = (source, values.pop("as", ""), values.pop("ps", ""))
    return (model, gate, bulk, *sorted((drain_side, source_side)),
            tuple(sorted(values.items())))


def merge(text):
    """The netlist with each group of identical parallel MOS lines of a
    subcircuit written once with m, and the counts before and after."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    out, groups = [], collections.OrderedDict()
    before = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 \
                and words[5] in MOS:
            before += 1
            group = key(words, line)
            if group not in groups:
                groups[group] = []
                out.append(group)
            groups[group].append(words)
            continue
        if words and words[0].lower() == ".ends" and groups:
            out = [written(groups[item]) if isinstance(item, tuple) else item
                   for item in out]
            groups.clear()
        out.append(line)
    if groups:
        raise MergeError("MOS lines after the last .ends")
    if before == 0:
        raise MergeError("no MOS device, so no extracted netlist")
    after = sum(1 for line in out if line.split()[5:6]
                and line.split()[5] in MOS)
    return "\n".join(out), before, after


def written(group):
    first = group[0]
    return " ".join(first + ([f"m={len(group)}"] if len(group) > 1 else []))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        print(f"merge fingers: {path}: no such netlist", file=sys.stderr)
        return 2
    try:
        text, before, after = merge(path.read_text())
    except MergeError as error:
        print(f"merge fingers: {path}: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"merge fingers: {before} MOS lines into {after}, wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
