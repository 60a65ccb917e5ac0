"""THD of bp from the thd bench's wrdata files."""

import math
import pathlib
import sys

from wrdata import BenchError, run_post, read_wave

CODES = (0, 4, 7)
HARMONICS = range(2, 6)
POINTS_PER_PERIOD = 64
AMPLITUDE = 0.1
LEAST_FUNDAMENTAL = 0.5
EDGE = 1.06

# value on the failing side of the row, for a run with no tone
NO_THD = 100.0


def read_tone(path):
    """Tone frequency, the window read, the AC gain at f0 and the coarse
    sweep that found it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    fields = path.read_text().split()
    try:
        frequency, start, stop, gain, coarse, low, high = (
            float(field) for field in fields)
    except ValueError:
        raise BenchError(f"{path.name}: expected frequency, start, stop, "
                         f"gain and the coarse sweep")
    return {"frequency": frequency, "start": start, "stop": stop,
            "gain": gain, "coarse": coarse, "low": low, "high": high}


def resample(times, values, start, count, step):
    """Values at start + i step, cubic through the four nearest points."""
    result = []
    index = 0
    last = len(times) - 1
    for i in range(count):
        t = start + i * step
        while index < last - 1 and times[index + 1] < t:
            index += 1
        first = min(max(index - 1, 0), last - 3)
        xs = times[first:first + 4]
        ys = values[first:first + 4]
        value = 0.0
        for j in range(4):
            weight = 1.0
            for k in range(4):
                if k != j:
                    weight *= (t - xs[k]) / (xs[j] - xs[k])
            value += weight * ys[j]
        result.append(value)
    return result


def thd_percent(times, values, frequency, start, stop):
    """THD from the second to the fifth harmonic over whole periods, and
    the amplitude of the fundamental."""
    if frequency <= 0:
        raise BenchError(f"tone frequency {frequency} is not positive")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise BenchError(f"window of {periods:.4f} periods is not a whole "
                         f"number of periods")
    if start < times[0] - 1e-12 or stop > times[-1] + 1e-12:
        raise BenchError("window lies outside the waveform")
    periods = round(periods)
    count = periods * POINTS_PER_PERIOD
    step = (stop - start) / count
    samples = resample(times, values, start, count, step)

    def amplitude(harmonic):
        re = im = 0.0
        for i, sample in enumerate(samples):
            angle = 2 * math.pi * harmonic * periods * i / count
            re += sample * math.cos(angle)
            im -= sample * math.sin(angle)
        return 2 * math.hypot(re, im) / count

    fundamental = amplitude(1)
    if fundamental <= 0:
        return None, 0.0
    distortion = math.sqrt(sum(amplitude(k) ** 2 for k in HARMONICS))
    return 100 * distortion / fundamental, fundamental


def figures(folder, codes=CODES):
    out, log = [], []
    for code in codes:
        times, values = read_wave(pathlib.Path(folder) / f"thd_code{code}")
        tone = read_tone(pathlib.Path(folder) / f"thd_tone{code}")
        frequency = tone["frequency"]
        thd, why = None, ""
        if not tone["low"] * EDGE <= tone["coarse"] <= tone["high"] / EDGE:
            why = "no peak inside the AC sweep"
        else:
            thd, fundamental = thd_percent(times, values, frequency,
                                           tone["start"], tone["stop"])
            expected = tone["gain"] * AMPLITUDE
            if fundamental < LEAST_FUNDAMENTAL * expected:
                why = (f"fundamental {fundamental * 1e3:.3g} mV against "
                       f"{expected * 1e3:.3g} mV from the AC gain")
                thd = None
        if thd is None:
            log.append(f"thd: code {code}: {why}; thd_pct takes its failing "
                       f"value")
            thd = NO_THD
        log.append(f"thd: code {code} at {frequency / 1e6:.4f} MHz")
        out.append(f"thd_pct = {thd:.4g}")
    return out, log


if __name__ == "__main__":
    sys.exit(run_post("thd", figures))
