"""f0 and Q of the ac bench from its wrdata files."""

import math
import pathlib
import sys

from wrdata import BenchError, run_post, read_columns

CODES = range(8)
CASES = (("unloaded", 1), ("loaded", 2))

# values on the failing side of each row, for a response with no result
NO_F0 = {0: 1000.0, 7: 0.0}
NO_Q = 0.0


def read(path):
    """Frequencies and the columns of one wrdata file."""
    return read_columns(path, ["frequency", "hu", "hl"], 5)


def peak_and_q(frequency, magnitude):
    """f0 at the peak and Q from the -3 dB points, or the reason for none.

    The peak is a parabola through the three highest points in dB against
    log frequency, and each -3 dB point is interpolated linearly there.
    """
    if any(m <= 0 or not math.isfinite(m) for m in magnitude):
        return None, None, "magnitude not positive and finite"
    x = [math.log(f) for f in frequency]
    y = [20 * math.log10(m) for m in magnitude]
    top = max(range(len(y)), key=lambda i: y[i])
    if top in (0, len(y) - 1):
        return None, None, "no peak inside the sweep"

    # parabola through the top three points
    x0, x1, x2 = x[top - 1], x[top], x[top + 1]
    y0, y1, y2 = y[top - 1], y[top], y[top + 1]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0)
         + x0 * x0 * (y1 - y2)) / denominator
    peak_x = -b / (2 * a) if a < 0 else x1
    peak_y = a * peak_x * peak_x + b * peak_x + (y1 - a * x1 * x1 - b * x1)
    level = peak_y - 10 * math.log10(2)

    def crossing(indices):
        for i, j in zip(indices, indices[1:]):
            if (y[i] - level) * (y[j] - level) <= 0 and y[i] != y[j]:
                return math.exp(x[i] + (x[j] - x[i]) * (level - y[i])
                                / (y[j] - y[i]))
        return None

    low = crossing(list(range(top, -1, -1)))
    high = crossing(list(range(top, len(y))))
    f0 = math.exp(peak_x)
    if low is None:
        return f0, None, "no -3 dB point below the peak"
    if high is None:
        return f0, None, "no -3 dB point above the peak"
    return f0, f0 / (high - low), ""


def figures(folder, codes=CODES):
    """Lines of name = value, and log lines, for every code and case."""
    out, log = [], []
    results = {}
    for code in codes:
        rows = read(pathlib.Path(folder) / f"ac_code{code}")
        frequency = [row[0] for row in rows]
        for case, column in CASES:
            f0, q, why = peak_and_q(frequency, [row[column] for row in rows])
            results[(code, case)] = (f0, q, why)
    for case, _ in CASES:
        out.append(f"ac: {case}")
        for code in codes:
            f0, q, why = results[(code, case)]
            if f0 is None or q is None:
                log.append(f"ac: code {code} {case}: {why}; the figures "
                           f"take their failing values")
                f0_mhz = NO_F0.get(code, 0.0)
                q = NO_Q
            else:
                f0_mhz = f0 / 1e6
            out.append(f"f0_code{code}_mhz = {f0_mhz:.5g}")
            out.append(f"q_code{code} = {q:.5g}")
    return out, log


if __name__ == "__main__":
    sys.exit(run_post("ac", figures))
