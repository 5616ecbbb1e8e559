"""CPU and wall time of each bench in sign-off runs."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# A run folder is named by its corner and settings, then its sample
SAMPLE = re.compile(r"_sample_\d+$")
CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
LOGS = ("run.log", "command.log")


class TimesError(RuntimeError):
    """A run folder holds no finished run to time."""


@dataclass
class Run:
    folder: Path
    cpu_s: float
    wall_s: float


def run_log(folder):
    """The log of a deck (run.log) or of a command bench (command.log), with its .cmd file."""
    for name in LOGS:
        command, log = folder / f"{name}.cmd", folder / name
        if command.is_file() and log.is_file():
            return command, log
    raise TimesError(f"{folder} has no run.log or command.log with its .cmd file")


def time_run(folder):
    """CPU time that the run printed last, and the time from its .cmd file to the last write of its log."""
    command, log = run_log(folder)
    wall_s = log.stat().st_mtime - command.stat().st_mtime
    if wall_s < 0:
        raise TimesError(f"{folder}: {log.name} is older than {command.name}")
    printed = CPU_LINE.findall(log.read_text(errors="replace"))
    if not printed:
        raise TimesError(f"{log} prints no cpu_s line")
    try:
        cpu_s = float(printed[-1])
    except ValueError:
        raise TimesError(f"{log}: cpu_s = {printed[-1]} is not a number") from None
    if not cpu_s >= 0:
        raise TimesError(f"{log}: cpu_s = {printed[-1]} is not a CPU time")
    return Run(folder, cpu_s, wall_s)


def bench_key(run, folder):
    """(bench, corner) of a run folder; a planted fault's runs name the fault beside the bench."""
    parts = folder.relative_to(run).parts
    bench = parts[-2]
    if parts[0] == "faults":
        bench = f"{bench} (fault {parts[1]})"
    return bench, SAMPLE.sub("", parts[-1])


def run_folders(run):
    """Every bench run under RUN: a folder spec/BENCH/CORNER, also inside a planted fault's run.

    The sign-off tool's own logs (extraction, LVS, a fault's patch) lie elsewhere and are no bench runs.
    """
    found = {path.parent for name in LOGS for path in Path(run).rglob(f"{name}.cmd")}
    return sorted(folder for folder in found if len(folder.parts) >= 3 and folder.parts[-3] == "spec")


def bench_times(runs):
    """{(bench, corner): [Run, ...]} of every run under each sign-off run folder."""
    times = defaultdict(list)
    for run in runs:
        run = Path(run)
        if not (run / "spec").is_dir():
            raise TimesError(f"{run / 'spec'} is missing")
        folders = run_folders(run)
        if not folders:
            raise TimesError(f"no runs under {run}")
        for folder in folders:
            times[bench_key(run, folder)].append(time_run(folder))
    return dict(times)


def print_table(times):
    """Print the table, longest bench first, and the totals."""
    print("| bench | corner | runs | CPU minutes | longest run, CPU minutes | wall minutes |")
    print("|---|---|---|---|---|---|")
    entries = sorted(times.items(), key=lambda item: -sum(run.cpu_s for run in item[1]))
    for (bench, corner), runs in entries:
        cpu = sum(run.cpu_s for run in runs)
        longest = max(run.cpu_s for run in runs)
        wall = sum(run.wall_s for run in runs)
        print(f"| {bench} | {corner} | {len(runs)} | {cpu / 60:.1f} | {longest / 60:.1f} | {wall / 60:.1f} |")
    every = [run for runs in times.values() for run in runs]
    total = sum(run.cpu_s for run in every)
    longest_cpu = max(every, key=lambda run: run.cpu_s)
    longest_wall = max(every, key=lambda run: run.wall_s)
    print(f"total {total / 60:.1f} CPU-minutes in {len(every)} runs")
    print(f"longest run {longest_cpu.cpu_s / 60:.1f} CPU-minutes ({longest_cpu.folder})")
    print(f"longest wall time of a run {longest_wall.wall_s / 60:.1f} minutes ({longest_wall.folder})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m midlos.bench_times")
    parser.add_argument("runs", type=Path, nargs="+",
                        help="sign-off run folders, such as build/signoff/midlos")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.runs)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print_table(times)
    return 0


if __name__ == "__main__":
    sys.exit(main())
