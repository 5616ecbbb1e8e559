"""Residual offset of the midlos core, by bisection in one ngspice process.

Run by the sign-off tool as a command bench, once for each corner and
mismatch sample, from the project's root. It prints vos_mv, the input
crossing minus the tap voltage of the same run.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import spice
from .search import SearchError, bisect_threshold

TAP_V = 0.732
WINDOW_MV = 15.0
WIDEN_MV = (45.0,)
RESOLUTION_MV = 0.05
PERIOD_NS = 50.0
DECIDE_NS = 4.0
FAILURE_SIGNS = ("error", "failed", "not available", "no such", "too small")


def offset_deck(header, netlist, vdd):
    """The core and phase generator at one store and one strobe."""
    half = PERIOD_NS / 2
    stop = PERIOD_NS + DECIDE_NS
    return f"""midlos core residual offset
.include {header}
.include {netlist}

* supplies and static pins
vdd vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100

* clock starts high, so the operating point is a settled store
vclk clk_src 0 pulse({{vdd}} 0 {half}n 0.5n 0.5n {half - 0.5}n {PERIOD_NS}n)
rclk clk_src clk 100

* tail reference and latch common mode from the bench
ibias vdd ibias 5u
vcml vcml_src 0 {0.72 * vdd:.4f}
rcml vcml_src vcml 1k
xcml vcml 0 cap_cmim w=30u l=30u

* tap through an rppd resistor like the tap path, with the tap capacitor
vtap tap_src 0 {TAP_V}
xrtap tap_src tap 0 rppd w=0.5u l=15u
xctap tap 0 cap_cmim w=18.25u l=18.25u

* input through the TIA's source resistance
vin vin_src 0 {TAP_V}
rin vin_src vin 5k

xphase vdd 0 clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase
xcore vdd 0 vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core
cload_p outp 0 3f
cload_n outn 0 3f

.options method=gear reltol=1e-4
.control
option num_threads=1
save v(outp) v(outn) v(tap)
.endc
.end
""", stop


class Session:
    """One ngspice process in pipe mode, fed command by command."""

    def __init__(self, deck, folder):
        spice.write_spiceinit(folder)
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            raise spice.SpiceError("ngspice is not on PATH") from error

    def run(self, *commands):
        self.count += 1
        marker = f"midlos_done_{self.count}"
        self.process.stdin.write("\n".join(commands + (f"echo {marker}",)) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise spice.SpiceError("ngspice ended early:\n" + "".join(lines[-15:]))
        text = "".join(lines)
        for line in lines:
            if "->" not in line and any(sign in line.lower() for sign in FAILURE_SIGNS):
                raise spice.SpiceError(f"ngspice reported: {line.strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)


def measure(header, netlist, vdd, folder, log=print):
    """Search the crossing and return (vos_mv, tap_mv, steps)."""
    folder = Path(folder)
    deck, stop = offset_deck(header, netlist, vdd)
    (folder / "offset.sp").write_text(deck)
    session = Session(folder / "offset.sp", folder)
    taps = []

    def decide(vin_mv):
        vin = TAP_V + vin_mv * 1e-3
        text = session.run(
            f"alter vin dc = {vin:.7f}",
            f"tran 20p {stop}n",
            f"meas tran outp_v find v(outp) at={stop - 0.1}n",
            f"meas tran outn_v find v(outn) at={stop - 0.1}n",
            f"meas tran tap_v find v(tap) at={PERIOD_NS}n",
            "print outp_v outn_v tap_v",
            "destroy all")
        values = spice.parse_values(text, ["outp_v", "outn_v", "tap_v"])
        high, low = values["outp_v"], values["outn_v"]
        if min(high, low) > vdd / 2 or max(high, low) < vdd / 2:
            raise SearchError(f"latch undecided at vin {vin:.6f} V "
                              f"(outp {high:.3f} V, outn {low:.3f} V)")
        taps.append(values["tap_v"])
        return high > low

    try:
        crossing = bisect_threshold(decide, -WINDOW_MV, WINDOW_MV, RESOLUTION_MV,
                                    widen=WIDEN_MV, log=log)
    finally:
        session.close()
    tap_mv = (sum(taps) / len(taps) - TAP_V) * 1e3
    return crossing - tap_mv, TAP_V * 1e3 + tap_mv, len(taps)


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual offset of the midlos core")
    parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"offset: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"offset search at {corner}, seed {seed}", flush=True)
    try:
        vos_mv, tap_mv, steps = measure(header, netlist, vdd, folder)
    except (spice.SpiceError, SearchError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tap_mv = {tap_mv:.4f}")
    print(f"steps = {steps}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    print(f"vos_mv = {vos_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
