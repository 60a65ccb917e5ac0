"""Wake-up times of the duty-cycle bench from its wrdata files."""

import math
import pathlib
import sys

from wrdata import BenchError, run_post, read_wave

# enables of the duty cycle and of the long power-down run, with their codes
CYCLE = ((0.5e-3, 0), (1.5e-3, 7), (2.5e-3, 4), (3.5e-3, 0))
LONG = ((2e-6, 0),)
AMPLITUDE = 0.05
BAND_DB = 1.0
POINTS_PER_PERIOD = 64
EDGE = 1.06

# The wake-up must settle within WINDOW of the enable, and the tone runs
# on to TONE. The settled level is the envelope over the last
# SETTLE_PERIODS periods of the tone, all after WINDOW, so it starts at
# least 5 us after a wake-up at the row's limit. The AC gain times the
# tone must agree with it within AC_CHECK_DB.
WINDOW = 10e-6
TONE = 15e-6
SETTLE_PERIODS = 3
AC_CHECK_DB = 0.5


def read_tones(path):
    """f0 and peak gain of each code as the deck's AC found them, and
    whether the coarse peak lay inside its sweep."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["code", "f0", "gain", "coarse", "fstart",
                            "fstop"]:
        raise BenchError(f"{path.name}: header is not 'code f0 gain coarse "
                         f"fstart fstop'")
    tones = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            code = int(fields[0])
            frequency, gain, coarse, low, high = (float(f) for f in
                                                  fields[1:6])
            if len(fields) != 6:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path.name}: line {line!r} is not a code, "
                             f"f0, gain and the sweep")
        if frequency <= 0 or gain <= 0:
            raise BenchError(f"{path.name}: code {code} has f0 {frequency} "
                             f"and gain {gain}")
        inside = low * EDGE <= coarse <= high / EDGE
        tones[code] = (frequency, gain, inside)
    return tones


def window_samples(times, values, start, stop, step):
    """Values from start to stop at a fixed step, linear in between."""
    if start < times[0] or stop > times[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside "
                         f"the waveform")
    result = []
    index = 0
    count = int(round((stop - start) / step))
    for i in range(count + 1):
        t = start + i * step
        while index < len(times) - 2 and times[index + 1] < t:
            index += 1
        t0, t1 = times[index], times[index + 1]
        result.append((t, values[index] + (values[index + 1] - values[index])
                       * (t - t0) / (t1 - t0)))
    return result


def envelope(samples, frequency):
    """Half the peak-to-peak value over one period, every half period.

    Each point stands at the middle of its period. Because it is a
    peak-to-peak value, an offset of bp from vcm does not count as
    amplitude.
    """
    period = 1 / frequency
    start, stop = samples[0][0], samples[-1][0]
    points = []
    centre = start + period / 2
    index = 0
    while centre + period / 2 <= stop + 1e-15:
        low_edge, high_edge = centre - period / 2, centre + period / 2
        while samples[index][0] < low_edge:
            index += 1
        values = []
        j = index
        while j < len(samples) and samples[j][0] <= high_edge:
            values.append(samples[j][1])
            j += 1
        points.append((centre, (max(values) - min(values)) / 2))
        centre += period / 2
    return points


def band(settled):
    """Lower and upper edge of the band around the settled level."""
    return (settled * 10 ** (-BAND_DB / 20), settled * 10 ** (BAND_DB / 20))


def settled_level(times, values, enable, frequency, tone=TONE,
                  window=WINDOW, periods=SETTLE_PERIODS):
    """Mean envelope over the last whole periods of the tone."""
    start = enable + tone - periods / frequency
    if start < enable + window - 1e-12:
        raise BenchError(f"{periods} periods of {frequency / 1e6:.4g} MHz do "
                         f"not fit between {window * 1e6:.4g} and "
                         f"{tone * 1e6:.4g} us after the enable")
    step = 1 / (frequency * POINTS_PER_PERIOD)
    samples = window_samples(times, values, start, enable + tone, step)
    levels = [level for _, level in envelope(samples, frequency)]
    return sum(levels) / len(levels)


def wake_time(times, values, enable, frequency, settled, window=WINDOW,
              tone=TONE):
    """Time from enable until the envelope enters the band around the
    settled level for the last time, up to the end of the tone.

    Returns the time in seconds and a reason, which is empty when the
    envelope settles within the window. The entry is interpolated in dB
    between the last half period outside the band and the next one.
    """
    step = 1 / (frequency * POINTS_PER_PERIOD)
    samples = window_samples(times, values, enable, enable + tone, step)
    peaks = envelope(samples, frequency)
    if not peaks:
        return window, "no half period in the tone"
    low, high = band(settled)
    outside = [i for i, (_, level) in enumerate(peaks)
               if not low <= level <= high]
    if not outside:
        return peaks[0][0] - enable, ""
    last = outside[-1]
    if last == len(peaks) - 1 or peaks[last + 1][0] - enable > window:
        when, level = peaks[last]
        off = 20 * math.log10(max(level, 1e-12) / settled)
        return window, (f"envelope {off:+.2f} dB off the settled level at "
                        f"{(when - enable) * 1e6:.3g} us, after the "
                        f"{window * 1e6:.3g} us window")
    (ta, ea), (tb, eb) = peaks[last], peaks[last + 1]
    edge = low if ea < low else high
    da = 20 * math.log10(max(ea, 1e-12) / edge)
    db = 20 * math.log10(eb / edge)
    crossing = ta + (tb - ta) * da / (da - db) if da != db else tb
    return crossing - enable, ""


def wake(times, values, enable, frequency, gain):
    """Wake-up of one enable, its settled level against the AC gain times
    the tone in dB, and a reason that is empty when it settles."""
    settled = settled_level(times, values, enable, frequency)
    off = 20 * math.log10(max(settled, 1e-12) / (gain * AMPLITUDE))
    if abs(off) > AC_CHECK_DB:
        return WINDOW, off, (f"settled envelope {off:+.2f} dB off the AC "
                             f"gain times the tone, past {AC_CHECK_DB} dB")
    time, why = wake_time(times, values, enable, frequency, settled)
    return time, off, why


def figures(folder):
    folder = pathlib.Path(folder)
    tones = read_tones(folder / "wake_tones")
    out, log = [], []
    for name, schedule in (("wake_cycle", CYCLE), ("wake_long", LONG)):
        times, values = read_wave(folder / name)
        for enable, code in schedule:
            if code not in tones:
                raise BenchError(f"wake_tones: no code {code}")
            frequency, gain, inside = tones[code]
            where = f"{name} at {enable * 1e3:.4g} ms, code {code}"
            if inside:
                time, off, why = wake(times, values, enable, frequency, gain)
            else:
                time, off, why = WINDOW, None, "no peak inside the AC sweep"
            if why:
                log.append(f"dutycycle: {where}: {why}; wake_us is the "
                           f"window length")
            else:
                log.append(f"dutycycle: {where}: settled, level {off:+.3f} "
                           f"dB from the AC level")
            out.append(f"wake_us = {time * 1e6:.4g}")
    return out, log


if __name__ == "__main__":
    sys.exit(run_post("dutycycle", figures))
