"""Residual offset of the midlos core, found in one ngspice process.

Run by the sign-off tool as a command bench, once for each corner and
mismatch sample, from the project's root. It prints vos_mv, the input
crossing minus the tap voltage of the same run, and raw_vos_mv, the same
crossing with nocal high found coarsely. With --nocal it plants a known
imbalance in the preamplifier instead and prints stored_share, the part of
it that the store still cancels with nocal high.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spice
from .search import SearchError, find_threshold
from .waveform import WaveformError, read_wrdata

TAP_V = 0.732
# The first step is about one sigma of the offset at 30 samples a corner
STEP_MV = 1.0
LIMIT_MV = 40.0
RESOLUTION_MV = 0.05
# The raw crossing only has to resolve a 2 mV code step. Its first step is about one sigma
# of the raw offset, and its limit is six sigma at the 10 mV limit of the raw offset.
RAW_STEP_MV = 2.5
RAW_LIMIT_MV = 60.0
RAW_RESOLUTION_MV = 0.5
PERIOD_NS = 50.0
# The operating point is the settled store with the clock high, so the clock falls soon after.
# The latch has decided within 3 ns of the strobe at every corner, also at the 0.05 mV
# resolution of the search.
STORE_NS = 2.0
STROBE_NS = STORE_NS + PERIOD_NS / 2
DECIDE_NS = 10.0
STEP_NS = 0.2
IMBALANCE_UA = 1.8
GAIN_STEP_MV = 5.0
PREAMP_NETS = "amp_p", "amp_n"
FAILURE_SIGNS = ("error", "failed", "not available", "no such", "too small")
# The strobe's kickback moves the latch difference by up to 2 mV at any input, so a smaller
# swing against the decision tells nothing about the input
SWING_FLOOR_V = 4e-3
# ngspice goes on to the next method after these, and prints an error if the last one fails
STEPPING_NOTES = ("gmin stepping failed", "source stepping failed")


def preamp_outputs(netlist):
    """Names of the preamplifier outputs inside xcore, from the schematic or the extraction.

    An extracted core is flat, so its inner nets read xpre_amp_p where the
    schematic has xpre.amp_p.
    """
    path = Path(netlist)
    if not path.is_file():
        raise spice.SpiceError(f"netlist {path} is missing")
    text = path.read_text()
    if all(re.search(rf"\bxpre_{net}\b", text) for net in PREAMP_NETS):
        return tuple(f"xcore.xpre_{net}" for net in PREAMP_NETS)
    preamp = re.search(r"^\.subckt\s+midlos_preamp\b.*?^\.ends", text, re.M | re.S | re.I)
    if preamp and all(re.search(rf"\b{net}\b", preamp.group(0)) for net in PREAMP_NETS):
        return tuple(f"xcore.xpre.{net}" for net in PREAMP_NETS)
    raise spice.SpiceError(f"no preamplifier outputs {PREAMP_NETS} in {path}")


def offset_deck(header, netlist, vdd):
    """The core, phase generator and tail bias at one store and one strobe."""
    outputs = preamp_outputs(netlist)
    half = PERIOD_NS / 2
    stop = STROBE_NS + DECIDE_NS
    deck = f"""midlos core residual offset
.include {header}
.include {netlist}

* supplies and static pins
vdd vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100

* clock starts high, so the operating point is a settled store
vclk clk_src 0 pulse({{vdd}} 0 {STORE_NS}n 0.5n 0.5n {half - 0.5}n {PERIOD_NS}n)
rclk clk_src clk 100

* tail reference and latch common mode from the slicer's own bias
xbias vdd 0 en ibias vcml rdy midlos_bias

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

* planted preamplifier imbalance, off unless the nocal check sets it
iimbalance 0 {outputs[0]} 0

.options reltol=1e-4 klu
.control
option num_threads=1
save v(outp) v(outn) v(tap) v({outputs[0]}) v({outputs[1]})
.endc
.end
"""
    return deck, stop, outputs


def latch_reads_high(plus, minus, vdd, where):
    """True when the latch outputs read high; a latch with both outputs on one side is undecided."""
    if min(plus, minus) > vdd / 2 or max(plus, minus) < vdd / 2:
        raise SearchError(f"latch undecided at {where} (outp {plus:.3f} V, outn {minus:.3f} V)")
    return plus > minus


def swing_time(time_ns, difference, strobe_ns, decided_v):
    """Time at which the latch difference has swung half way to its last peak against the decision.

    The latch first swings against the way it decides and then regenerates. Up to that peak the
    difference is about linear in the input, and its zero lies close to the decision crossing.
    Returns None where the latch does not decide or shows no such swing.
    """
    window = np.nonzero(time_ns >= strobe_ns)[0]
    decided = window[np.abs(difference[window]) >= decided_v]
    if decided.size == 0:
        return None
    against = -np.sign(difference[decided[0]]) * difference
    opposed = window[(window < decided[0]) & (against[window] > 0)]
    if opposed.size == 0:
        return None

    # walk back to the peak, then to half of it
    index = opposed[-1]
    while index > window[0] and against[index - 1] >= against[index]:
        index -= 1
    if against[index] < SWING_FLOOR_V:
        return None
    half = against[index] / 2
    while index > window[0] and against[index - 1] > half:
        index -= 1
    if index == window[0]:
        return None
    share = (half - against[index - 1]) / (against[index] - against[index - 1])
    return float(time_ns[index - 1] + share * (time_ns[index] - time_ns[index - 1]))


class LatchGuide:
    """Crossing guessed from the latch differences of the decisions of one search.

    The guess interpolates between the nearest decisions on either side of the crossing, or
    extrapolates from the last two while every decision reads the same way. Both differences
    are read at the earlier of the two runs' swing times, where the run farther from the
    crossing is still about linear in the input.
    """

    def __init__(self, vdd):
        self.vdd = vdd
        self.runs = []

    def add(self, value, reads_high, time_ns, difference, strobe_ns):
        """Note one decision at input value; return the guessed crossing or None."""
        swing = swing_time(time_ns, difference, strobe_ns, self.vdd / 2)
        after = time_ns - strobe_ns
        kept = after >= 0
        self.runs.append((value, reads_high, after[kept], difference[kept],
                          None if swing is None else swing - strobe_ns))
        return self.guess()

    def guess(self):
        lows = [run for run in self.runs if not run[1]]
        highs = [run for run in self.runs if run[1]]
        if lows and highs:
            pair = [max(lows, key=lambda run: run[0]), min(highs, key=lambda run: run[0])]
        else:
            pair = self.runs[-2:]
        swings = [run[4] for run in pair if run[4] is not None]
        if len(pair) < 2 or not swings:
            return None
        at = min(swings)
        (first, *_), (second, *_) = pair
        first_v, second_v = (float(np.interp(at, run[2], run[3])) for run in pair)
        if first == second or first_v == second_v:
            return None
        return second - second_v * (second - first) / (second_v - first_v)

    def read(self, value, reads_high, path, strobe_ns):
        """Note one decision from a wrdata file of the latch difference."""
        try:
            waves = read_wrdata(path, ["difference"])
        except WaveformError as error:
            raise spice.SpiceError(str(error)) from error
        return self.add(value, reads_high, waves["time"] * 1e9, waves["difference"], strobe_ns)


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
            lower = line.lower()
            if any(note in lower for note in STEPPING_NOTES):
                continue
            if "->" not in line and any(sign in lower for sign in FAILURE_SIGNS):
                raise spice.SpiceError(f"ngspice reported: {line.strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)


class Core:
    """The offset deck kept open in one ngspice session."""

    def __init__(self, header, netlist, vdd, folder):
        folder = Path(folder)
        deck, self.stop, self.outputs = offset_deck(header, netlist, vdd)
        (folder / "offset.sp").write_text(deck)
        self.vdd = vdd
        self.taps = []
        self.latch_file = folder / "latch.txt"
        self.guide = LatchGuide(vdd)
        self.session = Session(folder / "offset.sp", folder)

    def set(self, nocal=False, imbalance_ua=0.0):
        self.session.run(f"alter vnocal dc = {self.vdd if nocal else 0}",
                         f"alter iimbalance dc = {imbalance_ua * 1e-6:.4e}")

    def simulate(self, *commands):
        """Run commands; retry once with Gear integration if the time step collapses."""
        try:
            return self.session.run(*commands)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print("  step repeated with Gear integration after the time step collapsed", flush=True)
            self.session.run("destroy all", "option method=gear")
            try:
                return self.session.run(*commands)
            finally:
                self.session.run("option method=trap")

    def decide(self, vin_mv):
        """One store and one strobe; return (vin reads above the tap, guessed crossing in mV or None)."""
        vin = TAP_V + vin_mv * 1e-3
        at = self.stop - 0.1
        text = self.simulate(
            f"alter vin dc = {vin:.7f}",
            f"tran {spice.step_ns(STEP_NS)}n {self.stop}n",
            f"meas tran outp_v find v(outp) at={at}n",
            f"meas tran outn_v find v(outn) at={at}n",
            f"meas tran tap_v find v(tap) at={STROBE_NS}n",
            "print outp_v outn_v tap_v",
            "let latch_difference = v(outp) - v(outn)",
            f"wrdata {self.latch_file} latch_difference",
            "destroy all")
        values = spice.parse_values(text, ["outp_v", "outn_v", "tap_v"])
        self.taps.append(values["tap_v"])
        where = f"vin {vin:.6f} V"
        reads_high = latch_reads_high(values["outp_v"], values["outn_v"], self.vdd, where)
        return reads_high, self.guide.read(vin_mv, reads_high, self.latch_file, STROBE_NS)

    def crossing(self, log=print, step_mv=STEP_MV, limit_mv=LIMIT_MV, resolution_mv=RESOLUTION_MV):
        """Input crossing relative to the mean tap of the search, in mV."""
        self.taps = []
        self.guide = LatchGuide(self.vdd)
        found = find_threshold(self.decide, 0.0, step_mv, resolution_mv, limit_mv, log=log)
        tap_mv = (sum(self.taps) / len(self.taps) - TAP_V) * 1e3
        return found - tap_mv, tap_mv

    def output_difference(self, vin_mv):
        """Preamplifier output difference at the end of the amplify half, in mV."""
        at = STROBE_NS - 0.2
        text = self.simulate(
            f"alter vin dc = {TAP_V + vin_mv * 1e-3:.7f}",
            f"tran {spice.step_ns(STEP_NS)}n {STROBE_NS}n",
            f"meas tran plus_v find v({self.outputs[0]}) at={at}n",
            f"meas tran minus_v find v({self.outputs[1]}) at={at}n",
            "print plus_v minus_v",
            "destroy all")
        values = spice.parse_values(text, ["plus_v", "minus_v"])
        return (values["plus_v"] - values["minus_v"]) * 1e3

    def raw_offset(self):
        """Input that balances the preamplifier outputs, in mV, and the gain."""
        at_tap = self.output_difference(0.0)
        gain = (self.output_difference(GAIN_STEP_MV) - at_tap) / GAIN_STEP_MV
        if abs(gain) < 1:
            raise SearchError(f"preamplifier gain {gain:.2f} is too low to measure an offset")
        return -at_tap / gain, gain

    def close(self):
        self.session.close()


def residual(core):
    """Print the residual and raw offsets of one mismatch sample."""
    vos_mv, tap_mv = core.crossing()
    print(f"tap_mv = {TAP_V * 1e3 + tap_mv:.4f}")
    print(f"steps = {len(core.taps)}")

    # find the crossing again with nocal high, coarsely
    print("nocal high", flush=True)
    core.set(nocal=True)
    raw_mv, _ = core.crossing(step_mv=RAW_STEP_MV, limit_mv=RAW_LIMIT_MV,
                              resolution_mv=RAW_RESOLUTION_MV)
    print(f"raw_steps = {len(core.taps)}")
    return {"vos_mv": vos_mv, "raw_vos_mv": raw_mv}


def nocal_check(core):
    """Share of a planted imbalance that is still stored with nocal high."""
    figures = {}
    for planted in (0.0, IMBALANCE_UA):
        core.set(nocal=True, imbalance_ua=planted)
        raw, gain = core.raw_offset()
        crossing, _ = core.crossing()
        print(f"nocal high, {planted} uA planted: raw {raw:.3f} mV, gain {gain:.2f}, "
              f"crossing {crossing:.3f} mV", flush=True)
        figures[planted] = raw, crossing
    core.set(nocal=False, imbalance_ua=IMBALANCE_UA)
    calibrated, _ = core.crossing()
    raw_shift = figures[IMBALANCE_UA][0] - figures[0.0][0]
    read_shift = figures[IMBALANCE_UA][1] - figures[0.0][1]
    if abs(raw_shift) < 2:
        raise SearchError(f"the planted imbalance moved the raw offset by only {raw_shift:.3f} mV")
    print(f"raw_shift_mv = {raw_shift:.4f}")
    print(f"nocal_shift_mv = {read_shift:.4f}")
    print(f"calibrated_mv = {calibrated:.4f}")
    return {"stored_share": 1 - read_shift / raw_shift}


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual offset of the midlos core")
    parser.add_argument("--nocal", action="store_true",
                        help="measure the share of a planted imbalance stored with nocal high")
    options = parser.parse_args(argv)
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
    print(f"{'nocal check' if options.nocal else 'offset search'} at {corner}, seed {seed}",
          flush=True)
    core = None
    try:
        core = Core(header, netlist, vdd, folder)
        figures = nocal_check(core) if options.nocal else residual(core)
    except (spice.SpiceError, SearchError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    finally:
        if core:
            core.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    print(f"step_ns = {spice.step_ns(STEP_NS):g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
