"""Run ngspice in batch mode and read the figures that a deck prints."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r")\s*$")

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    """ngspice failed, or printed something that cannot be read."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the IHP SG13G2 models cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no {KIT} kit under {root}")
    return path


def model_header(process="tt", res="typ", cap="typ"):
    """Return .lib lines for one corner of the kit."""
    models = kit_root() / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
    ])


def step_ns(default):
    """Maximum transient step in ns: SIGNOFF_TMAX where a run sets tmax (the step record), else default."""
    text = os.environ.get("SIGNOFF_TMAX", "").strip()
    if not text:
        return default
    match = re.fullmatch(r"(" + NUMBER + r")\s*([pn]?)s?", text)
    if not match:
        raise SpiceError(f"cannot read the step SIGNOFF_TMAX={text!r}")
    value = float(match.group(1))
    value = value * 1e-3 if match.group(2) == "p" else value if match.group(2) == "n" else value * 1e9
    if not 0 < value <= 1:
        raise SpiceError(f"step of {value} ns from SIGNOFF_TMAX={text!r} is outside 0 to 1 ns")
    return value


def write_spiceinit(folder):
    """Write a .spiceinit that loads the kit's compiled device models."""
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder=None, timeout=600):
    """Run one deck in batch mode and return its standard output."""
    with tempfile.TemporaryDirectory(prefix="midlos-") as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        write_spiceinit(work)
        (work / "deck.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                                  text=True, timeout=timeout)
        except FileNotFoundError as error:
            raise SpiceError("ngspice is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"ngspice ran past {timeout} s") from error
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        tail = "\n".join(output.splitlines()[-15:])
        raise SpiceError(f"ngspice failed (exit {done.returncode}):\n{tail}")
    return done.stdout


def parse_values(text, names=()):
    """Read 'name = number' lines; every name asked for must be there."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError("no value printed for " + ", ".join(missing))
    return values


def parse_rows(text, tag, width):
    """Read lines 'tag v1 v2 ...' with exactly width numbers each."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SpiceError(f"row with {len(fields) - 1} fields, {width} expected: {line!r}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise SpiceError(f"garbled row: {line!r}") from error
    if not rows:
        raise SpiceError(f"no '{tag}' rows in the ngspice output")
    return rows
