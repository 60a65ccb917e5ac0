"""THD measurement of the thd bench."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

import thd


def wave(frequency, periods, harmonics, points=200, phase=0.3):
    step = 1 / (frequency * points)
    times = [i * step for i in range(periods * points + 1)]
    values = [math.sin(2 * math.pi * frequency * t)
              + sum(a * math.sin(2 * math.pi * k * frequency * t + phase * k)
                    for k, a in harmonics.items()) for t in times]
    return times, values


def write(folder, code, times, values, frequency, start, stop, gain=10.0,
          coarse=None):
    lines = [" time              x"] + [f" {t:.10e} {v:.10e}"
                                      for t, v in zip(times, values)]
    (folder / f"thd_code{code}").write_text("\n".join(lines) + "\n")
    coarse = frequency if coarse is None else coarse
    (folder / f"thd_tone{code}").write_text(
        f"{frequency} {start} {stop} {gain} {coarse} {frequency / 3.5} "
        f"{frequency * 3.5}\n")


def test_one_percent_third_harmonic():
    times, values = wave(1e6, 8, {3: 0.01})
    assert thd.thd_percent(times, values, 1e6, 2e-6, 8e-6)[0] == \
        pytest.approx(1.0, rel=1e-3)


def test_second_and_fifth_add_in_power():
    times, values = wave(2e6, 6, {2: 0.003, 5: 0.004})
    assert thd.thd_percent(times, values, 2e6, 0.5e-6, 3e-6)[0] == \
        pytest.approx(0.5, rel=1e-3)


def test_sixth_harmonic_is_left_out():
    times, values = wave(1e6, 6, {6: 0.02})
    assert thd.thd_percent(times, values, 1e6, 1e-6, 6e-6)[0] < 0.01


def test_window_of_broken_periods_refused():
    times, values = wave(1e6, 8, {3: 0.01})
    with pytest.raises(thd.BenchError, match="not a whole number"):
        thd.thd_percent(times, values, 1e6, 2e-6, 7.5e-6)


def test_window_outside_the_wave_refused():
    times, values = wave(1e6, 4, {3: 0.01})
    with pytest.raises(thd.BenchError, match="outside"):
        thd.thd_percent(times, values, 1e6, 1e-6, 6e-6)


def test_flat_output_gives_the_failing_value(tmp_path):
    times = [i * 1e-8 for i in range(1001)]
    for code in thd.CODES:
        write(tmp_path, code, times, [0.0] * len(times), 1e6, 2e-6, 8e-6)
    out, log = thd.figures(tmp_path)
    assert out == ["thd_pct = 100"] * 3
    assert any("fundamental 0 mV against" in line for line in log)


def test_tiny_fundamental_gives_the_failing_value(tmp_path):
    # a dead output with a trace of the tone must not pass the row
    times, values = wave(1e6, 8, {3: 0.01})
    values = [1.3 + 1e-9 * v for v in values]
    for code in thd.CODES:
        write(tmp_path, code, times, values, 1e6, 2e-6, 8e-6, gain=1.0)
    out, log = thd.figures(tmp_path)
    assert out == ["thd_pct = 100"] * 3
    assert any("against 100 mV from the AC gain" in line for line in log)


def test_fundamental_just_above_half_the_expected_passes(tmp_path):
    times, values = wave(1e6, 8, {3: 0.01})
    for code in thd.CODES:
        write(tmp_path, code, times, [0.051 * v for v in values], 1e6,
              2e-6, 8e-6, gain=1.0)
    out, _ = thd.figures(tmp_path)
    assert [float(line.split(" = ")[1]) for line in out] == \
        pytest.approx([1.0] * 3, rel=1e-3)


def test_peak_at_the_sweep_edge_gives_the_failing_value(tmp_path):
    times, values = wave(1e6, 8, {3: 0.01})
    for code in thd.CODES:
        write(tmp_path, code, times, values, 1e6, 2e-6, 8e-6,
              coarse=1e6 / 3.5)
    out, log = thd.figures(tmp_path)
    assert out == ["thd_pct = 100"] * 3
    assert any("no peak inside the AC sweep" in line for line in log)


def test_figures_once_per_code(tmp_path):
    for code, level in zip(thd.CODES, (0.002, 0.004, 0.006)):
        times, values = wave(1e6, 8, {3: level})
        write(tmp_path, code, times, values, 1e6, 2e-6, 8e-6)
    out, _ = thd.figures(tmp_path)
    assert [float(line.split(" = ")[1]) for line in out] == \
        pytest.approx([0.2, 0.4, 0.6], rel=1e-3)


@pytest.mark.parametrize("wave_text, tone_text, message", [
    (None, "1e6 0 1e-6 1 1e6 1e5 1e7", "thd_code0: no such file"),
    (" time x\n" + "".join(f" {i}e-7 0\n" for i in range(20)), None,
     "thd_tone0: no such file"),
    ("0 1\n", "1e6 0 1e-6 1 1e6 1e5 1e7", "header is not 'time x'"),
    (" time v(x)\n", "1e6 0 1e-6 1 1e6 1e5 1e7", "header is not 'time x'"),
    (" time x\n 0 1 2\n", "1e6 0 1e-6 1 1e6 1e5 1e7", "3 fields"),
    (" time x\n 0 abc\n", "1e6 0 1e-6 1 1e6 1e5 1e7", "not numeric"),
    (" time x\n 1 0\n 0 0\n", "1e6 0 1e-6 1 1e6 1e5 1e7", "does not rise"),
    (" time x\n" + "".join(f" {i}e-7 0\n" for i in range(20)), "1e6 0",
     "expected frequency"),
])
def test_broken_input_fails(tmp_path, wave_text, tone_text, message):
    if wave_text is not None:
        (tmp_path / "thd_code0").write_text(wave_text)
    if tone_text is not None:
        (tmp_path / "thd_tone0").write_text(tone_text)
    with pytest.raises(thd.BenchError, match=message):
        thd.figures(tmp_path, codes=(0,))


def test_against_ngspice_fourier(tmp_path):
    # ngspice's own fourier of the same waveform, its nine harmonics hold
    # only the second and third here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = """* thd against fourier
B1 n1 0 v = sin(2*3.14159265358979*1e6*time) + 0.008*sin(2*3.14159265358979*2e6*time + 0.4) + 0.012*sin(2*3.14159265358979*3e6*time + 1.1)
R1 n1 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 2n 6u 0 2n
fourier 1e6 v(n1)
linearize v(n1)
let x = v(n1)
wrdata wave x
.endc
.end
"""
    (tmp_path / "f.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "f.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-1500:]
    match = re.search(r"THD:\s*([0-9.eE+-]+)\s*%", done.stdout)
    assert match, done.stdout[-1500:]
    spice = float(match.group(1))
    times, values = thd.read_wave(tmp_path / "wave")
    ours = thd.thd_percent(times, values, 1e6, 1e-6, 6e-6)[0]
    print(f"ngspice fourier THD {spice:.4f} %, thd.py {ours:.4f} %")
    assert ours == pytest.approx(spice, rel=0.01)
    assert ours == pytest.approx(100 * math.hypot(0.008, 0.012), rel=0.01)


def test_amplitude_matches_the_deck():
    deck = (pathlib.Path(__file__).resolve().parents[2] / "benches"
            / "thd.sp").read_text()
    amplitudes = re.findall(r"\bsin\(0 ([0-9.]+) ", deck)
    amplitudes += re.findall(r"\[ 0 ([0-9.]+) \$fp \]", deck)
    assert len(amplitudes) == 2
    assert [float(a) for a in amplitudes] == [thd.AMPLITUDE] * 2
