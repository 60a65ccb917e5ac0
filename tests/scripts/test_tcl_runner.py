"""The tcl test runner fails on a test file that stops before its end."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]

GOOD = """package require tcltest 2
namespace import tcltest::*
test one {one passes} -body {expr {1 + 1}} -result 2
cleanupTests
"""

STOPS = """package require tcltest 2
namespace import tcltest::*
test one {one passes} -body {expr {1 + 1}} -result 2
error "stopped before its end"
test two {never runs} -body {expr {2 + 2}} -result 4
cleanupTests
"""


def run(folder, files):
    folder.mkdir()
    shutil.copy(ROOT / "tests" / "all.tcl", folder / "all.tcl")
    for name, text in files.items():
        (folder / name).write_text(text)
    return subprocess.run(["tclsh", str(folder / "all.tcl")], cwd=folder,
                          capture_output=True, text=True, timeout=60)


def test_good_files_pass(tmp_path):
    done = run(tmp_path / "t", {"a.test": GOOD, "b.test": GOOD})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "2 passed, 0 failed" in done.stdout


def test_file_that_stops_fails(tmp_path):
    done = run(tmp_path / "t", {"a.test": STOPS, "b.test": GOOD})
    assert done.returncode == 1
    assert "test files that stopped before their end: a.test" in done.stdout


def test_no_test_fails(tmp_path):
    done = run(tmp_path / "t", {"a.test": "package require tcltest 2\n"
                                "tcltest::cleanupTests\n"})
    assert done.returncode == 1
