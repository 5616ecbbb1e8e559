"""Datasheet plots of midlos.

python3 -m midlos.plots gmid OUT.png          gm/ID against current density
python3 -m midlos.plots wake RUN.txt OUT.png  a wake-up run of the wake bench
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .gmid import load  # noqa: E402
from .wake import NAMES  # noqa: E402
from .waveform import read_wrdata  # noqa: E402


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
    figure, axes = plt.subplots(4, 1, figsize=(7, 4.5), sharex=True)
    for side, name in zip(axes, ("clk", "en", "rdy", "sd")):
        side.plot(time, waves[name], linewidth=0.9)
        side.set_ylabel(name)
        side.set_ylim(-0.1, 1.45)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of midlos")
    commands = parser.add_subparsers(dest="plot", required=True)
    gmid = commands.add_parser("gmid")
    gmid.add_argument("output")
    wake = commands.add_parser("wake")
    wake.add_argument("run")
    wake.add_argument("output")
    options = parser.parse_args(argv)
    if options.plot == "gmid":
        plot_gmid(options.output)
    else:
        plot_wake(options.run, options.output)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
