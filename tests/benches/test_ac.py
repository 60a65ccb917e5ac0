"""Peak and -3 dB measurement of the ac bench."""

import math
import pathlib
import subprocess
import sys
import tomllib

import pytest

import ac

ROOT = pathlib.Path(__file__).resolve().parents[2]


def bandpass(f, f0, q):
    x = f / f0
    return 1 / math.sqrt(1 + q * q * (x - 1 / x) ** 2)


def sweep(f0, per_decade=40, span=3.5):
    start, stop = f0 / span, f0 * span
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * (stop / start) ** (i / (count - 1)) for i in range(count)]


def write(folder, code, unloaded, loaded, grid):
    lines = [" frequency       hu              hl"]
    for f in grid:
        lines.append(f" {f:.8e} {unloaded(f):.8e} {loaded(f):.8e}")
    (folder / f"ac_code{code}").write_text("\n".join(lines) + "\n")


def fill(folder, unloaded=(3.0, 1.0), loaded=(3.4, 0.9)):
    """Ideal responses at every code, f0 of 0.5 MHz per active unit pair."""
    for code in ac.CODES:
        f0 = (2 + code) * 0.5e6
        grid = sweep(f0)
        write(folder, code,
              lambda f, f0=f0: bandpass(f, f0 * unloaded[1], unloaded[0]),
              lambda f, f0=f0: bandpass(f, f0 * loaded[1], loaded[0]), grid)


def parse(lines):
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return values


@pytest.mark.parametrize("f0, q", [(1.0e6, 3.0), (4.5e6, 2.0), (2.7e6, 4.0)])
def test_ideal_bandpass_by_hand(f0, q):
    # the exact f0 and f0 / (f_high - f_low) of a second-order bandpass
    grid = sweep(f0 * 1.1)
    found_f0, found_q, why = ac.peak_and_q(grid, [bandpass(f, f0, q)
                                                  for f in grid])
    assert why == ""
    assert found_f0 == pytest.approx(f0, rel=0.002)
    assert found_q == pytest.approx(q, rel=0.01)


def test_every_figure_once_per_case(tmp_path):
    fill(tmp_path)
    out, log = ac.figures(tmp_path)
    values = parse(out)
    assert log == []
    for code in ac.CODES:
        unloaded, loaded = values[f"f0_code{code}_mhz"]
        assert unloaded == pytest.approx((2 + code) * 0.5, rel=0.002)
        assert loaded == pytest.approx((2 + code) * 0.45, rel=0.002)
        assert values[f"q_code{code}"] == pytest.approx([3.0, 3.4], rel=0.01)


def test_no_peak_gives_the_failing_side(tmp_path):
    fill(tmp_path)
    grid = sweep(1e6)
    for code in (0, 4, 7):
        write(tmp_path, code, lambda f: f / grid[-1],
              lambda f: bandpass(f, 1e6, 3.0), grid)
    out, log = ac.figures(tmp_path)
    values = parse(out)
    assert values["f0_code0_mhz"][0] == 1000.0
    assert values["f0_code7_mhz"][0] == 0.0
    assert values["q_code4"][0] == 0.0
    assert values["q_code4"][1] == pytest.approx(3.0, rel=0.01)
    assert any("code 4 unloaded: no peak" in line for line in log)


def test_no_lower_3db_point_gives_the_failing_side(tmp_path):
    fill(tmp_path)
    grid = sweep(2e6, span=1.3)
    write(tmp_path, 7, lambda f: bandpass(f, 2e6, 0.5),
          lambda f: bandpass(f, 2e6, 0.5), grid)
    out, log = ac.figures(tmp_path)
    values = parse(out)
    assert values["f0_code7_mhz"] == [0.0, 0.0]
    assert values["q_code7"] == [0.0, 0.0]
    assert any("no -3 dB point" in line for line in log)


def test_sentinels_fail_their_rows():
    limits = tomllib.loads((ROOT / "signoff" / "bpf_biquad.limits.toml")
                           .read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert ac.NO_F0[0] > rows["f0_code0"]["max"]
    assert ac.NO_F0[7] < rows["f0_code7"]["min"]
    assert ac.NO_Q < rows["q_mid"]["min"]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("1e6 0.5 0.5\n", "header is not 'frequency hu hl'"),
    (" frequency hl hu\n", "header is not 'frequency hu hl'"),
    (" frequency hu hl\n 1e6 0.5\n", "fields, expected 3"),
    (" frequency hu hl\n 1e6 0.5 x\n", "not numeric"),
    (" frequency hu hl\n 1e6 0.5 0.5\n", "1 points"),
    (" frequency hu hl\n" + "".join(f" {1e6 - i} 0.5 0.5\n"
                                     for i in range(6)), "does not rise"),
])
def test_broken_waveform_fails(tmp_path, text, message):
    fill(tmp_path)
    if text is None:
        (tmp_path / "ac_code3").unlink()
    else:
        (tmp_path / "ac_code3").write_text(text)
    with pytest.raises(ac.BenchError, match=message):
        ac.figures(tmp_path)


def test_script_exits_non_zero_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ac.py")],
                          cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "ac_code0: no such file" in done.stderr
    assert " = " not in done.stdout
