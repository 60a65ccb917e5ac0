"""ngspice runs of bench decks at tt for the tests."""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TIMEOUT = 900
HEADER = """* {title} at tt
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include {netlist}
"""


def prepare(deck, folder, replace=None):
    """Write run.sp and .spiceinit for one deck into its own folder."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = pathlib.Path(folder)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    # drop the deck's title, keep the rest
    lines = pathlib.Path(deck).read_text().splitlines()
    text = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        assert old in text, f"{pathlib.Path(deck).name} has no {old!r}"
        text = text.replace(old, new)
    header = HEADER.format(title=pathlib.Path(deck).stem,
                           netlist=ROOT / "netlists" / "bpf_biquad.spice")
    (folder / "run.sp").write_text(header + text + "\n")


def start(folder):
    """Start ngspice on the folder's run.sp."""
    print(f"ngspice: starting {folder}")
    with open(pathlib.Path(folder) / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))


def finish(process, folder):
    """Wait for a run and fail on a time-out or an error exit."""
    try:
        status = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise AssertionError(f"ngspice in {folder} ran past {TIMEOUT} s")
    log = (pathlib.Path(folder) / "run.log").read_text()
    assert status == 0, f"ngspice in {folder} exited {status}:\n{log[-2000:]}"
    print(f"ngspice: done {folder}")


def run(deck, folder, replace=None):
    """Prepare, run and wait for one deck."""
    prepare(deck, folder, replace)
    finish(start(folder), folder)


def run_folders(folders, workers=None):
    """Run prepared folders, by default as many at once as there are
    cores, and wait for all of them."""
    if workers is None:
        workers = max(1, len(os.sched_getaffinity(0)))
    running = []
    for folder in folders:
        if len(running) >= workers:
            finish(*running.pop(0))
        running.append((start(folder), folder))
    for process, folder in running:
        finish(process, folder)
