"""Step-halving and clock-tolerance records of the timing benches."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "records/midlos_records.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Timing figures of each bench, as the bench prints them
STEP_FIGURES = {
    "whole": ("correct",),
    "staircase": ("hyst_correct",),
    "delay": ("t_rise_ns", "t_fall_ns"),
    "wake": ("t_ns", "sd_early_ns", "release_strobes", "rdy_ns", "release_ns"),
    "out_release": ("false_high_ns", "release_ok"),
    "ready_mismatch": ("rdy_delay_ns", "rdy_missing"),
    "phase": ("nonoverlap_ns", "phi_e_ns", "c1_after_l_ns"),
    "offset": ("vos_mv", "raw_vos_mv"),
    "model": tuple(f"transistor_crossing_mv_{code}_{after}" for code in (0, 15, 31)
                   for after in ("low", "high")) + ("crossing_err_mv",),
}

# Python command benches, which take the step from SIGNOFF_TMAX and print it, and the module
# that holds each one's STEP_NS
COMMAND_BENCHES = ("offset", "model")
STEP_MODULES = {"offset": "offset", "model": "crossing"}

# A sign-off run holds mismatch samples of these, not the nominal run
SAMPLED = ("offset", "ready_mismatch")

# The clock variants of the whole-circuit benches: duty at mid-rail and edge time
CLOCK_VARIANTS = {
    "duty 50%, 0.5 ns edges": (),
    "duty 40%, 0.5 ns edges": ("duty=0.4",),
    "duty 60%, 0.5 ns edges": ("duty=0.6",),
    "duty 50%, 2 ns edges": ("edge=2n",),
}
CLOCK_FIGURES = {"whole": ("correct",), "staircase": ("hyst_correct",)}

# A time is unchanged within 2% or 20 ps, whichever is larger; an input crossing within
# 0.05 mV, the resolution of the bisections; a count exactly.
TIME_SHARE = 0.02
TIME_FLOOR_NS = 0.02
CROSSING_MV = 0.05

TMAX_LINE = re.compile(r"^\.param\s+tmax\s*=\s*(\S+)\s*$", re.M)
STEP_CONSTANT = re.compile(r"^STEP_NS\s*=\s*(\S+)\s*$", re.M)
SCALE = {"p": 1e-3, "n": 1.0}


class RecordError(RuntimeError):
    """A run of the record failed or printed no figure."""


def seconds_ns(text):
    """A step such as 0.1n or 5p in ns."""
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)([pn])", text.strip())
    if not match:
        raise RecordError(f"cannot read the step {text!r}; give it as a number with p or n")
    return float(match.group(1)) * SCALE[match.group(2)]


def bench_step_ns(bench):
    """The maximum step of a bench: .param tmax of its deck, or STEP_NS of its Python module."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if deck.is_file():
        found = TMAX_LINE.findall(deck.read_text())
        if len(found) != 1:
            raise RecordError(f"{deck} has {len(found)} '.param tmax' lines, one expected")
        return seconds_ns(found[0])
    module = ROOT / "midlos" / f"{STEP_MODULES.get(bench, bench)}.py"
    if not module.is_file():
        raise RecordError(f"bench {bench} has no deck and no module")
    found = STEP_CONSTANT.findall(module.read_text())
    if len(found) != 1:
        raise RecordError(f"{module} has {len(found)} STEP_NS lines, one expected")
    return float(found[0])


def tolerance(name, value):
    """The change a figure may show at half the step, by the unit in its name.

    The model's crossings carry their code and precondition after the unit
    (transistor_crossing_mv_15_low).
    """
    if name.endswith("_ns"):
        return max(TIME_FLOOR_NS, TIME_SHARE * abs(value))
    if name.endswith("_mv") or name.startswith("transistor_crossing_mv_"):
        return CROSSING_MV
    return 0.0


def run_log(folder, bench, corner):
    """The one log of a bench at a corner in a signoff folder: run.log of a deck, command.log of a command."""
    logs = sorted(log for name in ("run.log", "command.log")
                  for log in (Path(folder) / "spec" / bench).glob(f"{corner}*/{name}"))
    logs = [log for log in logs if log.parent.name == corner or log.parent.name.startswith(corner + "_")]
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} run logs of {bench} at {corner} in {folder}, one expected")
    return logs[0]


def read_figures(folder, bench, corner, names):
    """Figures of a run from its log, and from the log of its post script where it has one."""
    log = run_log(folder, bench, corner)
    text = log.read_text()
    post = log.parent / "post.log"
    if post.is_file():
        text += "\n" + post.read_text()
    try:
        values = spice.parse_values(text, names)
    except spice.SpiceError as error:
        raise RecordError(f"{log}: {error}") from error
    return {name: values[name] for name in names}


def check_step(folder, bench, corner, expected_ns):
    """A command bench prints the step it ran at, which must be the one asked for."""
    used = read_figures(folder, bench, corner, ("step_ns",))["step_ns"]
    if abs(used - expected_ns) > 1e-6:
        raise RecordError(f"{bench} at {corner} ran at a {used} ns step, {expected_ns} ns asked")


def simulate(bench, out, at=(), jobs=3):
    """One signoff sim of a bench at the three corners, mismatch off."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    print("running " + " ".join(command), flush=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{out}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(command)} failed (exit {done.returncode}), see {out}.log")
    return out


def run_parallel(calls, workers):
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, *call) for call in calls]
        for future in futures:
            try:
                future.result()
            except RecordError as error:
                failures.append(str(error))
    if failures:
        raise RecordError("\n".join(failures))


def write_table(rows, columns, path):
    with open(path.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    path.with_suffix(".md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def compare_steps(base, half, names):
    """Rows of the step record for one bench and corner, and how many changed."""
    rows, changed = [], 0
    for name in names:
        allowed = tolerance(name, base[name])
        same = abs(half[name] - base[name]) <= allowed
        changed += not same
        rows.append((name, f"{base[name]:.4g}", f"{half[name]:.4g}", f"{half[name] - base[name]:+.3g}",
                     f"{allowed:.3g}", "unchanged" if same else "changed"))
    return rows, changed


def finished(folder, bench):
    """True when a folder already holds the bench's figures at every corner."""
    try:
        for corner in CORNERS:
            read_figures(folder, bench, corner, STEP_FIGURES[bench])
    except RecordError:
        return False
    return True


def step_record(out, benches, workers, base_run=None, reuse=False):
    """Each bench at its step and at half of it; the first may come from a sign-off run.

    A sign-off run stands for the step only where it holds the bench at every corner of the
    record. With reuse, a run whose folder already holds its figures is not repeated.
    """
    calls, steps, bases = [], {}, {}
    for bench in benches:
        steps[bench] = bench_step_ns(bench)
        half = f"{steps[bench] / 2:.6g}n"
        if base_run and bench not in SAMPLED and finished(base_run, bench):
            bases[bench] = base_run
        else:
            bases[bench] = out / f"{bench}_base"
            calls.append((bench, bases[bench], (f"tmax={steps[bench]:.6g}n",)))
        calls.append((bench, out / f"{bench}_half", (f"tmax={half}",)))
    if reuse:
        for call in [call for call in calls if finished(call[1], call[0])]:
            print(f"reusing {call[1]}", flush=True)
            calls.remove(call)
    run_parallel(calls, workers)

    rows, changed, total = [], 0, 0
    for bench in benches:
        for corner in CORNERS:
            base = read_figures(bases[bench], bench, corner, STEP_FIGURES[bench])
            half = read_figures(out / f"{bench}_half", bench, corner, STEP_FIGURES[bench])
            if bench in COMMAND_BENCHES:
                check_step(out / f"{bench}_half", bench, corner, steps[bench] / 2)
            bench_rows, bench_changed = compare_steps(base, half, STEP_FIGURES[bench])
            rows += [(bench, corner, f"{steps[bench]:g}", *row) for row in bench_rows]
            changed += bench_changed
            total += len(bench_rows)
    write_table(rows, ("bench", "corner", "step_ns", "figure", "at_step", "at_half_step", "difference",
                       "tolerance", "verdict"), out / "step_record")
    print(f"step record: {total - changed} of {total} figures unchanged at half the step", flush=True)
    return changed


def clock_record(out, workers, base_run=None):
    """The whole-circuit benches with each clock; the benches' own clock may come from a sign-off run."""
    folders, calls = {}, []
    for index, settings in enumerate(CLOCK_VARIANTS.values()):
        for bench in CLOCK_FIGURES:
            if base_run and not settings:
                folders[bench, index] = base_run
                continue
            folders[bench, index] = out / f"{bench}_{index}"
            calls.append((bench, folders[bench, index], settings))
    run_parallel(calls, workers)

    rows = []
    names = [name for figures in CLOCK_FIGURES.values() for name in figures]
    for index, variant in enumerate(CLOCK_VARIANTS):
        for corner in CORNERS:
            figures = {}
            for bench, bench_figures in CLOCK_FIGURES.items():
                figures.update(read_figures(folders[bench, index], bench, corner, bench_figures))
            rows.append((variant, corner, *(f"{figures[name]:g}" for name in names)))
    write_table(rows, ("clock", "corner", *names), out / "clock_record")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m midlos.records")
    parser.add_argument("record", choices=("step", "clock"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--bench", action="append", choices=sorted(STEP_FIGURES))
    parser.add_argument("--workers", type=int, default=2, help="signoff sim calls at once, 3 corners each")
    parser.add_argument("--base", type=Path, help="sign-off run folder that gives the figures at the step")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs whose folders already hold their figures")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.record == "step":
            step_record(args.out, args.bench or list(STEP_FIGURES), args.workers, args.base, args.reuse)
        else:
            clock_record(args.out, args.workers, args.base)
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
