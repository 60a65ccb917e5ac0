"""Test cells drawn in a copy of the project."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT_PARTS = ("khotile", "leaves", "layout", "Makefile")


def drawn_copy(folder, parts=LAYOUT_PARTS, cells=None, patch=None,
               timeout=300):
    """Copy parts of the project into folder, patch it and run make layout
    for the cells given (every test cell by default); the folder."""
    for part in parts:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part)
        else:
            shutil.copy(source, folder / part)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder,
                       check=True)
    command = ["make", "layout"] + ([f"CELLS={cells}"] if cells else [])
    done = subprocess.run(command, cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
