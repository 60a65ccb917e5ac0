"""Predicted f0 spread of the sizing against 40 seeded mismatch runs."""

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


def prepare(folder, seed=None, nodeset=None):
    """Mismatch deck at code 4 only, one seed, in its own folder; with no
    seed, the operating point without mismatch, written for the seeds."""
    replace = {"foreach code 4 0 7": "foreach code 4"}
    if seed is None:
        replace["  ac dec 100"] = "  op\n  wrnodev nominal.ic\n  ac dec 100"
    spice_run.prepare(spice_run.ROOT / "benches" / "mismatch.sp", folder,
                      replace)
    if seed is None:
        return
    deck = folder / "run.sp"
    text = deck.read_text()
    models = "".join(line + "\n" for line in spice_run.HEADER.splitlines()
                     if line.startswith(".lib"))
    assert models in text, "the runner's model lines moved"
    text = text.replace(models, MODELS.format(seed=seed))
    deck.write_text(text.replace(".control\n", f".include {nodeset}\n"
                                 ".control\n", 1))


def nodeset_lines(path):
    """The .ic lines that wrnodev wrote, as .nodeset lines."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines()
             if line.startswith(".ic ")]
    assert len(lines) > 100, f"{path}: {len(lines)} node voltages"
    return "".join(".nodeset " + line[4:] + "\n" for line in lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = pathlib.Path(tmp_path_factory.mktemp("spread"))

    # Every seed starts its operating point from the one without mismatch.
    # It converges in a few iterations instead of gmin stepping, which
    # takes a seed from about 3 s to 1 s. Over the 40 seeds it moved f0
    # by at most 0.05 % and sigma(f0)/f0 from 1.6574 % to 1.6578 %.
    nominal = root / "nominal"
    nominal.mkdir()
    prepare(nominal)
    spice_run.run_folders([nominal])
    nodeset = root / "nominal.nodeset"
    nodeset.write_text(nodeset_lines(nominal / "nominal.ic"))

    folders = []
    for seed in SEEDS:
        folder = root / f"seed{seed}"
        folder.mkdir()
        prepare(folder, seed, nodeset)
        folders.append(folder)
    spice_run.run_folders(folders)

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
