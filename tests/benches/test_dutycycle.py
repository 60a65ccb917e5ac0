"""Wake-up measurement of the duty-cycle bench."""

import math
import pathlib
import re
import tomllib

import pytest

import dutycycle as dc

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = tomllib.loads(
    (ROOT / "tests" / "cases" / "benches" / "wake_cases.toml").read_text())
F0 = 1e6
SETTLED = 0.1
GAIN = SETTLED / dc.AMPLITUDE
HEADER = "code f0 gain coarse fstart fstop\n"


def tone(amplitudes, frequency=F0, enable=0.0, stop=None, points=64):
    """A tone from the enable whose amplitude is constant over each whole
    period, the last one repeating, in units of SETTLED."""
    stop = enable + dc.TONE if stop is None else stop
    step = 1 / (frequency * points)
    # one sample past the stop, as the deck's transients run on
    count = int(round((stop - enable) / step)) + 1
    times, values = [], []
    for index in range(count + 1):
        t = index * step
        period = min(int(index // points), len(amplitudes) - 1)
        times.append(enable + t)
        values.append(amplitudes[period] * SETTLED
                      * math.sin(2 * math.pi * frequency * t))
    return times, values


def stepped(level, settle_at, enable=1e-6, settled=SETTLED, frequency=F0,
            points=200):
    """A tone whose envelope is level x settled until settle_at."""
    step = 1 / (frequency * points)
    stop = enable + dc.TONE
    times = [i * step for i in range(int(stop / step) + 2)]
    values = []
    for t in times:
        scale = 0.0 if t < enable else (level if t < enable + settle_at
                                        else 1.0)
        values.append(scale * settled * math.sin(2 * math.pi * frequency * t))
    return times, values


def bandpass_from_rest(f0, q, stop, points=400):
    """Ideal bandpass of unit peak gain driven at f0 from rest."""
    w0 = 2 * math.pi * f0
    h = 1 / (f0 * points)

    def slope(t, state):
        x, v = state
        drive = (w0 / q) * w0 * math.cos(w0 * t)
        return (v, drive - (w0 / q) * v - w0 * w0 * x)

    state = (0.0, 0.0)
    times, values = [0.0], [0.0]
    t = 0.0
    while t < stop:
        k1 = slope(t, state)
        k2 = slope(t + h / 2, [s + h / 2 * k for s, k in zip(state, k1)])
        k3 = slope(t + h / 2, [s + h / 2 * k for s, k in zip(state, k2)])
        k4 = slope(t + h, [s + h * k for s, k in zip(state, k3)])
        state = tuple(s + h / 6 * (a + 2 * b + 2 * c + d)
                      for s, a, b, c, d in zip(state, k1, k2, k3, k4))
        t += h
        times.append(t)
        values.append(state[0])
    return times, values


def write(folder, tones=None, cycle=None, long=None):
    if tones is not None:
        (folder / "wake_tones").write_text(tones)
    for name, text in (("wake_cycle", cycle), ("wake_long", long)):
        if text is not None:
            (folder / name).write_text(text)


def wave_text(times, values):
    return " time x\n" + "".join(f" {t:.12e} {v:.12e}\n"
                                 for t, v in zip(times, values))


def at_every_enable(folder, tones, times, values):
    """The same wave after each enable of the cycle and of the long run,
    with times relative to the enable."""
    cycle = []
    for enable, _ in dc.CYCLE:
        cycle += [(enable + t, v) for t, v in zip(times, values)]
    long_enable = dc.LONG[0][0]
    write(folder, tones, wave_text([t for t, _ in cycle],
                                   [v for _, v in cycle]),
          wave_text([long_enable + t for t in times], values))


def tones_text(frequency, gain=GAIN):
    return HEADER + "".join(f"{code} {frequency:.9g} {gain:.9g} "
                            f"{frequency:.9g} {frequency / 5:.9g} "
                            f"{frequency * 5:.9g}\n" for code in (0, 7, 4))


def wakes(folder):
    out, log = dc.figures(folder)
    return [float(line.split(" = ")[1]) for line in out], log


# hand-worked cases of tests/cases/benches/wake_cases.toml

@pytest.mark.parametrize("name", [name for name, case in CASES.items()
                                  if "wake_us" in case])
def test_case_by_hand(tmp_path, name):
    case = CASES[name]
    frequency = case["frequency_mhz"] * 1e6
    times, values = tone(case["amplitudes"], frequency)
    at_every_enable(tmp_path, tones_text(frequency), times, values)
    figures, log = wakes(tmp_path)
    print(f"{name}: {figures} us, hand {case['wake_us']} us")
    assert figures == pytest.approx([case["wake_us"]] * 5, abs=5e-4)
    unsettled = [line for line in log if "window length" in line]
    assert len(unsettled) == (5 if case.get("unsettled") else 0)


@pytest.mark.parametrize("name", [name for name, case in CASES.items()
                                  if "fails" in case])
def test_case_that_must_fail(tmp_path, name):
    case = CASES[name]
    frequency = case["frequency_mhz"] * 1e6
    stop = case.get("stop_us")
    times, values = tone(case["amplitudes"], frequency,
                         stop=None if stop is None else stop * 1e-6)
    at_every_enable(tmp_path, tones_text(frequency), times, values)
    if "wave" in case:
        (tmp_path / "wake_cycle").unlink()
        if case["wave"]:
            (tmp_path / "wake_cycle").write_text(case["wave"])
    with pytest.raises(dc.BenchError, match=case["fails"]):
        dc.figures(tmp_path)


def test_cases_cover_the_list_of_the_measurement():
    assert {"rising", "overshoot", "leaves_again", "late", "growing",
            "too_slow", "cut_short", "missing", "garbled"} <= set(CASES)


# settled level and the AC cross-check

def test_settled_level_is_the_mean_of_the_last_periods():
    times, values = tone([1.0] * 12 + [0.8, 1.0, 1.2])
    level = dc.settled_level(times, values, 0.0, F0)
    # points 0.8, 0.9, 1.0, 1.1 and 1.2 of the last three periods
    assert level == pytest.approx(SETTLED, rel=1e-9)
    times, values = tone([1.0] * 12 + [1.2, 1.0, 0.8])
    assert dc.settled_level(times, values, 0.0, F0) == pytest.approx(
        SETTLED, rel=1e-9)


def test_settled_level_ignores_the_start_of_the_tone():
    times, values = tone([3.0] * 12 + [1.0])
    assert dc.settled_level(times, values, 0.0, F0) == pytest.approx(
        SETTLED, rel=1e-9)


@pytest.mark.parametrize("off_db, settles", [
    (0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_ac_level_cross_check(tmp_path, off_db, settles):
    times, values = tone([0.5, 1.0])
    # settled level off_db above the AC gain times the tone
    gain = GAIN * 10 ** (-off_db / 20)
    at_every_enable(tmp_path, tones_text(F0, gain), times, values)
    figures, log = wakes(tmp_path)
    if settles:
        assert figures == pytest.approx([1.0] * 5, abs=0.5)
        assert all(f"level {off_db:+.3f} dB" in line for line in log)
    else:
        assert figures == [dc.WINDOW * 1e6] * 5
        assert all("off the AC gain times the tone, past 0.5 dB" in line
                   for line in log)


def test_dead_output_reads_the_window(tmp_path):
    times, values = tone([0.0])
    at_every_enable(tmp_path, tones_text(F0), times, values)
    figures, log = wakes(tmp_path)
    assert figures == [dc.WINDOW * 1e6] * 5
    assert all("off the AC gain" in line for line in log)


# band edges and the window

@pytest.mark.parametrize("level, inside", [
    (10 ** (-0.99 / 20), True), (10 ** (-1.01 / 20), False),
    (10 ** (0.99 / 20), True), (10 ** (1.01 / 20), False)])
def test_band_edges(level, inside):
    times, values = tone([level] * 5 + [1.0])
    wake, why = dc.wake_time(times, values, 0.0, F0, SETTLED)
    assert why == ""
    if inside:
        assert wake == pytest.approx(0.5e-6)
    else:
        assert wake == pytest.approx(5.0e-6, abs=0.5e-6)


@pytest.mark.parametrize("periods, settles", [(9, True), (10, False)])
def test_entry_just_inside_or_past_the_window(periods, settles):
    # the last point outside is at periods - 0.5 us, the next inside at
    # periods us; a 10 us entry is still inside the window
    times, values = tone([0.5] * periods + [1.0])
    wake, why = dc.wake_time(times, values, 0.0, F0, SETTLED)
    if settles:
        assert why == "" and wake < dc.WINDOW
        assert wake > (periods - 0.5) * 1e-6
    else:
        assert wake == dc.WINDOW and "after the 10 us window" in why


def test_envelope_that_settles_at_a_known_time():
    times, values = stepped(0.5, 3e-6)
    wake, why = dc.wake_time(times, values, 1e-6, F0, SETTLED)
    assert why == ""
    assert wake == pytest.approx(3e-6, abs=0.5 / F0)


def test_envelope_just_past_five_us_fails_the_row():
    times, values = stepped(0.5, 5.2e-6)
    wake, _ = dc.wake_time(times, values, 1e-6, F0, SETTLED)
    assert wake * 1e6 > 5.0


def test_too_large_also_counts_as_unsettled():
    times, values = stepped(1.5, 4e-6)
    wake, _ = dc.wake_time(times, values, 1e-6, F0, SETTLED)
    assert wake == pytest.approx(4e-6, abs=0.5 / F0)


@pytest.mark.parametrize("f0, q", [(1e6, 3.0), (2.5e6, 3.5)])
def test_ideal_bandpass_from_rest_by_hand(f0, q):
    # the envelope 1 - exp(-t / tau) reaches -1 dB at -ln(1 - 10^(-1/20))
    # = 2.21 tau, with tau = 2 Q / w0, and settles at the unit peak gain
    tau = 2 * q / (2 * math.pi * f0)
    times, values = bandpass_from_rest(f0, q, dc.TONE + 1e-6)
    settled = dc.settled_level(times, values, 0.0, f0)
    assert settled == pytest.approx(1.0, rel=1e-3)
    wake, why = dc.wake_time(times, values, 0.0, f0, settled)
    assert why == ""
    hand = -math.log(1 - 10 ** (-1 / 20)) * tau
    assert hand / tau == pytest.approx(2.21, abs=0.01)
    assert wake == pytest.approx(hand, rel=0.10)


# the deck's own files

def test_five_wakes_in_order(tmp_path):
    times, values = tone([0.5] * 3 + [1.0])
    cycle = []
    for index, (enable, _) in enumerate(dc.CYCLE):
        # each wake of the cycle one period later than the one before
        shifted = tone([0.5] * (3 + index) + [1.0])[1]
        cycle += [(enable + t, v) for t, v in zip(times, shifted)]
    long_times = [dc.LONG[0][0] + t for t in times]
    write(tmp_path, tones_text(F0),
          wave_text([t for t, _ in cycle], [v for _, v in cycle]),
          wave_text(long_times, values))
    figures, log = wakes(tmp_path)
    # the last point outside is at n - 0.5 us (0.5 A), the next at n us
    # ((0.5 + 1) / 2 = 0.75 A) is still outside, so the entry lies between
    # n and n + 0.5 us
    for figure, periods in zip(figures, (3, 4, 5, 6, 3)):
        assert periods < figure < periods + 0.5
    assert len(log) == 5


@pytest.mark.parametrize("tones, cycle, message", [
    (None, " time x\n", "wake_tones: no such file"),
    ("code f0 gain\n", " time x\n", "header is not"),
    (HEADER + "0 x 2 1e6 2e5 5e6\n", " time x\n", "is not a code"),
    (HEADER + "0 1e6 2 1e6 2e5\n", " time x\n", "is not a code"),
    (HEADER + "0 1e6 0 1e6 2e5 5e6\n", " time x\n", "gain 0"),
    (HEADER + "0 1e6 2 1e6 2e5 5e6\n", None, "wake_cycle: no such file"),
    (HEADER + "0 1e6 2 1e6 2e5 5e6\n", "0 1\n", "header is not 'time x'"),
    (HEADER + "0 1e6 2 1e6 2e5 5e6\n", " time v(bp)\n",
     "header is not 'time x'"),
    (HEADER + "0 1e6 2 1e6 2e5 5e6\n", " time x\n 0 1 2\n", "3 fields"),
    (HEADER + "0 1e6 2 1e6 2e5 5e6\n", " time x\n 1 0\n 0 0\n",
     "does not rise"),
])
def test_broken_input_fails(tmp_path, tones, cycle, message):
    write(tmp_path, tones, cycle)
    with pytest.raises(dc.BenchError, match=message):
        dc.figures(tmp_path)


def test_peak_at_the_sweep_edge_gives_the_window(tmp_path):
    times, values = tone([0.5] * 3 + [1.0])
    tones = (HEADER + f"0 1e6 {GAIN} 2.1e5 2e5 5e6\n"
             f"7 1e6 {GAIN} 1e6 2e5 5e6\n4 1e6 {GAIN} 1e6 2e5 5e6\n")
    at_every_enable(tmp_path, tones, times, values)
    figures, log = wakes(tmp_path)
    assert figures[0] == figures[3] == figures[4] == 10.0
    assert 3.0 < figures[1] < 3.5
    assert sum("no peak inside the AC sweep" in line for line in log) == 3


def test_window_outside_the_wave_fails():
    times, values = stepped(1.0, 0.0)
    with pytest.raises(dc.BenchError, match="outside"):
        dc.wake_time(times, values, 2e-6, F0, SETTLED)


def test_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "dutycycle.sp").read_text()
    params = dict(re.findall(r"\b(t[a-e]|tone)=([0-9.]+[mu])", deck))
    scale = {"m": 1e-3, "u": 1e-6}
    value = {k: float(v[:-1]) * scale[v[-1]] for k, v in params.items()}
    assert [t for t, _ in dc.CYCLE] == pytest.approx(
        [value["ta"], value["tb"], value["tc"], value["td"]])
    assert [t for t, _ in dc.LONG] == pytest.approx([value["te"]])
    assert value["tone"] == pytest.approx(dc.TONE)
    assert "alterparam amp = 0.05" in deck
    assert f"{dc.AMPLITUDE}" == "0.05"

    # each transient runs half a microsecond past the last tone
    stops = [float(v) * scale[u] for v, u in
             re.findall(r"^tran 5n ([0-9.]+)([mu])", deck, re.M)]
    assert stops == pytest.approx([value["td"] + dc.TONE + 0.5e-6,
                                   value["te"] + dc.TONE + 0.5e-6])
