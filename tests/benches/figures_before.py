"""Figures of the bench decks before the cost cuts, at tt."""

import hashlib
import json
import pathlib
import re
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (HERE, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import ac  # noqa: E402
import dutycycle  # noqa: E402
import spice_run  # noqa: E402
import thd  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benches"
FIXTURE = CASES / "figures_before.json"
SECTION = re.compile(r"^\w+: \w+$")

# the AC part of the duty-cycle deck, which is all that its cost cut changed
AC_PART = {"* duty cycle from power-up": "quit\n* duty cycle from power-up"}

# options that the decks gained after the cost cuts, given to the old ones
# so that only the cuts are compared; the shunt of the ac and thd decks
# holds the array's centre dummy, whose top plate has no DC path
SHUNT = {"* supply, code and power-down":
         ".option rshunt=1e13\n\n* supply, code and power-down"}
OPTIONS = {"ac": SHUNT, "thd": SHUNT,
           "dutycycle": {".option method=gear reltol=1e-5 rshunt=1e13":
                         ".option method=gear reltol=1e-5 rshunt=1e13 "
                         "abstol=1e-14", **AC_PART}}

# files whose change makes the figures stale
DEPENDS = ["netlists/bpf_biquad.spice", "tests/cases/benches/ac.sp",
           "tests/cases/benches/thd.sp", "tests/cases/benches/dutycycle.sp",
           "benches/ac.py", "benches/thd.py", "benches/dutycycle.py",
           "benches/wrdata.py", "tests/benches/spice_run.py",
           "tests/benches/figures_before.py"]


def parse(lines):
    """Figures of a bench script's output as (name, value), in order;
    section lines such as 'ac: loaded' stay in as (line, None)."""
    figures = []
    for line in lines:
        if " = " in line:
            name, text = line.split(" = ", 1)
            try:
                figures.append((name.strip(), float(text)))
            except ValueError:
                raise ValueError(f"figure line {line!r} has no number")
        elif SECTION.match(line):
            figures.append((line, None))
        else:
            raise ValueError(f"unparsed line {line!r}")
    return figures


def tones(folder):
    """f0 and peak gain of each code of the duty-cycle deck's AC part."""
    lines = []
    for code, (frequency, gain, _) in dutycycle.read_tones(
            pathlib.Path(folder) / "wake_tones").items():
        lines += [f"f0_code{code} = {frequency}", f"gain_code{code} = {gain}"]
    return lines, []


# figures of each bench from its run folder
BENCHES = {"ac": ac.figures, "thd": thd.figures, "dutycycle": tones}


def hashes():
    return {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
            for name in DEPENDS}


def main():
    with tempfile.TemporaryDirectory() as root:
        folders = {}
        for bench in BENCHES:
            folder = pathlib.Path(root) / bench
            folder.mkdir()
            spice_run.prepare(CASES / f"{bench}.sp", folder,
                              OPTIONS.get(bench))
            folders[bench] = folder
        spice_run.run_folders(list(folders.values()), workers=len(folders))
        figures = {}
        for bench, folder in folders.items():
            out, log = BENCHES[bench](folder)
            for line in log:
                print(f"{bench}: {line}")
            failing = [line for line in log if "failing" in line
                       or "window length" in line]
            if failing:
                sys.exit(f"figures_before: {bench} of the old decks has a "
                         f"figure on its failing side ({failing[0]}); "
                         f"nothing written")
            figures[bench] = parse(out)
    text = json.dumps({
        "generated": "by make figures-before (tests/benches/figures_before"
                     ".py) from the decks of tests/cases/benches at tt; do "
                     "not edit",
        "hashes": hashes(), "figures": figures}, indent=1)

    # one figure a line
    text = re.sub(r'\[\s+("[^"]*"),\s+([^\s\]]+)\s+\]', r"[\1, \2]", text)
    FIXTURE.write_text(text + "\n")
    print(f"figures_before: wrote {FIXTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
