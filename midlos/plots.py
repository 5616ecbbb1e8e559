"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .gmid import load  # noqa: E402
from .spice import SpiceError, parse_values  # noqa: E402
from .stats import sample_sigma, sigma_upper_bound  # noqa: E402
from .wake import TAIL_NAMES  # noqa: E402
from .waveform import crossings, read_wrdata  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
OVERDRIVES_MV = (1, 2, 5, 10, 20, 50)
DELAY_FIGURES = ("supply", "sd_before", "t_rise_ns", "t_fall_ns", "t_ns")
RAMP_NAMES = ["clk", "vin", "sd"]
RAMP_READ_NS = 20.0
REFL_V = 0.700
TAP_STEP_V = 0.002


class PlotError(ValueError):
    """A run that a plot needs is missing or cannot be read."""


def plot_gmid(path, corner="tt"):
    rows = [row for row in load("gmid.csv") if row["corner"] == corner]
    if not rows:
        raise ValueError(f"no gm/ID rows at {corner}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for side, device in zip(axes, ("nmos", "pmos")):
        for length in sorted({row["l_um"] for row in rows}):
            points = [row for row in rows if row["device"] == device and row["l_um"] == length]
            side.semilogx([row["id_ua_per_um"] for row in points],
                          [row["gm_id"] for row in points], label=f"L = {length:g} um")
        side.set_title(f"sg13_lv_{device}, {corner}")
        side.set_xlabel("I_D / W (uA/um)")
        side.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("g_m / I_D (1/V)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_wake(run, path):
    """en, rdy, phi_l, sd and the tail current of one run of the wake bench."""
    waves = read_wrdata(run, TAIL_NAMES)
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(5, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    for side, name in zip(axes, ("en", "rdy", "phi_l", "sd")):
        side.plot(time, waves[name], linewidth=0.9)
        side.set_ylabel(name)
        side.set_ylim(-0.1, 1.45)
    axes[-1].plot(time, waves["tail"] * 1e6, linewidth=0.9)
    axes[-1].set_ylabel("tail (uA)")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def read_figures(log, names):
    """Figures printed as 'name = number' in one run's log."""
    if not log.is_file():
        raise PlotError(f"run log {log} is missing")
    try:
        return parse_values(log.read_text(errors="replace"), names)
    except SpiceError as error:
        raise PlotError(f"{log}: {error}") from error


def read_offsets(run, corner, count=SAMPLES):
    """Residual offsets in mV of every mismatch sample of one corner."""
    folder = Path(run) / "spec" / "offset"
    return [read_figures(folder / f"{corner}_sample_{index}" / "command.log", ["vos_mv"])["vos_mv"]
            for index in range(1, count + 1)]


def plot_offset(run, path, corners=CORNERS, count=SAMPLES):
    offsets = {corner: read_offsets(run, corner, count) for corner in corners}
    reach = max(max(abs(value) for value in values) for values in offsets.values())
    edges = np.linspace(-reach, reach, 13) * 1.05
    figure, axes = plt.subplots(1, len(corners), figsize=SIZE, sharey=True)
    for side, corner in zip(np.atleast_1d(axes), corners):
        sigma = sample_sigma(offsets[corner])
        bound = sigma_upper_bound(sigma, count)
        side.hist(offsets[corner], bins=edges, color="tab:blue", edgecolor="white")
        side.set_title(corner)
        side.set_xlabel("residual offset (mV)")
        side.text(0.04, 0.96, f"sigma {sigma:.2f} mV\n95% bound {bound:.2f} mV",
                  transform=side.transAxes, va="top", fontsize=8)
        side.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel(f"samples of {count}")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return offsets


def read_delay_sweep(sweep, corners=CORNERS, overdrives=OVERDRIVES_MV):
    """Delays of each run of a delay sweep, with the input low before the rising strobe."""
    rows = []
    for corner in corners:
        for overdrive in overdrives:
            log = Path(sweep) / "spec" / "delay" / f"{corner}_overdrive_{overdrive}m" / "run.log"
            values = read_figures(log, DELAY_FIGURES)
            if values["sd_before"] > values["supply"] / 2:
                raise PlotError(f"{log}: sd is high before the rising strobe")
            rows.append({"corner": corner, "overdrive_mv": overdrive,
                         **{name: values[name] for name in DELAY_FIGURES[2:]}})
    return rows


def plot_delay(sweep, table, path, corners=CORNERS, overdrives=OVERDRIVES_MV):
    rows = read_delay_sweep(sweep, corners, overdrives)

    # Record every run before drawing
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    figure, side = plt.subplots(figsize=SIZE)
    for corner in corners:
        points = [row for row in rows if row["corner"] == corner]
        side.semilogx([row["overdrive_mv"] for row in points], [row["t_ns"] for row in points],
                      marker="o", label=corner)
    side.set_xticks(overdrives, [str(value) for value in overdrives])
    side.set_xlabel("input overdrive (mV)")
    side.set_ylabel("strobe to sd, worse edge (ns)")
    side.set_ylim(bottom=0)
    side.grid(True, which="both", alpha=0.3)
    side.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return rows


def ramp_decisions(path, start_ns, read_ns=RAMP_READ_NS):
    """Input at each rising clock edge from start_ns, and sd read read_ns after it."""
    waves = read_wrdata(path, RAMP_NAMES)
    time = waves["time"]
    half = waves["clk"].max() / 2
    if half <= 0:
        raise PlotError(f"{path}: the clock never rises")
    edges = crossings(time, waves["clk"], half, "rise")
    edges = edges[(edges >= start_ns * 1e-9) & (edges + read_ns * 1e-9 <= time[-1])]
    if edges.size < 4:
        raise PlotError(f"{path}: {edges.size} strobes from {start_ns:g} ns, too few for a ramp")
    inputs = np.interp(edges, time, waves["vin"])
    highs = np.interp(edges + read_ns * 1e-9, time, waves["sd"]) > half
    return inputs, highs


def one_change(inputs, highs, first, direction):
    """Inputs of the last decision before sd leaves its first level and of the first after it."""
    if highs[0] != first or highs[-1] == first:
        raise PlotError(f"sd does not go from {int(first)} to {int(not first)} on the way {direction}")
    changes = np.nonzero(highs[1:] != highs[:-1])[0]
    if changes.size != 1:
        raise PlotError(f"sd changes {changes.size} times on the way {direction}")
    index = changes[0]
    return float(inputs[index]), float(inputs[index + 1])


def hysteresis_thresholds(inputs, highs):
    """Brackets of the rising and falling threshold of a ramp up to its top and back down."""
    turn = int(np.argmax(inputs))
    if turn == 0 or turn == inputs.size - 1:
        raise PlotError("the input does not rise and fall again")
    if np.any(np.diff(inputs[:turn + 1]) <= 0) or np.any(np.diff(inputs[turn:]) >= 0):
        raise PlotError("the input is not a ramp up and then down")
    rise = one_change(inputs[:turn + 1], highs[:turn + 1], False, "up")
    fall = one_change(inputs[turn:], highs[turn:], True, "down")
    return {"rise": rise, "fall": fall, "turn": turn}


def plot_hysteresis(wave, path, start_ns, assert_code, deassert_code):
    inputs, highs = ramp_decisions(wave, start_ns)
    found = hysteresis_thresholds(inputs, highs)
    turn = found["turn"]
    figure, side = plt.subplots(figsize=SIZE)
    side.plot(inputs[:turn + 1] * 1e3, highs[:turn + 1] + 0.02, marker="^", linestyle="none",
              color="tab:red", label="up")
    side.plot(inputs[turn:] * 1e3, highs[turn:] - 0.02, marker="v", linestyle="none",
              color="tab:blue", label="down")
    for code, name in ((assert_code, "assert"), (deassert_code, "deassert")):
        tap = (REFL_V + code * TAP_STEP_V) * 1e3
        side.axvline(tap, color="gray", linestyle="--", linewidth=0.9)
        side.text(tap, 0.5, f" tap {code} ({name})", rotation=90, va="center", fontsize=8)
    side.set_yticks([0, 1], ["low", "high"])
    side.set_ylim(-0.3, 1.3)
    side.set_xlabel("vin (mV)")
    side.set_ylabel("sd")
    side.grid(True, alpha=0.3)
    side.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return found, inputs.size


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of midlos")
    commands = parser.add_subparsers(dest="plot", required=True)
    gmid = commands.add_parser("gmid", help="gm/ID against current density")
    gmid.add_argument("output")
    wake = commands.add_parser("wake", help="one wake-up run of the wake bench")
    wake.add_argument("run", help="waveform file, e.g. wake_above_p06.txt")
    wake.add_argument("output")
    offset = commands.add_parser("offset", help="residual offset histogram at each corner")
    offset.add_argument("run", help="sign-off output folder of the midlos configuration")
    offset.add_argument("output")
    delay = commands.add_parser("delay", help="delay against overdrive from make delay-sweep")
    delay.add_argument("sweep", help="output folder of the sweep")
    delay.add_argument("table", help="CSV record to write")
    delay.add_argument("output")
    hysteresis = commands.add_parser("hysteresis", help="sd against vin on a ramp up and down")
    hysteresis.add_argument("wave", help="waveform file of the ramp bench, hyst_ramp.txt")
    hysteresis.add_argument("output")
    hysteresis.add_argument("--start-ns", type=float, required=True, help="first strobe of the ramp")
    hysteresis.add_argument("--assert-code", type=int, required=True)
    hysteresis.add_argument("--deassert-code", type=int, required=True)
    options = parser.parse_args(argv)
    try:
        if options.plot == "gmid":
            plot_gmid(options.output)
        elif options.plot == "wake":
            plot_wake(options.run, options.output)
        elif options.plot == "offset":
            for corner, values in plot_offset(options.run, options.output).items():
                print(f"offset {corner}: {len(values)} samples, "
                      f"sigma {sample_sigma(values):.3f} mV")
        elif options.plot == "hysteresis":
            found, count = plot_hysteresis(options.wave, options.output, options.start_ns,
                                           options.assert_code, options.deassert_code)
            print(f"{count} decisions, turning at decision {found['turn'] + 1}")
            for edge in ("rise", "fall"):
                before, after = found[edge]
                print(f"sd_{edge}_v = {(before + after) / 2:.5f} "
                      f"(between {before:.5f} V and {after:.5f} V)")
        else:
            for row in plot_delay(options.sweep, options.table, options.output):
                print(f"delay {row['corner']} at {row['overdrive_mv']} mV: rise "
                      f"{row['t_rise_ns']:.3f} ns, fall {row['t_fall_ns']:.3f} ns")
            print(f"wrote {options.table}")
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
