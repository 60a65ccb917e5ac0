"""vcm_ref cell bench on the netlist that signoff hands over."""

import sys

import cell_run

FIGURES = ["vcm_on_v", "vcm_pd_v", "vcm_step_v"]


if __name__ == "__main__":
    sys.exit(cell_run.main("vcm", "vcm_ref", FIGURES))
