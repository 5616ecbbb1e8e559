"""Input-referred noise of the slicer from the files that the noise bench writes.

Run by the sign-off tool after the noise deck, from the project's root. The
deck writes the integrated output noise of the amplify and store phases and
the input-referred noise of the latch at its decision point, each with the
contribution of every device, and the gain from vin to the latch input. The
clocked circuit has no periodic noise analysis in ngspice, so the sum is an
estimate from .noise: the three parts are taken as uncorrelated, which
ignores the low-frequency cancellation of the offset store.
"""

import math
import os
import re
import sys
from pathlib import Path

ENTRY = re.compile(r"^\s*(inoise_total|onoise_total)(?:_(.+?))?\s*=\s*(\S+)\s*$")
PHASES = {"amplify": "onoise_total", "store": "onoise_total", "latch": "inoise_total"}
TOP = 6


class NoiseError(ValueError):
    """A noise file is missing, garbled or lacks its total."""


def read_totals(path, kind):
    """Return (total, {device path: rms}) of one noise2 listing."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise listing {path} is missing")
    total, items = None, {}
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
        if match.group(1) != kind:
            continue
        if match.group(2) is None:
            total = value
        else:
            items[match.group(2)] = value
    if total is None:
        raise NoiseError(f"{path} has no {kind} line")
    devices = {}
    for name, value in items.items():
        if any(name.startswith(other + "_") for other in items if other != name):
            continue
        devices[device_path(name)] = devices.get(device_path(name), 0.0) + value ** 2
    return total, {name: math.sqrt(power) for name, power in devices.items()}


def device_path(name):
    """'n.xcore.xpre.xm1a.nsg13_lv_nmos' becomes 'xcore.xpre.xm1a'."""
    parts = name.split(".")
    if parts[0] in ("n", "r", "c", "m") and len(parts) > 2:
        parts = parts[1:-1]
    return ".".join(parts)


def read_gain(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"gain file {path} is missing")
    match = re.search(r"a_plate\s*=\s*(\S+)", path.read_text())
    if not match:
        raise NoiseError(f"{path} has no a_plate line")
    try:
        gain = float(match.group(1))
    except ValueError as error:
        raise NoiseError(f"{path}: a_plate is not a number") from error
    if not gain > 0.5:
        raise NoiseError(f"gain from vin to the latch input is {gain:g}, too low to refer noise")
    return gain


def evaluate(folder):
    """Input-referred noise in V rms: total, each phase, each block and device."""
    folder = Path(folder)
    gain = read_gain(folder / "gain.txt")
    phases, devices = {}, {}
    for phase, kind in PHASES.items():
        total, parts = read_totals(folder / f"{phase}.txt", kind)
        # the latch listing is referred to its own input already
        scale = 1 / gain
        phases[phase] = total * scale
        for name, value in parts.items():
            devices[name] = devices.get(name, 0.0) + (value * scale) ** 2
    total = math.sqrt(sum(value ** 2 for value in phases.values()))
    devices = {name: math.sqrt(power) for name, power in devices.items()}
    blocks = {}
    for name, value in devices.items():
        block = ".".join(name.split(".")[:2]) if name.startswith("xcore") else name.split(".")[0]
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    blocks = {name: math.sqrt(power) for name, power in blocks.items()}
    return total, phases, blocks, devices


def figure_name(path):
    return re.sub(r"\W", "_", path)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        total, phases, blocks, devices = evaluate(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("Input-referred noise, an estimate from .noise of each phase")
    for phase, value in phases.items():
        print(f"{phase}_mv = {value * 1e3:.4f}")
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"block_{figure_name(block)}_mv = {value * 1e3:.4f}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:TOP]:
        print(f"device_{figure_name(name)}_mv = {value * 1e3:.4f}")
    print(f"vn_mv = {total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
