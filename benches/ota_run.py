"""OTA unit bench on the netlist that signoff hands over."""

import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ota_check  # noqa: E402
from cell_run import NUMBER, BenchError, problems, run_deck  # noqa: E402,F401
from cell_run import figures as named_figures  # noqa: E402

DECK = ROOT / "benches" / "ota.sp"
BLOCK = ROOT / "netlists" / "bpf_biquad.spice"
FIGURES = ([f"{kind}_code{code}_{unit}" for code in (0, 4, 7)
            for kind, unit in (("gm", "us"), ("lag", "deg"), ("gout", "us"))]
           + ["cin_inp_ff", "cin_inn_ff"])
WIRED = ("dp", "dm", "x", "out")


def subcircuit(text, name):
    """The lines of one subcircuit of a netlist."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{BLOCK.name} has no subcircuit {name}")
    return match.group(0)


def deck(header, netlist):
    """The bench deck with the unit's netlist and the block's bias."""
    if not re.search(r"^\.subckt ota_unit\b", netlist.read_text(),
                     re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{netlist} holds no subcircuit ota_unit")
    body = DECK.read_text().splitlines()[1:]
    return "\n".join([f"* ota unit, {netlist.name}",
                      f".include {header}", f".include {netlist}",
                      subcircuit(BLOCK.read_text(), "bias"), *body]) + "\n"


def figures(log):
    """Every figure of the bench from ngspice's log, in order."""
    return named_figures(log, FIGURES)


def run(folder, header, netlist):
    """Write and run the deck in folder; its figures."""
    return run_deck("ota", deck(header, netlist), FIGURES, folder)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"ota: {missing} is not set", file=sys.stderr)
        return 2
    try:
        values = run(folder, header, netlist)
        wiring = ota_check.wiring_ff(netlist, WIRED)
    except (BenchError, ota_check.CheckError, OSError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1

    # Figures, then the wiring of the nodes that set the lag and the output
    values += [(f"wire_{net}_ff", wiring[net]) for net in WIRED]
    for name, value in values:
        print(f"{name} = {value:.6g}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER"),
              "netlist": str(netlist), "figures": dict(values),
              "seconds": float((folder / "seconds.txt").read_text())}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
