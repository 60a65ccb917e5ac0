"""ngspice runs of the khotile benches on schematics, at tt."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

from spice_run import KIT, ROOT

TIMEOUT = 300
HEADER = """* {title} at tt
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
"""
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class SpiceError(Exception):
    """A run that failed or printed no figures."""


def deck_text(deck, replace=None):
    """A bench deck without its title, with its text replaced."""
    lines = pathlib.Path(deck).read_text().splitlines()
    text = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        if old not in text:
            raise SpiceError(f"{pathlib.Path(deck).name} has no {old!r}")
        text = text.replace(old, new)
    return text


def run(text, netlists, folder, title="bench"):
    """Run a deck body with the given netlists at tt; its log."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    includes = "".join(f".include {path}\n" for path in netlists)
    (folder / "run.sp").write_text(HEADER.format(title=title) + includes
                                   + text + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              capture_output=True, text=True,
                              timeout=TIMEOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice in {folder} ran past {TIMEOUT} s")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited {done.returncode}")
    return log


def run_all(jobs):
    """Run several (text, netlists, folder, title) at once, one a core;
    their logs in order."""
    workers = max(1, len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def figures(log):
    """Every name = number line of a log, a list of values per name."""
    found = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", log,
                                  re.MULTILINE):
        found.setdefault(name, []).append(float(value))
    if not found:
        raise SpiceError("the run printed no figures")
    return found


def errors(log):
    """ngspice's error and warning lines of a log."""
    return [line for line in log.splitlines()
            if re.search(r"error|warning|not available", line, re.I)]
