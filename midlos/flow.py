"""Place, route and time the test sequencer with the kit's OpenROAD flow."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
TIMING_SCRIPT = ROOT / "flow/timing.tcl"
DESIGN = "midlos_seq"
PLATFORM = "ihp-sg13g2"
THREADS = 2

# Liberty of each corner and the scales of resistance, coupling and ground capacitance
# The flow's OpenRCX rules are nominal only. The scales are the median ratios of the kit's
# max and min rule sets (ihp-sg13g2.max.magic.rules, .min.) to its nominal set.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", (1.17, 1.10, 1.155)),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", (0.83, 0.90, 0.85)),
}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)
WORST_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.M)
END_MARK = "end of report"
DRC_VIOLATION = re.compile(r"^violation type:", re.M)
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} was not written")
    return path.read_text()


def worst_slacks(text):
    """Worst setup and hold slack of a timing report, in ns.

    Every path's slack is read, the least of each type is taken, and it must
    agree with the report's own worst slack lines.
    """
    if not text.rstrip().endswith(END_MARK):
        raise FlowError("timing report is cut short")
    slacks = {"max": [], "min": []}
    for block in text.split("Startpoint:")[1:]:
        kinds = PATH_TYPE.findall(block)
        values = SLACK_LINE.findall(block)
        if len(kinds) != 1 or len(values) != 1:
            raise FlowError(f"unreadable path in the timing report: {block.strip()[:80]!r}")
        slacks[kinds[0]].append(float(values[0][0]))

    worst = {}
    stated = dict(WORST_LINE.findall(text))
    for kind in ("max", "min"):
        if not slacks[kind]:
            raise FlowError(f"no {kind} paths in the timing report")
        if kind not in stated:
            raise FlowError(f"no worst slack {kind} line in the timing report")
        worst[kind] = min(slacks[kind])
        if abs(worst[kind] - float(stated[kind])) > 1e-3:
            raise FlowError(f"worst {kind} path slack {worst[kind]} disagrees with the report's {stated[kind]}")
    return {"setup": worst["max"], "hold": worst["min"]}


def route_violations(report_text, metrics_text):
    """Detailed-route DRC count, from the violation report and the route metrics."""
    listed = len(DRC_VIOLATION.findall(report_text))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool):
        raise FlowError(f"route metrics hold no whole {DRC_METRIC}")
    if count != listed:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def run(command, log, env=None):
    """Run one tool and keep its output in log."""
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError as error:
            raise FlowError(f"{command[0]} is not on PATH") from error
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-15:])
        raise FlowError(f"{Path(command[0]).name} failed (exit {done.returncode}), see {log}:\n{tail}")


def build(work, flow_home):
    """Synthesise, place and route the sequencer through the stock flow."""
    print(f"running the OpenROAD flow in {work}", flush=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}", "finish"], work / "make.log")


def time_corner(work, flow_home, corner):
    """Extract and time the routed sequencer with one corner loaded."""
    lib, (res, coupling, ground) = CORNERS[corner]
    platform = flow_home / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    report = work / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, MIDLOS_ODB=str(results / "6_final.odb"), MIDLOS_LIBS=str(platform / "lib" / lib),
               MIDLOS_SDC=str(SDC), MIDLOS_RULES=str(platform / "rcx_patterns.rules"),
               MIDLOS_RES_SCALE=str(res), MIDLOS_CC_SCALE=str(coupling),
               MIDLOS_GNDC_SCALE=str(ground), MIDLOS_SPEF=str(work / f"{corner}.spef"),
               MIDLOS_REPORT=str(report), MIDLOS_CORNER=corner)
    print(f"timing at the {corner} corner", flush=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(TIMING_SCRIPT)],
        work / f"timing_{corner}.log", env)
    text = read_report(report)
    if not text.startswith(f"corner {corner},"):
        raise FlowError(f"{report} is not a report of the {corner} corner")
    return worst_slacks(text)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow"
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at {flow_home}")
        build(work, flow_home)
        slacks = {corner: time_corner(work, flow_home, corner) for corner in CORNERS}
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                      read_report(logs / "5_2_route.json"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - started:.0f} s wall and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for corner, figures in slacks.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
