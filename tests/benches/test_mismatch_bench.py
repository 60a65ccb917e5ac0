"""f0 and Q of the mismatch bench."""

import math
import re
import subprocess
import sys

import pytest

import mismatch
import spice_run
from wrdata import BenchError

DECK = spice_run.ROOT / "benches" / "mismatch.sp"
PER_DECADE = int(re.search(r"(?m)^\s*ac dec (\d+) ", DECK.read_text())[1])
SPAN = 3.5

# f0 of each code, none on a grid point
F0 = {4: 2.71e6, 0: 0.93e6, 7: 4.07e6}
Q = {4: 3.5, 0: 3.1, 7: 3.9}


def bandpass(f, f0, q):
    x = f / f0
    return 1 / math.sqrt(1 + q * q * (x - 1 / x) ** 2)


def sweep(code):
    """The deck's grid for one code."""
    centre = (2 + code) * 0.5e6
    start, stop = centre / SPAN, centre * SPAN
    count = int(PER_DECADE * math.log10(stop / start)) + 1
    return [start * 10 ** (i / PER_DECADE) for i in range(count)]


def write(folder, code, response, grid=None):
    grid = sweep(code) if grid is None else grid
    lines = [" frequency       h"]
    lines += [f" {f:.10e} {response(f):.10e}" for f in grid]
    (folder / f"mismatch_code{code}").write_text("\n".join(lines) + "\n")


def fill(folder, f0=F0, q=Q):
    for code in mismatch.CODES:
        write(folder, code,
              lambda f, code=code: bandpass(f, f0[code], q[code]))


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_grid_of_the_deck():
    assert PER_DECADE >= 100
    assert len(sweep(4)) == 109


@pytest.mark.parametrize("side", [-0.3, 0.3])
@pytest.mark.parametrize("q", [2.0, 3.5, 4.0])
def test_f0_and_q_within_a_tenth_of_a_percent(tmp_path, side, q):
    # place each f0 off a grid point, so the two neighbours of the top
    # point are unequal, the higher one below or above it
    f0, found_side = {}, []
    for code in mismatch.CODES:
        grid = sweep(code)
        top = min(range(len(grid)), key=lambda i: abs(grid[i] - F0[code]))
        f0[code] = grid[top] * 10 ** (side / PER_DECADE)
        below, above = (bandpass(grid[top + step], f0[code], q)
                        for step in (-1, 1))
        found_side.append(above > below)
    assert found_side == [side > 0] * 3

    fill(tmp_path, f0, dict.fromkeys(mismatch.CODES, q))
    out, log = mismatch.figures(tmp_path)
    values = parse(out)
    print(f"Q {q}, f0 {side:+} of a step: {values}")
    assert log == []
    assert values["f0_mhz"] == pytest.approx(f0[4] / 1e6, rel=1e-3)
    assert values["q_code4"] == pytest.approx(q, rel=1e-3)
    assert values["f0_code0_mhz"] == pytest.approx(f0[0] / 1e6, rel=1e-3)
    assert values["f0_code7_mhz"] == pytest.approx(f0[7] / 1e6, rel=1e-3)


def test_each_figure_from_its_own_code(tmp_path):
    fill(tmp_path)
    out, log = mismatch.figures(tmp_path)
    assert [line.split(" = ")[0] for line in out] == [
        "f0_mhz", "q_code4", "f0_code0_mhz", "f0_code7_mhz"]
    values = parse(out)
    assert values["f0_mhz"] == pytest.approx(2.71, rel=1e-3)
    assert values["q_code4"] == pytest.approx(3.5, rel=1e-3)
    assert values["f0_code0_mhz"] == pytest.approx(0.93, rel=1e-3)
    assert values["f0_code7_mhz"] == pytest.approx(4.07, rel=1e-3)


@pytest.mark.parametrize("code, name, value", [
    (4, "f0_mhz", 0.0), (0, "f0_code0_mhz", 1000.0), (7, "f0_code7_mhz", 0.0)])
def test_no_peak_gives_the_failing_side(tmp_path, code, name, value):
    fill(tmp_path)
    grid = sweep(code)
    write(tmp_path, code, lambda f: f / grid[-1])
    out, log = mismatch.figures(tmp_path)
    values = parse(out)
    print(log)
    assert values[name] == value
    if code == 4:
        assert values["q_code4"] == 0.0
    else:
        assert values["q_code4"] == pytest.approx(3.5, rel=1e-3)
    assert log == [f"mismatch: code {code}: no peak inside the sweep; the "
                   f"figures take their failing values"]


def test_no_3db_point_gives_the_failing_side(tmp_path):
    # a flat response over a narrow window has its peak but no -3 dB point
    fill(tmp_path)
    grid = [2.7e6 * (1 + 0.001 * i) for i in range(-20, 21)]
    write(tmp_path, 4, lambda f: bandpass(f, 2.7e6, 0.5), grid)
    out, log = mismatch.figures(tmp_path)
    values = parse(out)
    assert values["f0_mhz"] == 0.0 and values["q_code4"] == 0.0
    assert any("code 4: no -3 dB point" in line for line in log)


@pytest.mark.parametrize("text, message", [
    (None, "mismatch_code0: no such file"),
    (" frequency h\n 1e6 0.5\n 1.1e6 0.6 0.7\n", "line 3 has 3 fields"),
    (" frequency h\n 1e6 0.5\n 1.1e6 O.6\n", "line 3 is not numeric"),
    (" frequency hl\n 1e6 0.5\n", "header is not 'frequency h'"),
])
def test_broken_file_fails(tmp_path, text, message):
    fill(tmp_path)
    if text is None:
        (tmp_path / "mismatch_code0").unlink()
    else:
        (tmp_path / "mismatch_code0").write_text(text)
    with pytest.raises(BenchError, match=message):
        mismatch.figures(tmp_path)


def test_script_exits_non_zero_on_a_garbled_line(tmp_path):
    fill(tmp_path)
    (tmp_path / "mismatch_code7").write_text(" frequency h\n 1e6 x\n")
    done = subprocess.run([sys.executable,
                           str(spice_run.ROOT / "benches" / "mismatch.py")],
                          cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "mismatch_code7: line 2 is not numeric" in done.stderr
    assert " = " not in done.stdout


def test_script_prints_the_figures(tmp_path):
    fill(tmp_path)
    done = subprocess.run([sys.executable,
                           str(spice_run.ROOT / "benches" / "mismatch.py")],
                          cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout.splitlines())["q_code4"] == \
        pytest.approx(3.5, rel=1e-3)
