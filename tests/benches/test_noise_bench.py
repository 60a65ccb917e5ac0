"""Noise of the noise bench, and a hand calculation of its pair noise."""

import math
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

import noise
import spice_run
from wrdata import BenchError

DECK = spice_run.ROOT / "benches" / "noise.sp"
SCRIPT = spice_run.ROOT / "benches" / "noise.py"
CASES = spice_run.ROOT / "tests" / "cases" / "benches"
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
GAMMA = 2 / 3
LIMIT = 0.25

# figures of the known file, whose device totals add to 1e-8 V2
KNOWN = {"vn_in_uvrms": 100.0, "vn_out_uvrms": 56.0, "f0_mhz": 2.75,
         "gain_f0": 1.12, "share_pair_pct": 25.0, "share_tail_pct": 1.0,
         "share_pmos_mirror_pct": 34.0, "share_nmos_mirror_pct": 16.0,
         "share_bias_pct": 13.0, "share_other_pct": 11.0}
KNOWN_POWER = 1e-8


def known_entries():
    """Names and values of the known file, as written."""
    lines = (CASES / "noise2_known").read_text().splitlines()
    start, end = lines.index("Variables:"), lines.index("Values:")
    names = [line.strip().split("\t")[1] for line in lines[start + 1:end]]
    values = [line.split()[-1] for line in lines[end + 1:] if line.strip()]
    return list(zip(names, values))


def write_raw(folder, entries):
    """A one-point ASCII raw file as ngspice writes it."""
    lines = ["Title: * noise at tt", "Plotname: Integrated Noise",
             "Flags: real", f"No. Variables: {len(entries)}", "No. Points: 1",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage"
              for index, (name, _) in enumerate(entries)]
    lines.append("Values:")
    lines += [(" 0" if index == 0 else "") + f"\t{value}"
              for index, (_, value) in enumerate(entries)]
    (folder / "noise2.raw").write_text("\n".join(lines) + "\n")


def fill(folder, entries=None):
    shutil.copy(CASES / "noise_peak_known", folder / "noise_peak")
    if entries is None:
        shutil.copy(CASES / "noise2_known", folder / "noise2.raw")
    else:
        write_raw(folder, entries)


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def with_total(total):
    """The known entries with inoise_total replaced."""
    return [(name, f"{total:.15e}" if name == "v(inoise_total)" else value)
            for name, value in known_entries()]


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_known_file(tmp_path):
    fill(tmp_path)
    out, log = noise.figures(tmp_path)
    print("\n".join(log + out))
    assert [line.split(" = ")[0] for line in out] == list(KNOWN)
    assert parse(out) == pytest.approx(KNOWN, rel=1e-9)
    assert log == ["noise: f0 2.7500 MHz, 13 devices add to 100.00 % of "
                   "inoise_total"]


def test_entries_by_kind_are_left_out():
    entries = [(name[2:-1], float(value)) for name, value in known_entries()]
    devices = dict(noise.device_totals(entries))
    assert len(devices) == 13
    assert devices["n.xl.xg1.xpair.xa0.nsg13_hv_nmos"] == 4e-5
    assert devices["n.xl.xbias.xr1.nr1"] == 2e-5
    assert not any(name.endswith(("_flicker", "_idid", "noise", "_thermal"))
                   for name in devices)


def test_script_prints_the_figures(tmp_path):
    fill(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert parse(figures) == pytest.approx(KNOWN, rel=1e-9)


@pytest.mark.parametrize("added", [1.019, 0.981, 1.0, 1.0199, 0.9801])
def test_sum_just_inside_the_bound_passes(tmp_path, added):
    fill(tmp_path, with_total(math.sqrt(KNOWN_POWER / added)))
    out, log = noise.figures(tmp_path)
    values = parse(out)
    shares = sum(value for name, value in values.items()
                 if name.startswith("share_"))
    print(f"groups at {100 * added:.2f} %: shares add to {shares:.3f} %")
    assert shares == pytest.approx(100 * added, rel=1e-3)
    assert f"add to {100 * added:.2f} %" in log[0]


@pytest.mark.parametrize("added", [1.021, 0.979, 1.0201, 0.9799])
def test_sum_just_past_the_bound_fails(tmp_path, added):
    fill(tmp_path, with_total(math.sqrt(KNOWN_POWER / added)))
    with pytest.raises(BenchError, match=f"add to {100 * added:.2f} % of "
                       f"inoise_total in power, outside 98 to 102 %"):
        noise.figures(tmp_path)


def test_sum_past_the_bound_exits_non_zero(tmp_path):
    fill(tmp_path, with_total(math.sqrt(KNOWN_POWER / 1.03)))
    done = run_script(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "add to 103.00 %" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("missing", ["noise2.raw", "noise_peak"])
def test_missing_file_fails(tmp_path, missing):
    fill(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(BenchError, match=f"{missing}: no such file"):
        noise.figures(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert f"noise: {missing}: no such file" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("\t4.000000000000000e-05\n", "\t4.00000000000O000e-05\n",
     r"value 2 \(inoise_total_n.xl.xg1.xpair.xa0.nsg13_hv_nmos\) is not one "
     r"number"),
    ("\t5.600000000000000e-05\n", "\t5.6e-05 1e-06\n",
     r"value 1 \(onoise_total\) is not one number"),
    ("\t5.600000000000000e-05\n", "\tnan\n", "onoise_total is nan"),
    ("\t5.600000000000000e-05\n", "\t-5.6e-05\n", "onoise_total is -5.6e-05"),
    ("\t5.600000000000000e-05\n", "", "25 values for 26 variables"),
    ("\t3\tv(inoise", "\t3 v(inoise", "line 10 is not variable 3"),
    ("No. Variables: 26", "No. Variables: 2x", "expected a count"),
    ("No. Points: 1", "No. Points: 400", "expected a count"),
    ("Values:", "Value:", "then no 'Values:'"),
    ("v(inoise_total)\t", "v(inoise_sum)\t", "no entry inoise_total"),
    ("v(onoise_total)\t", "v(onoise_sum)\t", "no entry onoise_total"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    fill(tmp_path)
    text = (tmp_path / "noise2.raw").read_text()
    assert old in text
    (tmp_path / "noise2.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError, match=message):
        noise.figures(tmp_path)


def test_garbled_peak_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "noise_peak").write_text("2.75E+06 1.12 2.7E+06 857143\n")
    with pytest.raises(BenchError, match="expected f0, gain and the coarse"):
        noise.figures(tmp_path)


@pytest.mark.parametrize("peak", ["857143 0.2 857143 857143 1.05E+07",
                                  "1.05E+07 0.2 1.05E+07 857143 1.05E+07"])
def test_no_peak_gives_the_failing_value(tmp_path, peak):
    fill(tmp_path)
    (tmp_path / "noise_peak").write_text(peak + "\n")
    out, log = noise.figures(tmp_path)
    print(log)
    assert parse(out)["vn_in_uvrms"] == noise.NO_NOISE
    assert "noise: no peak inside the AC sweep from 0.8571 to 10.5 MHz; " \
        "vn_in_uvrms takes its failing value" in log


def test_sentinel_fails_its_row():
    limits = tomllib.loads((spice_run.ROOT / "signoff"
                            / "bpf_biquad.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert noise.NO_NOISE > rows["noise_in"]["max"]


# compare the schematic's pair noise with 8 k T gamma / Gm
def active_segments(deck):
    """Pair segments on at the deck's code: s0 always, s1 to s3 by bit."""
    levels = dict(re.findall(r"(?m)^Vc(\d) c\d 0 dc (\S+)$", deck))
    assert sorted(levels) == ["0", "1", "2"], levels
    assert set(levels.values()) <= {"0", "{vdd}"}, levels
    return [0] + [int(bit) + 1 for bit, level in sorted(levels.items())
                  if level == "{vdd}"]


def hand_pair_noise(f0, gm_unit):
    """Pair noise at the input in uVrms, from f0/2 to 2 f0.

    G1, G3 and the three G2 units reach the input with gain 1, and the
    three G4 units with gain f0/f, each over 1.5 f0 of band.
    """
    density = 8 * BOLTZMANN * TEMPERATURE * GAMMA / gm_unit
    return 1e6 * math.sqrt(density * (5 * 1.5 * f0 + 3 * 1.5 * f0))


def within(simulated, hand, limit=LIMIT):
    return abs(simulated / hand - 1) <= limit


@pytest.fixture(scope="module")
def schematic(tt_runs):
    folder = tt_runs["noise"]
    out, log = noise.figures(folder)
    print("\n".join(log + out))
    text = (folder / "run.log").read_text()
    gm = {int(segment): float(value) for segment, value
          in re.findall(r"(?m)^gm_a(\d) = (\S+)", text)}
    assert sorted(gm) == [0, 1, 2, 3], text[-2000:]
    return parse(out), log, gm


def test_pair_noise_near_the_hand_figure(schematic):
    values, log, gm = schematic
    segments = active_segments(DECK.read_text())
    gm_unit = sum(gm[segment] for segment in segments)
    simulated = values["vn_in_uvrms"] * math.sqrt(
        values["share_pair_pct"] / 100)
    hand = hand_pair_noise(values["f0_mhz"] * 1e6, gm_unit)
    print(f"segments {segments}, Gm {gm_unit * 1e6:.3f} uS, f0 "
          f"{values['f0_mhz']:.4f} MHz: pair noise {simulated:.1f} uVrms "
          f"simulated, {hand:.1f} uVrms by hand")
    assert not any("failing" in line for line in log)
    assert within(simulated, hand)


def test_idle_segments_carry_no_gm(schematic):
    _, _, gm = schematic
    segments = active_segments(DECK.read_text())
    idle = [gm[segment] for segment in range(4) if segment not in segments]
    print(f"gm of the idle segments {idle}")
    assert idle and max(idle) < 1e-3 * min(gm[segment]
                                           for segment in segments)


def test_code_of_the_deck_is_4():
    assert active_segments(DECK.read_text()) == [0, 3]
    assert active_segments("Vc0 c0 0 dc {vdd}\nVc1 c1 0 dc 0\n"
                           "Vc2 c2 0 dc {vdd}\n") == [0, 1, 3]


def test_hand_figure_by_hand():
    # 12 f0 of band at 8 k T gamma / Gm
    density = 8 * 1.380649e-23 * 300.15 * (2 / 3) / 20e-6
    assert hand_pair_noise(3e6, 20e-6) == pytest.approx(
        1e6 * math.sqrt(12 * 3e6 * density), rel=1e-12)


@pytest.mark.parametrize("scale, inside", [(1.24, True), (1.26, False),
                                           (0.76, True), (0.74, False)])
def test_comparison_bound(scale, inside):
    assert within(scale * 200.0, 200.0) is inside
