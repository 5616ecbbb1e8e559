import os

import pytest

from midlos.bench_times import TimesError, bench_times, main


def make_run(root, bench, name, start, stop, cpu_s=30.0, log="run.log", under=()):
    folder = root.joinpath(*under, "spec", bench, name)
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    cpu_line = "" if cpu_s is None else f"cpu_s = {cpu_s}\n"
    (folder / log).write_text(f"done\n{cpu_line}")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (stop, stop))
    return folder


def figures(times, key):
    runs = times[key]
    return len(runs), sum(run.cpu_s for run in runs), sum(run.wall_s for run in runs)


# Known answers

def test_samples_add_up(tmp_path):
    print("two offset samples at tt and one wake run at ss_cold")
    make_run(tmp_path, "offset", "tt_sample_1", 1000, 1060, cpu_s=55, log="command.log")
    make_run(tmp_path, "offset", "tt_sample_2", 1000, 1090, cpu_s=80, log="command.log")
    make_run(tmp_path, "wake", "ss_cold", 1000, 2200, cpu_s=1100)
    times = bench_times([tmp_path])
    assert figures(times, ("offset", "tt")) == (2, pytest.approx(135), pytest.approx(150))
    assert figures(times, ("wake", "ss_cold")) == (1, pytest.approx(1100), pytest.approx(1200))


def test_fault_runs_named_apart(tmp_path):
    print("a planted fault's rerun of string_dc counts apart from the clean run")
    make_run(tmp_path, "string_dc", "tt", 1000, 1005, cpu_s=4)
    make_run(tmp_path, "string_dc", "tt", 1000, 1005, cpu_s=5, under=("faults", "string_bit_order", "run"))
    times = bench_times([tmp_path])
    assert figures(times, ("string_dc", "tt"))[1] == pytest.approx(4)
    assert figures(times, ("string_dc (fault string_bit_order)", "tt"))[1] == pytest.approx(5)


def test_configurations_add_up(tmp_path, capsys):
    print("two run folders, one table and one total")
    make_run(tmp_path / "midlos", "whole", "tt", 1000, 2000, cpu_s=900)
    make_run(tmp_path / "midlos_core", "core", "tt", 1000, 1100, cpu_s=60)
    assert main([str(tmp_path / "midlos"), str(tmp_path / "midlos_core")]) == 0
    out = capsys.readouterr().out
    assert "total 16.0 CPU-minutes in 2 runs" in out
    assert "longest run 15.0 CPU-minutes" in out


def test_longest_first(tmp_path, capsys):
    print("the table lists the bench with the most CPU first")
    make_run(tmp_path, "delay", "ss_cold", 1000, 1100, cpu_s=90)
    make_run(tmp_path, "whole", "tt", 1000, 2800, cpu_s=1700)
    make_run(tmp_path, "phase", "ff_hot", 1000, 1600, cpu_s=500)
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
        bench_times([tmp_path])


def test_missing_cpu_line_fails(tmp_path):
    print("a run whose log prints no cpu_s")
    make_run(tmp_path, "whole", "tt", 1000, 2000, cpu_s=None)
    with pytest.raises(TimesError, match="no cpu_s"):
        bench_times([tmp_path])


def test_garbled_cpu_line_fails(tmp_path):
    print("a run whose cpu_s is not a number")
    make_run(tmp_path, "whole", "tt", 1000, 2000, cpu_s="nan")
    with pytest.raises(TimesError, match="not a CPU time"):
        bench_times([tmp_path])


def test_log_older_than_start_fails(tmp_path):
    print("a run whose log was written before it started")
    make_run(tmp_path, "whole", "tt", 1100, 1000)
    with pytest.raises(TimesError, match="older"):
        bench_times([tmp_path])


def test_missing_run_fails(tmp_path):
    print("no spec folder")
    assert main([str(tmp_path)]) == 1


def test_tool_logs_are_no_runs(tmp_path):
    print("the sign-off tool's own logs beside the bench runs are left out")
    make_run(tmp_path, "delay", "ss_cold", 1000, 1100, cpu_s=90, under=("faults", "sd_driver_length", "run"))
    for folder in (tmp_path / "faults" / "sd_driver_length", tmp_path / "cells" / "midlos_core"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log.cmd").write_text("signoff\n")
        (folder / "run.log").write_text("no cpu line\n")
    make_run(tmp_path, "delay", "ss_cold", 1000, 1100, cpu_s=80)
    times = bench_times([tmp_path])
    assert set(times) == {("delay", "ss_cold"), ("delay (fault sd_driver_length)", "ss_cold")}
