"""Predicted f0 spread of the sizing against 40 seeded mismatch runs."""

import os
import pathlib
import statistics

import pytest

import mismatch
import spice_run

SEEDS = range(1, 41)
FACTOR = 1.5
MODELS = """.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.option seed={seed}
"""


def agrees(predicted, measured, factor=FACTOR):
    """True where the two figures are within a factor of each other."""
    if predicted <= 0 or measured <= 0:
        return False
    return 1 / factor <= predicted / measured <= factor


def prepare(folder, seed):
    """Mismatch deck at code 4 only, one seed, in its own folder."""
    spice_run.prepare(spice_run.ROOT / "benches" / "mismatch.sp", folder,
                      {"foreach code 4 0 7": "foreach code 4"})
    deck = folder / "run.sp"
    text = deck.read_text()
    models = "".join(line + "\n" for line in spice_run.HEADER.splitlines()
                     if line.startswith(".lib"))
    assert models in text, "the runner's model lines moved"
    deck.write_text(text.replace(models, MODELS.format(seed=seed)))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("spread")
    workers = max(1, len(os.sched_getaffinity(0)))
    folders = []
    for seed in SEEDS:
        folder = pathlib.Path(root) / f"seed{seed}"
        folder.mkdir()
        prepare(folder, seed)
        folders.append(folder)

    # run the seeds, as many at once as there are cores
    running = []
    for folder in folders:
        if len(running) >= workers:
            spice_run.finish(*running.pop(0))
        running.append((spice_run.start(folder), folder))
    for process, folder in running:
        spice_run.finish(process, folder)

    f0 = []
    for folder in folders:
        peak, q, why = mismatch.peak_and_q(
            *mismatch.read(folder / "mismatch_code4"))
        assert peak is not None and q is not None, f"{folder.name}: {why}"
        f0.append(peak / 1e6)
    return f0


def test_prediction_against_forty_seeds(sized, measured):
    assert len(set(measured)) == len(measured), "mismatch did not act"
    spread = statistics.stdev(measured) / statistics.mean(measured)
    predicted = sized.spread["f0"]
    print(f"sigma(f0)/f0 at code 4: predicted {predicted:.3%}, "
          f"{len(measured)} seeds {spread:.3%}")
    assert agrees(predicted, spread)


@pytest.mark.parametrize("predicted, measured, expected", [
    (1.49, 1.0, True), (1.51, 1.0, False),
    (1.0, 1.49, True), (1.0, 1.51, False),
    (0.0, 1.0, False), (1.0, 0.0, False)])
def test_agreement_bound(predicted, measured, expected):
    assert agrees(predicted, measured) is expected
