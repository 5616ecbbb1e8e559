"""Time of each bench in a sign-off run."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# A run folder is named by its corner and settings, then its sample
SAMPLE = re.compile(r"_sample_\d+$")


class TimesError(RuntimeError):
    """A run folder holds no finished run to time."""


def run_seconds(folder):
    """Time from the command line's file, written as the run starts, to the last write of its log.

    A deck leaves run.log, and a command bench command.log.
    """
    for name in ("run.log", "command.log"):
        command, log = folder / f"{name}.cmd", folder / name
        if command.is_file() and log.is_file():
            break
    else:
        raise TimesError(f"{folder} has no run.log or command.log with its .cmd file")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{folder}: run.log is older than run.log.cmd")
    return seconds


def bench_times(run):
    """{(bench, corner): (runs, seconds)} of every run under RUN/spec."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    times = defaultdict(lambda: [0, 0.0])
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir():
            continue
        entry = times[(folder.parent.name, SAMPLE.sub("", folder.name))]
        entry[0] += 1
        entry[1] += run_seconds(folder)
    if not times:
        raise TimesError(f"no runs under {spec}")
    return {key: tuple(value) for key, value in times.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m midlos.bench_times")
    parser.add_argument("run", type=Path, help="a sign-off run folder, such as build/signoff/midlos")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.run)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| bench | corner | runs | minutes |")
    print("|---|---|---|---|")
    for (bench, corner), (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"| {bench} | {corner} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in times.values())
    print(f"total {total / 60:.0f} minutes of runs, one thread each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
