"""f0 and Q of one mismatch sample."""

import pathlib
import sys

from ac import peak_and_q
from wrdata import run_post, read_columns

CODES = (4, 0, 7)

# values on the failing side of each row, for a response with no result
NO_F0 = {4: 0.0, 0: 1000.0, 7: 0.0}
NO_Q = 0.0


def read(path):
    """Frequencies and magnitudes of one wrdata file."""
    rows = read_columns(path, ["frequency", "h"], 5)
    return [row[0] for row in rows], [row[1] for row in rows]


def figures(folder):
    """Lines of name = value, and log lines, for the sample in folder."""
    results = {}
    for code in CODES:
        path = pathlib.Path(folder) / f"mismatch_code{code}"
        results[code] = peak_and_q(*read(path))

    # take the failing values where a code has no peak or -3 dB point
    log, f0_mhz, q = [], {}, NO_Q
    for code in CODES:
        f0, q_found, why = results[code]
        if f0 is None or q_found is None:
            log.append(f"mismatch: code {code}: {why}; the figures take "
                       f"their failing values")
            f0_mhz[code] = NO_F0[code]
        else:
            f0_mhz[code] = f0 / 1e6
            if code == 4:
                q = q_found

    out = [f"f0_mhz = {f0_mhz[4]:.6g}", f"q_code4 = {q:.6g}",
           f"f0_code0_mhz = {f0_mhz[0]:.6g}",
           f"f0_code7_mhz = {f0_mhz[7]:.6g}"]
    return out, log


if __name__ == "__main__":
    sys.exit(run_post("mismatch", figures))
