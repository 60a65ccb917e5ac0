"""Run-time sampler and its tables."""

import pathlib
import subprocess
import sys

import pytest

import runtime_tables as tables
import runtimes

HEAD = "program,folder,start_s,wall_s,cpu_s\n"


def stat_line(name, user=150, system=50, start=9000):
    fields = ["S"] + ["0"] * 10 + [str(user), str(system)] + ["0"] * 6 + \
        [str(start)] + ["0"] * 20
    return f"4242 ({name}) " + " ".join(fields)


def test_stat_line_with_spaces_and_brackets_in_the_name():
    name, start, ticks = runtimes.parse_stat(stat_line("ng (x) spice"))
    assert (name, start, ticks) == ("ng (x) spice", 9000, 200)


@pytest.mark.parametrize("text, message", [
    ("4242 ngspice S 0", "no command name"),
    ("4242 (ngspice) S 0 0", "fields after the name"),
    (stat_line("ngspice").replace(" 150 ", " x "), "not numbers"),
])
def test_garbled_stat_line_fails(text, message):
    with pytest.raises(runtimes.StatError, match=message):
        runtimes.parse_stat(text)


def test_run_folder_inside_and_outside(tmp_path):
    inside = tmp_path / "build" / "signoff" / "b" / "spec" / "ac" / "tt"
    assert runtimes.run_folder(inside, tmp_path) == "b/spec/ac/tt"
    assert runtimes.run_folder(tmp_path / "benches", tmp_path) is None


def test_summary_in_order_of_start():
    runs = {(2, 20): {"name": "ngspice", "folder": "b", "start": 20.0,
                      "cpu": 3.0, "last": 25.0},
            (1, 10): {"name": "ngspice", "folder": "a", "start": 10.0,
                      "cpu": 4.0, "last": 12.0}}
    rows = runtimes.summary_rows(runs)
    assert [row["folder"] for row in rows] == ["a", "b"]
    assert [row["wall_s"] for row in rows] == [2.0, 5.0]


def test_sampler_sees_a_run_in_its_folder(tmp_path):
    # a busy python3 child in build/signoff stands for a simulator run
    folder = tmp_path / "build" / "signoff" / "x" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    busy = ("import time\nend = time.time() + 1.0\n"
            "while time.time() < end: pass\n")
    out = tmp_path / "runs.csv"
    assert pathlib.Path(sys.executable).name == "python3"
    command = ["sh", "-c", f"cd {folder} && {sys.executable} -c '{busy}'"]
    sampler = [sys.executable, runtimes.__file__, "--out", str(out),
               "--every", "0.1", "--"]
    done = subprocess.run(sampler + command, cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    rows = out.read_text().splitlines()
    assert rows[0] + "\n" == HEAD
    program, where, _, wall, cpu = rows[1].split(",")
    assert (program, where) == ("python3", "x/spec/ac/tt")
    assert 0.6 < float(cpu) <= float(wall) + 0.2 < 2.0


# tables
def write(path, rows):
    path.write_text(HEAD + "".join(f"{row}\n" for row in rows))
    return path


def test_tables_sum_corners_and_keep_faults_apart(tmp_path):
    before = write(tmp_path / "a.csv", [
        "ngspice,b/spec/ac/tt,0,10.5,10.0",
        "ngspice,b/spec/ac/fs_cold,0,30.5,30.0",
        "python3,b/spec/ac/tt,10,0.3,0.2",
        "ngspice,b/faults/f1/run/spec/ac/tt,40,9.5,9.0"])
    after = write(tmp_path / "b.csv", [
        "ngspice,b/spec/ac/tt,0,5.5,5.0",
        "ngspice,b/spec/ac/fs_cold,0,8.5,8.0"])
    lines = tables.tables({"before": before, "after": after})
    assert "| spec | ac | 40 | 41 | 13 | 14 |" in lines
    assert "| f1 | ac | 9 | 10 | - | - |" in lines
    assert "| spec | ac | fs_cold | 30.0 | 30.5 | 8.0 | 8.5 |" in lines
    assert lines.index("| spec | ac | 40 | 41 | 13 | 14 |") < \
        lines.index("| f1 | ac | 9 | 10 | - | - |")


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("program,folder,wall_s\n", "columns are not"),
    (HEAD + "ngspice,b/ac/tt,0,1,1\n", "is no bench run"),
    (HEAD + "ngspice,b/spec/ac/tt,0,x,1\n", "not numbers"),
    (HEAD + "ngspice,b/spec/ac/tt,0,1,1\nngspice,b/spec/ac/tt,0,1,1\n",
     "twice"),
    (HEAD + "python3,b/spec/ac/tt,0,1,1\n", "no ngspice run"),
])
def test_broken_runtimes_file_fails(tmp_path, text, message):
    path = tmp_path / "runs.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)
