"""Real-number model against the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .crossing import (PERIOD_NS, PRECONDITIONS, READ_NS, STEP_NS, TAPS, ideal_tap, slicer_body,
                       transistor_crossing)
from .offset import Core
from .search import SearchError, bisect_threshold, worst
from .wake import NAMES as WAKE_NAMES, last_enable, wake_time
from .waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model/midlos_model.sv", ROOT / "model/threshold_tb.sv"]
STAIRCASE_SOURCES = [ROOT / "model/midlos_model.sv", ROOT / "model/midlos.sv",
                     ROOT / "rtl/midlos_seq.sv", ROOT / "model/staircase_tb.sv"]
SHIPPED = ROOT / "model/parameters"
BENCHES = ROOT / "benches"

CODES = (0, 15, 31)
CORES = 4

SCALARS = ("offset_mv", "offset_sigma_mv", "raw_offset_mv", "raw_offset_sigma_mv", "history_share",
           "delay_ns", "wake_ns", "rdy_ns", "noise_mv")
TAP_ERRORS = tuple(f"tap_error_mv_{code}" for code in range(TAPS))
PARAMETER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

MODEL_WINDOW_MV = 5.0
MODEL_WIDEN_MV = (20.0,)
MODEL_RESOLUTION_MV = 0.001

# A committed parameter may differ from the fresh one by at most its tolerance
TOLERANCES = {
    # a quarter of the 0.2 mV allowed between model and transistor crossings
    "tap_error_mv": 0.05,
    # twice the 0.05 mV resolution of the offset search
    "offset_mv": 0.1,
    # a quarter of the 2 mV code step, which is all that the raw offset screen resolves
    "raw_offset_mv": 0.5,
    # 0.05 mV over the 350 mV between the two preconditions
    "history_share": 1.5e-4,
    # a tenth of the 2.5 ns delay at tt
    "delay_ns": 0.25,
    # a tenth of a clock period, well inside the strobe that the wake-up lands on
    "wake_ns": 5.0,
    "rdy_ns": 5.0,
}
# The sigmas come from the offset row and the noise is off in this bench, so neither is compared
NOT_MADE = ("offset_sigma_mv", "raw_offset_sigma_mv", "noise_mv")

SLICER_INCLUDE = ".include ../ip/midlos_slicer.spice"
STRING_ERROR = re.compile(r"^code(\d+) error_mv = (\S+)\s*$", re.M)
MISMATCH = re.compile(r"_(mismatch|stat)\b", re.I)


class ModelError(RuntimeError):
    """The model or its parameters cannot give a figure."""


# Parameter file

def write_parameters(path, parameters, comment=None):
    """Write one 'name = value' line a parameter, in the order the model lists them."""
    names = list(SCALARS) + list(TAP_ERRORS)
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    unknown = sorted(set(parameters) - set(names) - {"seed"})
    if unknown:
        raise ModelError("unknown parameters " + ", ".join(unknown))
    lines = [f"# {comment}"] if comment else []
    for name in names:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6f}")
    if "seed" in parameters:
        lines.append(f"seed = {int(parameters['seed'])}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file; every parameter must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    known = set(SCALARS) | set(TAP_ERRORS) | {"seed"}
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: cannot read {line!r}")
        name, text = match.groups()
        if name not in known:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is {text}")
        parameters[name] = value
    missing = [name for name in SCALARS + TAP_ERRORS if name not in parameters]
    if missing:
        raise ModelError(f"{path} lacks " + ", ".join(missing))
    return parameters


# Model in Icarus

def read_model_output(text, decisions):
    """Number of ones that the threshold bench printed for a run of decisions."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(decisions|ones) = (\S+)$", line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = int(match.group(2))
        except ValueError as error:
            raise ModelError(f"garbled model output: {line.strip()!r}") from error
    missing = [name for name in ("decisions", "ones") if name not in values]
    if missing:
        raise ModelError("the model printed no " + " or ".join(missing))
    if values["decisions"] != decisions:
        raise ModelError(f"the model ran {values['decisions']} decisions, {decisions} asked")
    if not 0 <= values["ones"] <= decisions:
        raise ModelError(f"the model counted {values['ones']} ones in {decisions} decisions")
    return values["ones"]


def skip_strobes(parameters):
    """Strobes to pass after enable before the model's decisions reach sd."""
    delay, wake = parameters["delay_ns"], parameters["wake_ns"]
    if not 0 <= delay < READ_NS:
        raise ModelError(f"delay_ns {delay} does not fit before sd is read {READ_NS} ns after a strobe")
    if wake < 0:
        raise ModelError(f"wake_ns {wake} is negative")
    return math.ceil(wake / PERIOD_NS) + 1


class ModelBench:
    """The model in its threshold bench, compiled once by Icarus."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "threshold.vvp"
        self.runs = 0
        command = ["iverilog", "-g2012", "-o", str(self.image)] + [str(path) for path in MODEL_SOURCES]
        done = self._call(command)
        if done.returncode != 0:
            raise ModelError("iverilog failed:\n" + done.stdout + done.stderr)

    @staticmethod
    def _call(command):
        try:
            return subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise ModelError(f"{command[0]} is not on PATH") from error

    def count_ones(self, parameter_file, vin, code, decisions, skip, precondition=None):
        """Run the model and return how many of its decisions read high.

        The skipped strobes decide at the precondition input, if one is given.
        """
        self.runs += 1
        extra = [] if precondition is None else [f"+precondition={precondition:.9f}"]
        done = self._call(["vvp", "-n", str(self.image), f"+midlos_model={parameter_file}",
                           f"+vin={vin:.9f}", f"+code={code}", f"+skip={skip}",
                           f"+decisions={decisions}"] + extra)
        output = done.stdout + done.stderr
        if done.returncode != 0 or "FATAL" in output:
            fatal = [line for line in output.splitlines() if "FATAL" in line or "midlos_model" in line]
            raise ModelError(f"vvp failed (exit {done.returncode}): "
                             + ("; ".join(fatal) if fatal else output[-500:]))
        return read_model_output(done.stdout, decisions)

    def crossing(self, parameter_file, code, precondition=None, log=None):
        """Input at which the noise-free model turns high, in mV from the ideal tap."""
        parameters = read_parameters(parameter_file)
        if parameters["noise_mv"] != 0:
            raise ModelError(f"{parameter_file} has noise on; a crossing needs noise_mv = 0")
        skip = skip_strobes(parameters)

        def decide(input_mv):
            vin = ideal_tap(code) + input_mv * 1e-3
            return self.count_ones(parameter_file, vin, code, 1, skip, precondition) == 1

        return bisect_threshold(decide, -MODEL_WINDOW_MV, MODEL_WINDOW_MV, MODEL_RESOLUTION_MV,
                                widen=MODEL_WIDEN_MV, log=log)


# Hysteresis staircase on the macro model

def read_staircase(text):
    """Return (steps, right) that the staircase bench printed, checked against its step lines."""
    if "$finish called" not in text:
        raise ModelError("the staircase bench did not reach $finish")
    counts = {}
    for name in ("staircase_steps", "staircase_right"):
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"the staircase bench printed {len(found)} {name} lines")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ModelError(f"garbled line {name} = {found[0]!r}")
        counts[name] = int(found[0])
    steps, right = counts["staircase_steps"], counts["staircase_right"]
    lines = [line for line in text.splitlines() if line.startswith("step ")]
    wrong = sum(1 for line in lines if line.endswith(", WRONG"))
    if steps < 1 or steps != len(lines):
        raise ModelError(f"staircase_steps = {steps}, but the bench printed {len(lines)} steps")
    if right != steps - wrong:
        raise ModelError(f"staircase_right = {right}, but {wrong} of {steps} steps read wrong")
    return steps, right


def run_staircase(parameter_file, folder):
    """Run the hysteresis staircase on the macro model; return (steps, right)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "staircase.vvp"
    missing = [str(path) for path in STAIRCASE_SOURCES if not path.is_file()]
    if missing:
        raise ModelError("missing source " + ", ".join(missing))
    built = ModelBench._call(["iverilog", "-g2012", "-o", str(image)]
                             + [str(path) for path in STAIRCASE_SOURCES])
    if built.returncode != 0:
        raise ModelError("iverilog failed on the staircase:\n" + built.stdout + built.stderr)
    done = ModelBench._call(["vvp", "-n", str(image), f"+midlos_model={parameter_file}"])
    text = done.stdout + done.stderr
    (folder / "staircase.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise ModelError(f"vvp stopped the staircase (exit {done.returncode}): {text[-500:]}")
    return read_staircase(text)


# Committed parameter files

def shipped_file(corner):
    return SHIPPED / f"{corner}.txt"


def tolerance(name):
    """Tolerance of one compared parameter, or None for one that this bench does not make."""
    if name in NOT_MADE or name == "seed":
        return None
    if name in TOLERANCES:
        return TOLERANCES[name]
    if name in TAP_ERRORS:
        return TOLERANCES["tap_error_mv"]
    raise ModelError(f"no tolerance for parameter {name}")


def stale_parameters(committed, fresh):
    """Return (name, committed, fresh, tolerance) of every parameter outside its tolerance."""
    stale = []
    for name in SCALARS + TAP_ERRORS:
        limit = tolerance(name)
        if limit is None:
            continue
        for values, which in ((committed, "committed"), (fresh, "fresh")):
            if name not in values:
                raise ModelError(f"the {which} parameters lack {name}")
        if abs(committed[name] - fresh[name]) > limit:
            stale.append((name, committed[name], fresh[name], limit))
    return stale


# Decks from the project's benches

def check_header(header):
    """Library sections of a model header, which must carry no mismatch."""
    path = Path(header)
    if not path.is_file():
        raise ModelError(f"model header {path} is missing")
    sections = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if MISMATCH.search(line):
            raise ModelError(f"{path} carries mismatch ({line.strip()}); "
                             "the model takes nominal parameters, so run it without samples")
        if fields[0].lower() == ".lib" and len(fields) == 3:
            sections.append(fields[2])
    if not sections:
        raise ModelError(f"{path} holds no .lib section")
    return sections


def bench_deck(name, header, netlist, slicer=True, edits=()):
    """A deck of benches/ that includes the corner's header and cells instead of ip/.

    Each edit is a (old, new) pair whose old text must occur exactly once.
    """
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"bench {path} is missing")
    title, _, body = path.read_text().partition("\n")
    includes = f".include {header}\n.include {netlist}\n"
    if slicer:
        if body.count(SLICER_INCLUDE) != 1:
            raise ModelError(f"{path} does not include the slicer once as {SLICER_INCLUDE!r}")
        body = body.replace(SLICER_INCLUDE, slicer_body())
    for old, new in edits:
        if body.count(old) != 1:
            raise ModelError(f"{path} no longer holds {old.splitlines()[0]!r} exactly once")
        body = body.replace(old, new)

    # fill in the project's root as the sign-off tool does, because ngspice has no $ROOT of its own
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{includes}{body}"


def run_deck(deck, folder):
    """Run one batch deck in its folder and keep its output there.

    The deck runs with no time-out of its own, because the wake run with the sequencer's
    transistors passes 600 s on a loaded machine; the sign-off tool's time-out of the
    bench still applies.
    """
    folder.mkdir(parents=True, exist_ok=True)
    output = spice.run(deck, folder, timeout=None)
    (folder / "run.log").write_text(output)
    return output


# Parameter runs

def read_tap_errors(text):
    """The 32 tap errors in mV that the string bench echoes, in code order."""
    errors = {}
    for code, value in STRING_ERROR.findall(text):
        code = int(code)
        if code in errors:
            raise ModelError(f"tap {code} printed twice")
        try:
            errors[code] = float(value)
        except ValueError as error:
            raise ModelError(f"tap {code} error {value!r} is not a number") from error
    missing = [code for code in range(TAPS) if code not in errors]
    if missing:
        raise ModelError("no tap error for codes " + ", ".join(map(str, missing)))
    if len(errors) != TAPS:
        raise ModelError(f"{len(errors)} tap errors printed, {TAPS} expected")
    return [errors[code] for code in range(TAPS)]


def tap_errors(header, netlist, folder, log):
    """Error of each of the 32 taps against the ideal taps at DC, in mV."""
    errors = read_tap_errors(run_deck(bench_deck("string_dc", header, netlist, slicer=False), folder))
    worst_code, worst_error = worst({code: abs(error) for code, error in enumerate(errors)})
    log(f"worst tap error {errors[worst_code]:+.4f} mV at code {worst_code}")
    return {"tap_errors": errors, "tap_error_max_mv": worst_error}


def offset(header, netlist, vdd, folder, log):
    """Residual offset of the core with mismatch off, in mV."""
    folder.mkdir(parents=True, exist_ok=True)
    core = Core(header, netlist, vdd, folder)
    try:
        vos_mv, tap_mv = core.crossing(log=log)
    finally:
        core.close()
    log(f"residual offset {vos_mv:+.4f} mV against a tap {tap_mv:+.4f} mV from 732 mV")
    return {"offset_mv": vos_mv}


def raw_offset(header, netlist, vdd, folder, log):
    """Offset of the core with nocal high, in mV, found as the residual offset is."""
    folder.mkdir(parents=True, exist_ok=True)
    core = Core(header, netlist, vdd, folder)
    try:
        core.set(nocal=True)
        raw_mv, tap_mv = core.crossing(log=log)
    finally:
        core.close()
    log(f"raw offset {raw_mv:+.4f} mV against a tap {tap_mv:+.4f} mV from 732 mV")
    return {"raw_offset_mv": raw_mv}


def delay(header, netlist, vdd, folder, log):
    """Strobe to sd at mid-rail at 10 mV overdrive, worse edge, in ns."""
    output = run_deck(bench_deck("delay", header, netlist), folder)
    values = spice.parse_values(output, ["sd_before", "t_rise_ns", "t_fall_ns", "t_ns"])
    if values["sd_before"] > vdd / 2:
        raise ModelError(f"sd is high at {values['sd_before']:.3f} V before the 10 mV step")
    for edge in ("t_rise_ns", "t_fall_ns"):
        if not 0 < values[edge] < READ_NS:
            raise ModelError(f"{edge} of {values[edge]} ns lies outside 0 to {READ_NS} ns")
    log(f"delay {values['t_rise_ns']:.3f} ns rising, {values['t_fall_ns']:.3f} ns falling")
    return {"delay_ns": max(values["t_rise_ns"], values["t_fall_ns"])}


# Keep the reference run and the first enable phase (rdy 0.3 ns ahead of a strobe, which
# waits an extra cycle) of benches/wake_below.sp, with the input 2 mV above the tap.
# That deck drives the code directly, which cuts the run to a quarter of a wake-up with the
# sequencer's transistors; in normal mode the sequencer only passes the static code.
WAKE_EDITS = (
    ("vin vin_src 0 0.728", "vin vin_src 0 0.732"),
    ("foreach offset -0.3n 0.5n 2n 5n", "foreach offset -0.3n"),
)
WAKE_RUNS = ("wake_below_ref", "wake_below_1")


def ready_time(waves):
    """Time from the last rise of en to the next rise of rdy."""
    enable = last_enable(waves)
    ready = crossings(waves["time"], waves["rdy"], waves["en"].max() / 2, "rise")
    ready = ready[ready > enable]
    if ready.size == 0:
        raise WaveformError("rdy never rises after the last enable")
    return float(ready[0]) - enable


def wake(header, netlist, vdd, folder, log):
    """Enable to the first correct decision and enable to rdy, in ns."""
    run_deck(bench_deck("wake_below", header, netlist, edits=WAKE_EDITS), folder)

    wakes, readies = {}, {}
    for run in WAKE_RUNS:
        waves = read_wrdata(folder / f"{run}.txt", WAKE_NAMES)
        wakes[run], early = wake_time(waves)
        readies[run] = ready_time(waves)
        log(f"{run}: wake {wakes[run] * 1e9:.2f} ns, rdy {readies[run] * 1e9:.2f} ns, "
            f"sd high before {early * 1e9:.2f} ns")
    _, wake_s = worst(wakes)
    _, ready_s = worst(readies)
    return {"wake_ns": wake_s * 1e9, "rdy_ns": ready_s * 1e9}


# Bench

def worst_difference(model, transistor):
    """Return (code, |model - transistor|) of the code where they differ most."""
    if set(model) != set(transistor):
        raise ModelError(f"crossings of codes {sorted(model)} and {sorted(transistor)} differ")
    return worst({code: abs(model[code] - transistor[code]) for code in model})


def history_share(transistor):
    """Share of the last input that the store keeps, from {(code, precondition): crossing in mV}.

    Each code gives the shift of its crossing over the step between the two
    preconditions, and the share is their mean.
    """
    span_mv = (PRECONDITIONS["high"] - PRECONDITIONS["low"]) * 1e3
    codes = sorted({code for code, _ in transistor})
    if not codes:
        raise ModelError("no transistor crossings to fit the history share from")
    shares = []
    for code in codes:
        missing = [key for key in PRECONDITIONS if (code, key) not in transistor]
        if missing:
            raise ModelError(f"no crossing at code {code} after the {', '.join(missing)} precondition")
        shares.append((transistor[code, "high"] - transistor[code, "low"]) / span_mv)
    return sum(shares) / len(shares)


def model_parameters(results):
    """The parameter set of a nominal instance from the runs' results, with the noise off."""
    parameters = {name: results[name] for name in ("offset_mv", "raw_offset_mv", "history_share",
                                                   "delay_ns", "wake_ns", "rdy_ns")}
    parameters.update(offset_sigma_mv=0.0, raw_offset_sigma_mv=0.0, noise_mv=0.0, seed=1)
    for code, error in enumerate(results["tap_errors"]):
        parameters[f"tap_error_mv_{code}"] = error
    return parameters


def run_all(jobs, log_lock):
    """Run named jobs at most CORES at a time; every job must succeed."""
    results, failures = {}, []

    def start(name, job):
        def log(text):
            with log_lock:
                print(f"{name}: {text.strip()}", flush=True)
        log("started")
        begun = time.monotonic()
        figures = job(log)
        log(f"done in {time.monotonic() - begun:.0f} s")
        return figures

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        futures = {name: pool.submit(start, name, job) for name, job in jobs}
        for name, future in futures.items():
            try:
                results.update(future.result())
            except (spice.SpiceError, SearchError, ModelError, WaveformError, OSError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise ModelError("\n".join(failures))
    return results


def main():
    try:
        header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
        netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    begun = time.monotonic()
    lock = threading.Lock()
    print(f"model against transistors at {corner}, {vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
          flush=True)

    try:
        # check the corner is nominal and its parameter file is committed
        sections = check_header(header)
        print(f"header sections {', '.join(sections)}, no mismatch", flush=True)
        committed = read_parameters(shipped_file(corner))
        print(f"committed parameters {shipped_file(corner).relative_to(ROOT)}", flush=True)

        # run the parameters and the transistor crossings side by side, longest first
        jobs = [(f"crossing_{code}",
                 lambda log, code=code: transistor_crossing(header, netlist, vdd, code,
                                                            folder / f"crossing_{code}", log))
                for code in CODES]
        jobs += [
            ("wake", lambda log: wake(header, netlist, vdd, folder / "wake", log)),
            ("offset", lambda log: offset(header, netlist, vdd, folder / "offset", log)),
            ("raw_offset", lambda log: raw_offset(header, netlist, vdd, folder / "raw_offset", log)),
            ("delay", lambda log: delay(header, netlist, vdd, folder / "delay", log)),
            ("string", lambda log: tap_errors(header, netlist, folder / "string", log)),
        ]
        results = run_all(jobs, lock)
        transistor = {(code, key): results[f"transistor_crossing_mv_{code}_{key}"]
                      for code in CODES for key in PRECONDITIONS}
        results["history_share"] = history_share(transistor)

        # write the parameters and find the model's crossings
        parameter_file = folder / "model_parameters.txt"
        fresh = model_parameters(results)
        write_parameters(parameter_file, fresh, comment=f"Nominal instance at {corner} from the model "
                         "bench, offsets at their means with the sigmas and noise off")
        print(f"parameters written to {parameter_file}", flush=True)
        bench = ModelBench(folder / "icarus")
        model = {}
        for code in CODES:
            for key, level in PRECONDITIONS.items():
                model[code, key] = bench.crossing(parameter_file, code, precondition=level)
                print(f"model crossing {model[code, key]:+.4f} mV from the ideal tap at code {code} "
                      f"after {level} V, {bench.runs} runs of vvp so far", flush=True)
        (worst_code, worst_key), error_mv = worst_difference(model, transistor)

        # run the hysteresis staircase on the macro model
        steps, right = run_staircase(parameter_file, folder / "staircase")
        print(f"staircase: {right} of {steps} verdicts right, log in {folder / 'staircase'}",
              flush=True)

        # compare the committed parameters with the fresh ones
        stale = stale_parameters(committed, fresh)
        for name, old, new, limit in stale:
            print(f"stale: {name} committed {old:.6f}, fresh {new:.6f}, tolerance {limit:g}")
    except (spice.SpiceError, SearchError, ModelError, WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"crossings in mV from the ideal tap; worst at code {worst_code} after "
          f"{PRECONDITIONS[worst_key]} V")
    for name in ("offset_mv", "raw_offset_mv", "delay_ns", "wake_ns", "rdy_ns", "tap_error_max_mv"):
        print(f"{name} = {results[name]:.4f}")
    print(f"history_share = {results['history_share']:.6f}")
    for code in CODES:
        for key in PRECONDITIONS:
            print(f"model_crossing_mv_{code}_{key} = {model[code, key]:.4f}")
            print(f"transistor_crossing_mv_{code}_{key} = {transistor[code, key]:.4f}")
        print(f"history_mv_{code} = {transistor[code, 'high'] - transistor[code, 'low']:.4f}")
    print(f"crossing_err_mv = {error_mv:.4f}")
    print(f"staircase_steps = {steps}")
    print(f"staircase_right = {right}")
    print(f"stale_parameters = {len(stale)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"step_ns = {spice.step_ns(STEP_NS):g}")
    print(f"wall_s = {time.monotonic() - begun:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
