"""Bias cell bench on the netlist that signoff hands over."""

import sys

import cell_run

FIGURES = ["core_ua", "vbn_v", "vbcp_v", "vbcn_v", "startup_us"]

# A live core runs above 1 uA at every corner, a dead one at a few nA
LIVE_UA = 0.1

# The final value is the mean from 9 to 10 us, and pd falls at 0.2 us
SETTLE_BY_US = 8.8


def judge(values):
    """Void a run whose core did not start, or settled too late to time."""
    if not values["core_ua"] >= LIVE_UA:
        raise cell_run.BenchError(
            f"the core did not start, {values['core_ua']:.3g} uA at 10 us")
    if not values["startup_us"] <= SETTLE_BY_US:
        raise cell_run.BenchError(
            f"the core settled {values['startup_us']:.3g} us after pd fell, "
            f"past the {SETTLE_BY_US} us that the bench can time")


if __name__ == "__main__":
    sys.exit(cell_run.main("bias", "bias", FIGURES, judge))
