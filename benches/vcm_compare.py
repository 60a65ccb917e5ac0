"""vcm_ref cell, extracted against schematic."""

import sys

import cell_compare
import ota_check
import vcm_run

BOUND_V = 0.010
COMPARED = ["vcm_on_v", "vcm_pd_v", "vcm_step_v"]


def verdicts(extracted, schematic):
    """Each level at tt, as (name, passed, message)."""
    return [(name, *ota_check.within(extracted[name], schematic[name],
                                     BOUND_V))
            for name in COMPARED]


def main(argv=None):
    return cell_compare.main("vcm", vcm_run.FIGURES, verdicts, argv)


if __name__ == "__main__":
    sys.exit(main())
