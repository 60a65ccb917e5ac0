"""Test set-up of the bench scripts, and the tt runs that tests share."""

import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[2] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import spice_run  # noqa: E402
from figures_before import AC_PART  # noqa: E402

# probes of the pair's gm at code 4, for the hand check of its noise
NOISE_PROBES = {"write noise2.raw all": "write noise2.raw all" + "".join(
    f"\nlet gm_a{segment} = @n.xl.xg1.xpair.xa{segment}.nsg13_hv_nmos[gm]"
    f"\nprint gm_a{segment}" for segment in range(4))}

# decks of the shared runs, and what each test changes in its copy
SHARED = {"ac": None, "thd": None, "noise": NOISE_PROBES,
          "dutycycle": AC_PART}


@pytest.fixture(scope="session")
def tt_runs(tmp_path_factory):
    """Folders of the shared tt runs, all started at once."""
    folders = {}
    for bench, replace in SHARED.items():
        folder = tmp_path_factory.mktemp(f"tt_{bench}")
        spice_run.prepare(BENCHES / f"{bench}.sp", folder, replace)
        folders[bench] = folder
    spice_run.run_folders(list(folders.values()), workers=len(folders))
    return folders
