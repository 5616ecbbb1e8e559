"""Test sequencer benches in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl/midlos_seq.sv"
MODEL = ROOT / "model/midlos_model.sv"
MODEL_PARAMETERS = ROOT / "tests/cases/seq_model.txt"

BENCHES = {
    "seq_tb": {
        "sources": [ROOT / "benches/seq_tb.sv", SEQUENCER, MODEL],
        "plusargs": [f"+midlos_model={MODEL_PARAMETERS}"],
        "figures": {"failures": "FAIL ", "checks": None, "intermediate_counts": None,
                    "hysteresis_checks": None},
    },
    "seq_reset_tb": {
        "sources": [ROOT / "benches/seq_reset_tb.sv", SEQUENCER],
        "plusargs": [],
        "figures": {"failures": "FAIL ", "unknown_outputs": "UNKNOWN "},
    },
}


class BenchError(RuntimeError):
    """An Icarus bench did not build, did not finish, or printed something unreadable."""


def read_counts(text, names):
    """Read one 'name = N' line for each name, N a whole number."""
    counts = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"no {name} line in the bench output")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} {name} lines in the bench output")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"garbled line {lines[0].strip()!r}")
        counts[name] = int(match.group(1))
    return counts


def check_tally(text, name, count, prefix):
    """The count printed at the end must equal the lines reported with prefix."""
    reported = sum(1 for line in text.splitlines() if line.startswith(prefix))
    if reported != count:
        raise BenchError(f"{name} = {count}, but {reported} lines begin with {prefix.strip()!r}")


def read_bench(text, figures):
    """Figures of one bench log, checked against the lines that it reported."""
    if "$finish called" not in text:
        raise BenchError("the bench did not reach $finish")
    counts = read_counts(text, figures)
    for name, prefix in figures.items():
        if prefix:
            check_tally(text, name, counts[name], prefix)
    return counts


def run_bench(name, folder):
    """Compile and run one bench in folder, and return its figures."""
    bench = BENCHES[name]
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    missing = [str(path) for path in bench["sources"] if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")

    # Compile
    print(f"compiling {name}", flush=True)
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, bench["sources"])],
                               cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("iverilog is not on PATH") from error
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{built.stdout}{built.stderr}")

    # Simulate
    print(f"running {name}", flush=True)
    try:
        done = subprocess.run(["vvp", "-n", str(image), *bench["plusargs"]], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("vvp is not on PATH") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"vvp stopped {name} with exit {done.returncode}:\n{tail}")
    counts = read_bench(text, bench["figures"])
    print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in counts.items()), flush=True)
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seq/bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = run_bench("seq_tb", folder)
        reset = run_bench("seq_reset_tb", folder)
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"hysteresis_checks = {bench['hysteresis_checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
