"""Capacitor counts that the array can draw, against khotile's own shape."""

import pathlib
import shutil
import subprocess

from sizing import array

ROOT = pathlib.Path(__file__).resolve().parents[2]

TOTALS = (32, 34, 26, 44, 14, 20, 62, 8)


def tcl_shapes(totals):
    """Rows and columns that khotile::caparray::shape picks for each."""
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = "lappend auto_path khotile\npackage require khotile\n" + "".join(
        f"puts [khotile::caparray::shape {total} auto]\n" for total in totals)
    done = subprocess.run(["tclsh"], input=script, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")[:len(totals)]
    return [tuple(int(v) for v in line.split()) for line in lines]


def test_shape_as_khotile_draws_it():
    for total, drawn in zip(TOTALS, tcl_shapes(TOTALS)):
        assert array.shape(total) == drawn, total


def test_even_total_with_no_odd_core_is_none():
    # 31 units and a dummy: 32 slots, no odd divisor pair
    assert array.shape(31) is None


def test_odd_count_on_a_rail_does_not_fit():
    assert array.rail_split(9, 0.6) is None
    assert array.fits(9, 23, 0.6) is None


def test_sized_array_fits():
    found = array.fits(8, 24, 0.6)
    assert found == array.Array(3, 11, 4, 14, 32)


def test_one_row_core_does_not_fit():
    # 2 + 4 units and a dummy: a 1 by 7 core
    assert array.shape(6) == (1, 7)
    assert array.fits(2, 4, 0.5) is None


def test_c2_short_of_the_centre_row_does_not_fit():
    # 3 by 11 core: C2 needs 10 units in the centre row
    assert array.fits(24, 8, 0.5) is None
    assert array.fits(22, 10, 0.5) is not None


def test_rail_split_rounds_to_even():
    assert array.rail_split(24, 0.6) == 14
    assert array.rail_split(8, 0.6) == 4
    assert array.rail_split(32, 0.6) == 20
