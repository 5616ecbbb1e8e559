"""Wake-up of the slicer."""

import os
import sys
from pathlib import Path

import numpy as np

from .search import worst
from .waveform import WaveformError, crossings, time_above, read_wrdata

NAMES = ["en", "clk", "sd", "rdy", "phi_l", "release"]
# The wake bench adds the tail current, and the mismatch bench the input and the tap too
TAIL_NAMES = NAMES + ["tail"]
MISMATCH_NAMES = TAIL_NAMES + ["vin", "tap"]

# Enable phases after a rising clock edge in ns, 6 ns apart over the whole period
PHASES = [f"p{phase:02d}" for phase in range(0, 50, 6)]
# The wake_below bench's runs: a fixed enable, then rdy 0.3 ns before a strobe and 0.5, 2 and
# 5 ns after one
BELOW_RUNS = ["ref", "1", "2", "3", "4"]
BENCHES = {
    "wake": ("above", [f"wake_above_{phase}" for phase in PHASES]),
    "wake_below": ("below", [f"wake_below_{run}" for run in BELOW_RUNS]),
    "rewake": ("below", ["wake_below_rewake"]),
    "rewake_above": ("above", ["wake_above_rewake"]),
    "wake_mismatch": ("mismatch", ["wake_mismatch"]),
}
# The benches whose waveforms carry the tail current
TAIL_BENCHES = ("wake", "wake_mismatch")

# The strobe that clocks the release lies this far before it at most
RELEASE_AFTER_STROBE = 3e-9

# A mismatch run must check at least this many released decisions
LEAST_CHECKED = 3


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
    released = _released(waves)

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


def _released(waves):
    """Time of the release after the last enable, after which it stays high."""
    time, half = waves["time"], _half(waves)
    releases = crossings(time, waves["release"], half, "rise")
    releases = releases[releases > last_enable(waves)]
    if releases.size == 0 or waves["release"][-1] < half:
        raise WaveformError("release never settles high after the last enable")
    return float(releases[-1])


def released_decisions(waves):
    """Return (released decisions checked, wrong ones) after the last enable.

    A decision is taken at each rise of phi_l and read from sd at the next
    fall of phi_l. The first released decision is the one at the strobe that
    clocks the release; a strobe with no fall after it before the run ends is
    not read. The right answer is sd high where the input lies above the tap.
    """
    time, half = waves["time"], _half(waves)
    released = _released(waves)
    strobes = crossings(time, waves["phi_l"], half, "rise")
    before = strobes[strobes <= released]
    if before.size == 0 or released - before[-1] > RELEASE_AFTER_STROBE:
        raise WaveformError(f"the release at {released * 1e9:.2f} ns follows no strobe")
    falls = crossings(time, waves["phi_l"], half, "fall")

    vin, tap = waves["vin"][-1], waves["tap"][-1]
    if vin == tap:
        raise WaveformError("the input lies on the tap, so no answer is right")
    high_expected = vin > tap

    checked = wrong = 0
    for strobe in strobes[strobes >= before[-1]]:
        later = falls[falls > strobe]
        if later.size == 0:
            break
        high = float(np.interp(later[0], time, waves["sd"])) > half
        checked += 1
        wrong += int(high != high_expected)
    if checked < LEAST_CHECKED:
        raise WaveformError(f"only {checked} released decisions before the run ends, "
                            f"{LEAST_CHECKED} needed")
    return checked, wrong


def ready_and_release(waves):
    """Return (rdy, release) times from the last enable."""
    enable = last_enable(waves)
    ready = crossings(waves["time"], waves["rdy"], _half(waves), "rise")
    ready = ready[ready > enable]
    if ready.size == 0:
        raise WaveformError("rdy never rises after the last enable")
    return float(ready[0]) - enable, _released(waves) - enable


def tail_error(waves):
    """Tail current at the release against its value at the end of the run, in percent.

    The release follows the strobe of the first released decision within a
    flip-flop's delay, so this is the tail current that takes that decision.
    """
    time, tail = waves["time"], waves["tail"]
    final = float(tail[-1])
    if not final > 0:
        raise WaveformError(f"the tail current ends at {final:g}, not above zero")
    at_release = float(np.interp(_released(waves), time, tail))
    return 100 * abs(at_release / final - 1)


def _read_runs(folder, runs, names=NAMES):
    folder = Path(folder)
    missing = [run for run in runs if not (folder / f"{run}.txt").is_file()]
    if missing:
        raise WaveformError(f"no {', '.join(name + '.txt' for name in missing)} in {folder}")
    return {run: read_wrdata(folder / f"{run}.txt", names) for run in runs}


def evaluate(folder, bench):
    """Figures of one wake bench from the runs in folder, and the worst run of each."""
    if bench not in BENCHES:
        raise ValueError(f"unknown wake bench {bench!r}")
    level, runs = BENCHES[bench]
    if level == "mismatch":
        (run,) = runs
        run_waves = _read_runs(folder, runs, MISMATCH_NAMES)[run]
        checked, wrong = released_decisions(run_waves)
        error = tail_error(run_waves)
        print(f"{run}: {checked} released decisions, {wrong} wrong, "
              f"tail at the release {error:.3f}% from its end value", flush=True)
        return {"released_checked": checked, "released_wrong": wrong, "tail_err_pct": error}, {}
    names = TAIL_NAMES if bench in TAIL_BENCHES else NAMES
    waves = _read_runs(folder, runs, names)

    # measure each run
    strobes, high, wake, ready, release, tail = {}, {}, {}, {}, {}, {}
    for run, run_waves in waves.items():
        strobes[run], offset = release_strobes(run_waves)
        ready[run], release[run] = ready_and_release(run_waves)
        line = (f"{run}: rdy {ready[run] * 1e9:.2f} ns after enable, {offset * 1e9:+.2f} ns from a strobe, "
                f"released {strobes[run]} strobes later, {release[run] * 1e9:.2f} ns after enable")
        if bench in TAIL_BENCHES:
            tail[run] = tail_error(run_waves)
            line += f", tail at the release {tail[run]:.3f}% from its end value"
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
    worst_runs["rdy_ns"], ready_worst = worst(ready)
    worst_runs["release_ns"], release_worst = worst(release)
    figures["rdy_ns"], figures["release_ns"] = ready_worst * 1e9, release_worst * 1e9
    if tail:
        worst_runs["tail_err_pct"], figures["tail_err_pct"] = worst(tail)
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
        if name in worst_runs:
            print(f"worst run for {name}: {worst_runs[name]}")
        if name in ("release_strobes", "released_checked", "released_wrong"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
