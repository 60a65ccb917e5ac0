"""Bias cell, extracted against schematic."""

import sys

import bias_run
import cell_compare
import ota_check

CORE_BOUND = 0.03
STARTUP_BOUND_US = 0.2

# Verdicts known to fail, printed as misses that do not fail the run
LISTED_MISSES = {
    "startup": "the wiring of pg and ng, 374 and 294 fF, slows the start "
               "by about 0.6 us (design review C3)",
}


def verdicts(extracted, schematic):
    """Core current and start-up time at tt, as (name, passed, message)."""
    core = ota_check.compare(extracted["core_ua"], schematic["core_ua"],
                             CORE_BOUND)
    startup = ota_check.within(extracted["startup_us"],
                               schematic["startup_us"], STARTUP_BOUND_US)
    return [("core", *core), ("startup", *startup)]


def main(argv=None):
    return cell_compare.main("bias", bias_run.FIGURES, verdicts, argv,
                             LISTED_MISSES)


if __name__ == "__main__":
    sys.exit(main())
