"""Input-referred noise of the slicer from the files that the noise bench writes.

Run by the sign-off tool after the noise deck, from the project's root. The
deck writes the integrated output noise of the amplify and store phases, the
input-referred noise of the latch at the start of its evaluation, the noise of
the tap line and of the whole input network at the preamplifier gates, and the
gains from vin to the preamplifier output (a_amp) and to the latch input
(a_plate). ngspice's per-device totals of the kit's OSDI devices do not add
up to the phase totals, so contributors are given as phases and as the input
network rather than device by device. The clocked circuit has no periodic
noise analysis in ngspice, so the sum is an estimate from .noise. The three
phases are taken as uncorrelated, which ignores the low-frequency
cancellation of the offset store.
"""

import math
import os
import re
import sys
from pathlib import Path

ENTRY = re.compile(r"^\s*(inoise_total|onoise_total)(?:_(.+?))?\s*=\s*(\S+)\s*$")
# total taken from each listing, and the gain from vin that refers it to the input
PHASES = {
    "amplify": ("onoise_total", "a_amp"),
    "store": ("onoise_total", "a_plate"),
    "latch": ("inoise_total", "a_plate"),
}
# listings taken at the preamplifier gates, so already input-referred
NETWORK = {"tap_path": "tap.txt", "input_network": "inputs.txt"}
# second pass with the 5 kOhm source's thermal noise, which the latch never sees
SOURCE_PHASES = {"amplify": "amplify_source.txt", "store": "store_source.txt"}


class NoiseError(ValueError):
    """A noise file is missing, garbled or lacks its total."""


def read_totals(path):
    """Return {'onoise_total': v, 'inoise_total': v} of one noise2 listing."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise listing {path} is missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = ENTRY.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number in {line!r}") from error
        if match.group(2) is None:
            totals[match.group(1)] = value
    for kind in ("onoise_total", "inoise_total"):
        if kind not in totals:
            raise NoiseError(f"{path} has no {kind} line")
    return totals


def read_gain(path, name):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"gain file {path} is missing")
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        raise NoiseError(f"{path} has no {name} line")
    try:
        gain = float(match.group(1))
    except ValueError as error:
        raise NoiseError(f"{path}: {name} is not a number") from error
    if not gain > 0.5:
        raise NoiseError(f"gain {name} from vin is {gain:g}, too low to refer noise")
    return gain


def evaluate(folder):
    """Input-referred noise in V rms: the total, each phase and the input network."""
    folder = Path(folder)
    phases = {}
    for phase, (kind, gain_name) in PHASES.items():
        totals = read_totals(folder / f"{phase}.txt")
        phases[phase] = totals[kind] / read_gain(folder / "gain.txt", gain_name)
    network = {}
    for name, listing in NETWORK.items():
        totals = read_totals(folder / listing)
        network[name] = totals["onoise_total"]
    total = math.sqrt(sum(value ** 2 for value in phases.values()))
    return total, phases, network


def with_source(folder, phases):
    """Input-referred noise in V rms with the source's thermal noise, and each phase."""
    folder = Path(folder)
    noisy = dict(phases)
    for phase, listing in SOURCE_PHASES.items():
        kind, gain_name = PHASES[phase]
        totals = read_totals(folder / listing)
        noisy[phase] = totals[kind] / read_gain(folder / "gain.txt", gain_name)

        # A noisy source can only add, so a lower figure means swapped or stale listings
        if noisy[phase] < phases[phase] * (1 - 1e-6):
            raise NoiseError(f"{listing} gives {noisy[phase]:.4g} V, less than "
                             f"{phases[phase]:.4g} V without the source")
    total = math.sqrt(sum(value ** 2 for value in noisy.values()))
    return total, noisy


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        total, phases, network = evaluate(folder)
        noisy_total, noisy_phases = with_source(folder, phases)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("Input-referred noise, an estimate from .noise of each phase")
    for phase, value in phases.items():
        print(f"{phase}_mv = {value * 1e3:.4f}")
    print("Input network at the preamplifier gates, part of the amplify phase")
    for name, value in network.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    print(f"vn_mv = {total * 1e3:.4f}")
    print("Same estimate with the 5 kOhm source's thermal noise, not a row")
    for phase in SOURCE_PHASES:
        print(f"{phase}_source_mv = {noisy_phases[phase] * 1e3:.4f}")
    print(f"vn_source_mv = {noisy_total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
