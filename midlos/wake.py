"""Wake-up time from the waveforms that the wake bench writes.

Run by the sign-off tool after the wake deck, from the project's root. Each
run above the tap gives the time from enable to the rise of sd after which
sd stays high. Every run gives the time sd spends high before that rise
(below the tap, the whole run).
"""

import os
import sys
from pathlib import Path

from .search import worst
from .waveform import WaveformError, first_crossing, crossings, read_wrdata, time_above

NAMES = ["en", "clk", "sd", "rdy"]


def wake_time(waves):
    """Return (wake time, time sd was high before it) of a run above the tap."""
    time, sd = waves["time"], waves["sd"]
    half = waves["en"].max() / 2
    enable = first_crossing(time, waves["en"], half, "rise")
    rises = crossings(time, sd, half, "rise")
    rises = rises[rises > enable]
    if rises.size == 0 or sd[-1] < half:
        raise WaveformError("sd never settles high after enable")
    settled = float(rises[-1])
    return settled - enable, time_above(time, sd, half, stop=settled)


def false_high(waves):
    """Time sd spends high in a run below the tap."""
    half = waves["en"].max() / 2
    return time_above(waves["time"], waves["sd"], half)


def evaluate(folder):
    folder = Path(folder)
    above = sorted(folder.glob("wake_above_*.txt"))
    below = sorted(folder.glob("wake_below_*.txt"))
    if not above or not below:
        raise WaveformError(f"no wake_above_*.txt or wake_below_*.txt in {folder}")
    wake, early = {}, {}
    for path in above:
        wake[path.stem], early[path.stem] = wake_time(read_wrdata(path, NAMES))
        print(f"{path.stem}: {wake[path.stem] * 1e9:.2f} ns, sd high before "
              f"{early[path.stem] * 1e9:.2f} ns", flush=True)
    for path in below:
        early[path.stem] = false_high(read_wrdata(path, NAMES))
        print(f"{path.stem}: sd high {early[path.stem] * 1e9:.2f} ns", flush=True)
    worst_run, worst_wake = worst(wake)
    _, worst_early = worst(early)
    return worst_run, worst_wake, worst_early


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("wake: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        run, wake, early = evaluate(folder)
    except WaveformError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"worst phase: {run}")
    print(f"sd_early_ns = {early * 1e9:.3f}")
    print(f"t_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
