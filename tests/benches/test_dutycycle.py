"""Wake-up measurement of the duty-cycle bench."""

import math
import pathlib
import re

import pytest

import dutycycle as dc

ROOT = pathlib.Path(__file__).resolve().parents[2]
F0 = 1e6


def stepped(level, settle_at, enable=1e-6, stop=12e-6, settled=0.1,
            frequency=F0, points=200):
    """A tone whose envelope is level x settled until settle_at."""
    step = 1 / (frequency * points)
    times = [i * step for i in range(int(stop / step) + 1)]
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


def test_envelope_that_settles_at_a_known_time():
    times, values = stepped(0.5, 3e-6)
    wake, why = dc.wake_time(times, values, 1e-6, F0, 0.1)
    assert why == ""
    assert wake == pytest.approx(3e-6, abs=0.5 / F0)


def test_envelope_just_past_five_us_fails_the_row():
    times, values = stepped(0.5, 5.2e-6)
    wake, _ = dc.wake_time(times, values, 1e-6, F0, 0.1)
    assert wake * 1e6 > 5.0


def test_envelope_within_the_band_gives_the_first_peak():
    times, values = stepped(1.0, 0.0)
    wake, why = dc.wake_time(times, values, 1e-6, F0, 0.1)
    assert why == "" and wake <= 0.5 / F0 + 1e-12


def test_envelope_that_never_settles_gives_the_window():
    times, values = stepped(0.5, 20e-6, stop=12e-6)
    wake, why = dc.wake_time(times, values, 1e-6, F0, 0.1)
    assert wake == dc.WINDOW
    assert "off at the end of the window" in why


def test_too_large_also_counts_as_unsettled():
    times, values = stepped(1.5, 4e-6)
    wake, _ = dc.wake_time(times, values, 1e-6, F0, 0.1)
    assert wake == pytest.approx(4e-6, abs=0.5 / F0)


@pytest.mark.parametrize("f0, q", [(1e6, 3.0), (2.5e6, 3.5)])
def test_ideal_bandpass_from_rest_by_hand(f0, q):
    # the envelope 1 - exp(-t / tau) reaches -1 dB at -ln(1 - 10^(-1/20))
    # = 2.21 tau, with tau = 2 Q / w0
    tau = 2 * q / (2 * math.pi * f0)
    times, values = bandpass_from_rest(f0, q, 12e-6)
    wake, why = dc.wake_time(times, values, 0.0, f0, 1.0)
    assert why == ""
    hand = -math.log(1 - 10 ** (-1 / 20)) * tau
    assert hand / tau == pytest.approx(2.21, abs=0.01)
    assert wake == pytest.approx(hand, rel=0.10)


def write(folder, tones=None, cycle=None, long=None):
    if tones is not None:
        (folder / "wake_tones").write_text(tones)
    for name, text in (("wake_cycle", cycle), ("wake_long", long)):
        if text is not None:
            (folder / name).write_text(text)


def wave_text(times, values):
    return " time x\n" + "".join(f" {t:.9e} {v:.9e}\n"
                                 for t, v in zip(times, values))


def five_wakes(folder, tones):
    """Every wake of the cycle settling at 3 us, the long one at 2 us."""
    times, values = stepped(0.5, 3e-6, enable=0, stop=11e-6)
    shifted = []
    for enable, _ in dc.CYCLE:
        shifted += [(enable + t, v) for t, v in zip(times, values)]
    cycle = wave_text([t for t, _ in shifted], [v for _, v in shifted])
    long_times, long_values = stepped(0.5, 2e-6, enable=2e-6, stop=13e-6)
    write(folder, tones, cycle, wave_text(long_times, long_values))


def test_five_wakes_in_order(tmp_path):
    tones = ("code f0 gain coarse fstart fstop\n0 1e6 2 1e6 2e5 5e6\n"
             "7 1e6 2 1e6 2e5 5e6\n4 1e6 2 1e6 2e5 5e6\n")
    five_wakes(tmp_path, tones)
    out, log = dc.figures(tmp_path)
    values = [float(line.split(" = ")[1]) for line in out]
    assert values[:4] == pytest.approx([3.0] * 4, abs=0.5)
    assert values[4] == pytest.approx(2.0, abs=0.5)
    assert len(log) == 5


HEADER = "code f0 gain coarse fstart fstop\n"
GOOD = HEADER + "0 1e6 2 1e6 2e5 5e6\n"


@pytest.mark.parametrize("tones, cycle, message", [
    (None, " time x\n", "wake_tones: no such file"),
    ("code f0 gain\n", " time x\n", "header is not"),
    (HEADER + "0 x 2 1e6 2e5 5e6\n", " time x\n", "is not a code"),
    (HEADER + "0 1e6 2 1e6 2e5\n", " time x\n", "is not a code"),
    (HEADER + "0 1e6 0 1e6 2e5 5e6\n", " time x\n", "gain 0"),
    (GOOD, None, "wake_cycle: no such file"),
    (GOOD, "0 1\n", "header is not 'time x'"),
    (GOOD, " time v(bp)\n", "header is not 'time x'"),
    (GOOD, " time x\n 0 1 2\n", "3 fields"),
    (GOOD, " time x\n 1 0\n 0 0\n", "does not rise"),
])
def test_broken_input_fails(tmp_path, tones, cycle, message):
    write(tmp_path, tones, cycle)
    with pytest.raises(dc.BenchError, match=message):
        dc.figures(tmp_path)


def test_peak_at_the_sweep_edge_gives_the_window(tmp_path):
    tones = (HEADER + "0 1e6 2 2.1e5 2e5 5e6\n7 1e6 2 1e6 2e5 5e6\n"
             "4 1e6 2 1e6 2e5 5e6\n")
    five_wakes(tmp_path, tones)
    out, log = dc.figures(tmp_path)
    values = [float(line.split(" = ")[1]) for line in out]
    assert values[0] == values[3] == values[4] == 10.0
    assert values[1] == pytest.approx(3.0, abs=0.5)
    assert sum("no peak inside the AC sweep" in line for line in log) == 3


def test_window_outside_the_wave_fails():
    times, values = stepped(1.0, 0.0, stop=5e-6)
    with pytest.raises(dc.BenchError, match="outside"):
        dc.wake_time(times, values, 1e-6, F0, 0.1)


def test_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "dutycycle.sp").read_text()
    params = dict(re.findall(r"\b(t[a-e])=([0-9.]+[mu])", deck))
    scale = {"m": 1e-3, "u": 1e-6}
    value = {k: float(v[:-1]) * scale[v[-1]] for k, v in params.items()}
    assert [t for t, _ in dc.CYCLE] == pytest.approx(
        [value["ta"], value["tb"], value["tc"], value["td"]])
    assert [t for t, _ in dc.LONG] == pytest.approx([value["te"]])
    assert "alterparam amp = 0.05" in deck
    assert f"{dc.AMPLITUDE}" == "0.05"
