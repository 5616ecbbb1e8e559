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
from .wake import NAMES  # noqa: E402
from .waveform import read_wrdata  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
OVERDRIVES_MV = (1, 2, 5, 10, 20, 50)
DELAY_FIGURES = ("supply", "sd_before", "t_rise_ns", "t_fall_ns", "t_ns")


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
    waves = read_wrdata(run, NAMES)
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(4, 1, figsize=SIZE, sharex=True)
    for side, name in zip(axes, ("en", "rdy", "phi_l", "sd")):
        side.plot(time, waves[name], linewidth=0.9)
        side.set_ylabel(name)
        side.set_ylim(-0.1, 1.45)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of midlos")
    commands = parser.add_subparsers(dest="plot", required=True)
    gmid = commands.add_parser("gmid", help="gm/ID against current density")
    gmid.add_argument("output")
    wake = commands.add_parser("wake", help="one wake-up run of the wake bench")
    wake.add_argument("run", help="waveform file, e.g. wake_above_1.txt")
    wake.add_argument("output")
    offset = commands.add_parser("offset", help="residual offset histogram at each corner")
    offset.add_argument("run", help="sign-off output folder of the midlos configuration")
    offset.add_argument("output")
    delay = commands.add_parser("delay", help="delay against overdrive from make delay-sweep")
    delay.add_argument("sweep", help="output folder of the sweep")
    delay.add_argument("table", help="CSV record to write")
    delay.add_argument("output")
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
