"""Transistor netlist of the synthesised test sequencer."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import spice
from .flow import CONFIG, DESIGN, PLATFORM, THREADS, FlowError, run

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/seq"
OUTPUT = WORK / "midlos_seq.spice"
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
PORTS = ["vddd", "vss", "clk", "en", "rdy", "test", "hyst0", "hyst1", "code_pin0", "code_pin1",
         "code_pin2", "code_pin3", "code_pin4", "sd", "code0", "code1", "code2", "code3", "code4", "so"]
CONSTANTS = {"0": "vss", "1": "vddd"}
CHECK_STOP_NS = 1000
CHECK_CODES = (0b10101, 0b01010)


class NetlistError(RuntimeError):
    """The synthesised netlist cannot be written as a subcircuit."""


def stdcell_spice():
    return spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_subcircuits(text):
    """Pins and transistor count of each .subckt in a SPICE library."""
    cells = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"pins": fields[2:], "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x") and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            cells[current]["transistors"] += 1
    return cells


def net_name(name):
    """SPICE name of a Yosys net, code_pin[3] as code_pin3."""
    name = name.lstrip("\\")
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bus:
        return bus.group(1) + bus.group(2)
    return re.sub(r"\W", "_", name)


def bit_names(module):
    """A net name for each bit, ports first, then named nets, then generated ones."""
    names = {}
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            label = net_name(f"{port}[{index}]" if len(entry["bits"]) > 1 else port)
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} are one net")
            names[bit] = label
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names and not entry.get("hide_name"):
                names[bit] = "n_" + net_name(f"{name}[{index}]" if len(entry["bits"]) > 1 else name)
    return names


def write_subcircuit(module, cells):
    """The sequencer as one .subckt on vddd and vss, and its transistor count."""
    names = bit_names(module)
    ports = [net_name(f"{port}[{index}]" if len(entry["bits"]) > 1 else port)
             for port, entry in module["ports"].items() for index in range(len(entry["bits"]))]
    if sorted(ports + ["vddd", "vss"]) != sorted(PORTS):
        raise NetlistError(f"ports {ports} are not those of the sequencer")

    def net(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"net bit {bit!r} is undefined")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {DESIGN} " + " ".join(PORTS)]
    transistors = 0
    used = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {kind} of {name} is not in the standard-cell SPICE")
        pins = cells[kind]["pins"]
        signal_pins = [pin for pin in pins if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(cell["connections"]):
            raise NetlistError(f"{name}: pins {sorted(cell['connections'])} against {kind} {pins}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            else:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}: pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
        instance = "x" + net_name(name).strip("_")
        if instance in used:
            raise NetlistError(f"two instances named {instance}")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        transistors += cells[kind]["transistors"]
    lines.append(f".ends {DESIGN}")
    return "\n".join(lines) + "\n", transistors, len(used)


def synthesise(work, flow_home):
    """Synthesise through the flow and read the result back as JSON."""
    print("synthesising midlos_seq with the OpenROAD flow", flush=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'flow'}",
         f"NUM_CORES={THREADS}", "synth"], work / "synth.log")
    verilog = work / "flow/results" / PLATFORM / DESIGN / "base/1_2_yosys.v"
    if not verilog.is_file():
        raise NetlistError(f"the flow wrote no {verilog}")
    liberty = flow_home / "platforms" / PLATFORM / "lib" / TYPICAL_LIB
    netlist_json = work / "midlos_seq.json"
    run(["yosys", "-q", "-p", f"read_liberty -lib {liberty}; read_verilog {verilog}; "
         f"hierarchy -check -top {DESIGN}; write_json {netlist_json}"], work / "json.log")
    return json.loads(netlist_json.read_text())["modules"][DESIGN]


def build():
    WORK.mkdir(parents=True, exist_ok=True)
    module = synthesise(WORK, Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    cells = read_subcircuits(stdcell_spice().read_text())
    text, transistors, instances = write_subcircuit(module, cells)
    header = (f"* {DESIGN} in the kit's standard cells, from the OpenROAD flow's synthesis\n"
              f"* {instances} cells, {transistors} transistors\n")
    OUTPUT.write_text(header + text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {instances} cells, {transistors} transistors")


def check_deck():
    """A deck with test low that passes two codes and keeps so low."""
    period = 50
    first, second = CHECK_CODES
    half = CHECK_STOP_NS // 2
    pins = []
    for bit in range(5):
        low, high = (first >> bit) & 1, (second >> bit) & 1
        pins.append(f"vcode{bit} code_pin{bit} 0 pwl(0 {{{low}*vdd}} {half}n {{{low}*vdd}} "
                    f"{half + 0.5}n {{{high}*vdd}})")
    measures = []
    for bit in range(5):
        for name, at in (("first", half - 10), ("second", CHECK_STOP_NS - 10)):
            measures.append(f"meas tran {name}{bit} find v(code{bit}) at={at}n")
    measures.append(f"meas tran so_max max v(so) from=0 to={CHECK_STOP_NS}n")
    measures.append("print so_max")
    pin_lines, measure_lines = "\n".join(pins), "\n".join(measures)
    return f"""midlos_seq netlist check
{spice.model_header()}
.include {stdcell_spice()}
.include {OUTPUT}
.param vdd = 1.2

* Supply, clock and static pins
vddd vddd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 10n 0.5n 0.5n {period / 2 - 0.5}n {period}n)
ven en 0 {{vdd}}
vrdy rdy 0 {{vdd}}
vtest test 0 0
vhyst0 hyst0 0 0
vhyst1 hyst1 0 0
vsd sd 0 pulse(0 {{vdd}} 18n 0.5n 0.5n {period - 0.5}n {2 * period}n)
{pin_lines}

xseq vddd 0 clk en rdy test hyst0 hyst1 code_pin0 code_pin1 code_pin2 code_pin3 code_pin4 sd code0 code1 code2 code3 code4 so midlos_seq
cload0 code0 0 5f
cload1 code1 0 5f
cload2 code2 0 5f
cload3 code3 0 5f
cload4 code4 0 5f
cloadso so 0 5f

.control
option num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(so)
tran 0.1n {CHECK_STOP_NS}n
{measure_lines}
.endc
.end
"""


def check():
    """Run the netlist in ngspice and read back the passed codes."""
    if not OUTPUT.is_file():
        raise NetlistError(f"no {OUTPUT}; run make seq-netlist first")
    folder = WORK / "check"
    folder.mkdir(parents=True, exist_ok=True)
    print("simulating 1 us of the netlist with test low", flush=True)
    started = time.monotonic()
    output = spice.run(check_deck(), folder)
    seconds = time.monotonic() - started
    names = [f"{name}{bit}" for bit in range(5) for name in ("first", "second")] + ["so_max"]
    values = spice.parse_values(output, names)
    wrong = []
    for name, code in zip(("first", "second"), CHECK_CODES):
        for bit in range(5):
            wanted = 1.2 * ((code >> bit) & 1)
            if abs(values[f"{name}{bit}"] - wanted) > 0.1:
                wrong.append(f"code{bit} {values[f'{name}{bit}']:.3f} V at the {name} code")
    if values["so_max"] > 0.1:
        wrong.append(f"so reached {values['so_max']:.3f} V")
    if wrong:
        raise NetlistError("netlist check: " + ", ".join(wrong))
    print(f"passed codes {CHECK_CODES[0]:05b} and {CHECK_CODES[1]:05b}, so low; "
          f"1 us transient took {seconds:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor netlist of the test sequencer")
    parser.add_argument("action", choices=["build", "check"])
    options = parser.parse_args(argv)
    try:
        build() if options.action == "build" else check()
    except (NetlistError, FlowError, spice.SpiceError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
