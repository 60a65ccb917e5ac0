"""vcm_ref cell bench on the netlist that signoff hands over."""

import sys

import cell_run

FIGURES = ["vcm_on_v", "vcm_pd_v", "vcm_pd_slope_mv_ms"]

# At 0.1 mV/ms and a hold time constant of at most 3 ms, the level is
# within 0.3 mV of where it ends.
SETTLED_MV_MS = 0.1


def judge(values):
    """Void a run whose power-down level still moves."""
    slope = values["vcm_pd_slope_mv_ms"]
    if not abs(slope) <= SETTLED_MV_MS:
        raise cell_run.BenchError(
            f"vcm still moves {slope:+.3g} mV/ms at the end of power-down, "
            f"more than {SETTLED_MV_MS} mV/ms")


if __name__ == "__main__":
    sys.exit(cell_run.main("vcm", "vcm_ref", FIGURES, judge))
