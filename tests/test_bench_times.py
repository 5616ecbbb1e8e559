import os

import pytest

from midlos.bench_times import TimesError, bench_times, main


def make_run(root, bench, name, start, stop):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (stop, stop))


# Known answers

def test_samples_add_up(tmp_path):
    print("two offset samples at tt and one wake run at ss_cold")
    make_run(tmp_path, "offset", "tt_sample_1", 1000, 1060)
    make_run(tmp_path, "offset", "tt_sample_2", 1000, 1090)
    make_run(tmp_path, "wake", "ss_cold", 1000, 2200)
    times = bench_times(tmp_path)
    assert times[("offset", "tt")] == (2, pytest.approx(150))
    assert times[("wake", "ss_cold")] == (1, pytest.approx(1200))


def test_longest_first(tmp_path, capsys):
    print("the table lists the longest bench first, in both orders")
    make_run(tmp_path, "delay", "ss_cold", 1000, 1100)
    make_run(tmp_path, "whole", "tt", 1000, 2800)
    make_run(tmp_path, "phase", "ff_hot", 1000, 1600)
    assert main([str(tmp_path)]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ") and "bench" not in line]
    assert [row.split(" | ")[0] for row in rows] == ["| whole", "| phase", "| delay"]


# Missing and garbled input

def test_unfinished_run_fails(tmp_path):
    print("a run folder with no log")
    folder = tmp_path / "spec" / "whole" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(TimesError, match="no run.log or command.log"):
        bench_times(tmp_path)


def test_log_older_than_start_fails(tmp_path):
    print("a run whose log was written before it started")
    make_run(tmp_path, "whole", "tt", 1100, 1000)
    with pytest.raises(TimesError, match="older"):
        bench_times(tmp_path)


def test_missing_run_fails(tmp_path):
    print("no spec folder")
    assert main([str(tmp_path)]) == 1
