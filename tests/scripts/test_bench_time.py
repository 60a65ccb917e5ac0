"""Bench share of a spec run's time, from the run folders."""

import os
import subprocess
import sys

import pytest

import bench_time

SCRIPT = bench_time.__file__


def run_folder(root, bench, name, start, end, post=None):
    folder = root / bench / name
    folder.mkdir(parents=True)
    for file, when in (("run.sp", start), ("run.log", end),
                       ("post.log", post)):
        if when is not None:
            (folder / file).write_text("x\n")
            os.utime(folder / file, (when, when))
    return folder


def test_runs_add_and_share_over_jobs(tmp_path):
    run_folder(tmp_path, "mismatch", "tt_sample_1", 1000, 1004, 1005)
    run_folder(tmp_path, "mismatch", "tt_sample_2", 1000, 1003)
    run_folder(tmp_path, "noise", "tt", 2000, 2006, 2007)
    seconds, count = bench_time.bench_seconds(tmp_path, ["mismatch", "noise"],
                                              2)
    print(f"bench_time: {seconds} s of {count} runs")
    assert (seconds, count) == (7.5, 3)


@pytest.mark.parametrize("order", [(1004, 1006), (1006, 1004)])
def test_the_later_log_counts_in_both_orders(tmp_path, order):
    run_folder(tmp_path, "noise", "tt", 1000, *order)
    assert bench_time.bench_seconds(tmp_path, ["noise"], 1) == (6.0, 1)


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, "noise", "tt", 1000, None, 1002)
    with pytest.raises(bench_time.TimeError, match="no run.sp and run.log"):
        bench_time.bench_seconds(tmp_path, ["noise"], 1)


def test_missing_bench_fails(tmp_path):
    run_folder(tmp_path, "noise", "tt", 1000, 1002)
    with pytest.raises(bench_time.TimeError, match="no run folders"):
        bench_time.bench_seconds(tmp_path, ["noise", "mismatch"], 1)


def test_log_older_than_deck_fails(tmp_path):
    run_folder(tmp_path, "noise", "tt", 1000, 999)
    with pytest.raises(bench_time.TimeError, match="older"):
        bench_time.bench_seconds(tmp_path, ["noise"], 1)


def test_no_jobs_fails(tmp_path):
    run_folder(tmp_path, "noise", "tt", 1000, 1002)
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_seconds(tmp_path, ["noise"], 0)


def test_command_prints_whole_seconds(tmp_path):
    run_folder(tmp_path, "noise", "tt", 1000, 1005)
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "noise",
                           "--jobs", "2"], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "2"


def test_command_fails_on_an_empty_folder(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "noise",
                           "--jobs", "2"], capture_output=True, text=True)
    assert done.returncode != 0 and "no run folders" in done.stderr
