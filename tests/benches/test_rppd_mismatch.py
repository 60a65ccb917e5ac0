"""rppd mismatch of the table against seeded kit runs."""

import os
import pathlib
import re
import shutil
import statistics
import subprocess

import pytest

import spice_run
from sizing import devices as dev

SEEDS = 100
BOUND = 0.25
STRIPS = ((0.5, 18.7), (0.5, 72.4), (2.0, 3.4))
DECK = """* rppd strips at tt with mismatch, one seed
.lib cornerRES.lib res_typ_mismatch
.option seed={seed}
{strips}
.control
op
{prints}
.endc
.end
"""


def close(table, measured, bound=BOUND):
    return abs(measured / table - 1) <= bound


def deck(seed):
    strips, prints = [], []
    for index, (width, length) in enumerate(STRIPS):
        strips.append(f"V{index} a{index} 0 1\n"
                      f"X{index} a{index} 0 0 rppd w={width}u l={length}u")
        prints.append(f"let r{index} = -1 / i(v{index})\nprint r{index}")
    return DECK.format(seed=seed, strips="\n".join(strips),
                       prints="\n".join(prints))


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = pathlib.Path(tmp_path_factory.mktemp("rppd"))
    init = (spice_run.KIT / "libs.tech" / "ngspice" / ".spiceinit")
    (folder / ".spiceinit").write_text(init.read_text()
                                       + "\nset num_threads=1\n")
    values = []
    for seed in range(1, SEEDS + 1):
        (folder / "run.sp").write_text(deck(seed))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              capture_output=True, text=True, timeout=60,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        assert done.returncode == 0, done.stdout[-2000:]
        found = [float(value) for value in
                 re.findall(r"^r\d\s*=\s*(\S+)", done.stdout, re.M)]
        assert len(found) == len(STRIPS), done.stdout[-2000:]
        values.append(found)
    print(f"rppd: {SEEDS} seeds run")
    return values


@pytest.mark.parametrize("index", range(len(STRIPS)))
def test_strip_sigma_against_the_table(resistances, index):
    width, length = STRIPS[index]
    column = [row[index] for row in resistances]
    measured = statistics.stdev(column) / statistics.mean(column)
    table = dev.MismatchTable().resistor_sigma("rppd", width, length)
    print(f"rppd {width} x {length} um: table {table:.3%}, "
          f"{SEEDS} seeds {measured:.3%}")
    assert close(table, measured)


@pytest.mark.parametrize("measured, expected", [
    (1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_bound(measured, expected):
    assert close(1.0, measured) is expected
