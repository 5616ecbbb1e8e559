"""Wake-up of the slicer."""

import os
import sys
from pathlib import Path

import numpy as np

from .search import worst
from .waveform import WaveformError, crossings, time_above, read_wrdata

NAMES = ["en", "clk", "sd", "rdy", "phi_l", "release"]

PHASES = ["ref", "1", "2", "3", "4"]
BENCHES = {
    "wake": ("above", [f"wake_above_{phase}" for phase in PHASES]),
    "wake_below": ("below", [f"wake_below_{phase}" for phase in PHASES]),
    "rewake": ("below", ["wake_below_rewake"]),
    "rewake_above": ("above", ["wake_above_rewake"]),
}


def _half(waves):
    return waves["en"].max() / 2


def last_enable(waves):
    """Time of the last rise of en."""
    rises = crossings(waves["time"], waves["en"], _half(waves), "rise")
    if rises.size == 0:
        raise WaveformError("en never rises")
    return float(rises[-1])


def release_strobes(waves):
    """Return (strobes from rdy to the release, rdy offset from the nearest strobe).

    The strobes are the rises of phi_l after rdy rises up to the rise of release
    after which it stays high, so an early release counts fewer than 2, and one
    that comes with rdy itself counts 0.
    """
    time, half = waves["time"], _half(waves)
    enable = last_enable(waves)
    releases = crossings(time, waves["release"], half, "rise")
    releases = releases[releases > enable]
    if releases.size == 0 or waves["release"][-1] < half:
        raise WaveformError("release never settles high after the last enable")
    released = float(releases[-1])

    ready = crossings(time, waves["rdy"], half, "rise")
    ready = ready[ready > enable]
    if ready.size == 0:
        raise WaveformError("rdy never rises after the last enable")
    ready_at = float(ready[0])

    strobes = crossings(time, waves["phi_l"], half, "rise")
    later = strobes[strobes > ready_at]
    if later.size < 2:
        raise WaveformError("fewer than two strobes after rdy")
    count = int(np.count_nonzero(later <= released))
    period = float(np.median(np.diff(later)))
    offset = ready_at - (later[0] - period)
    if offset > period / 2:
        offset -= period
    return count, offset


def wake_time(waves):
    """Return (wake time, time sd was high before it) after the last enable."""
    time, sd, half = waves["time"], waves["sd"], _half(waves)
    enable = last_enable(waves)
    rises = crossings(time, sd, half, "rise")
    rises = rises[rises > enable]
    if rises.size == 0 or sd[-1] < half:
        raise WaveformError("sd never settles high after enable")
    settled = float(rises[-1])
    return settled - enable, time_above(time, sd, half, start=enable, stop=settled)


def false_high(waves):
    """Time sd spends high over a whole run below the tap."""
    return time_above(waves["time"], waves["sd"], _half(waves))


def _read_runs(folder, runs):
    folder = Path(folder)
    missing = [run for run in runs if not (folder / f"{run}.txt").is_file()]
    if missing:
        raise WaveformError(f"no {', '.join(name + '.txt' for name in missing)} in {folder}")
    return {run: read_wrdata(folder / f"{run}.txt", NAMES) for run in runs}


def evaluate(folder, bench):
    """Figures of one wake bench from the runs in folder, and the worst run of each."""
    if bench not in BENCHES:
        raise ValueError(f"unknown wake bench {bench!r}")
    level, runs = BENCHES[bench]
    waves = _read_runs(folder, runs)

    # measure each run
    strobes, high, wake = {}, {}, {}
    for run, run_waves in waves.items():
        strobes[run], offset = release_strobes(run_waves)
        line = f"{run}: rdy {offset * 1e9:+.2f} ns from a strobe, released {strobes[run]} strobes later"
        if level == "above":
            wake[run], high[run] = wake_time(run_waves)
            line += f", wake {wake[run] * 1e9:.2f} ns, sd high before {high[run] * 1e9:.2f} ns"
        else:
            high[run] = false_high(run_waves)
            line += f", sd high {high[run] * 1e9:.2f} ns"
        print(line, flush=True)

    # pick the worst of each figure
    figures, worst_runs = {}, {}
    worst_runs["release_strobes"], figures["release_strobes"] = worst(strobes, higher_is_worse=False)
    if level == "above":
        worst_runs["t_ns"], wake_worst = worst(wake)
        worst_runs["sd_early_ns"], early = worst(high)
        figures["t_ns"], figures["sd_early_ns"] = wake_worst * 1e9, early * 1e9
    else:
        worst_runs["sd_high_ns"], sd_high = worst(high)
        figures["sd_high_ns"] = sd_high * 1e9
    return figures, worst_runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m midlos.wake {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wake: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        figures, worst_runs = evaluate(folder, argv[0])
    except WaveformError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"worst run for {name}: {worst_runs[name]}")
        if name == "release_strobes":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
