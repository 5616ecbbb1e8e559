"""Input history of the midlos core threshold."""

import argparse
import os
import resource
import sys
from pathlib import Path

from . import spice
from .offset import TAP_V, LatchGuide, Session
from .search import SearchError, find_threshold

PERIOD_NS = 50.0
EDGE_NS = 0.5
STEP_NS = 0.2
FIRST_FALL_NS = 2.0
DECIDE_NS = 10.0
# vin leaves its precondition this long before the plate switches open, the worst moment of a
# sweep over the store, because its kick then reaches the plates with no time to decay
LEAD_NS = 1.5
PLATES_WITHIN_NS = 10.0
PRECONDITIONS = {"low": 0.65, "high": 1.0}
# The first search starts at the tap and the second at the first one's crossing
STEP_MV = 0.5
LIMIT_MV = 40.0
RESOLUTION_MV = 0.02


def timing():
    """Strobes of the precondition and of the counted decision, and the end of the run, in ns."""
    precondition_strobe = FIRST_FALL_NS + PERIOD_NS / 2
    strobe = precondition_strobe + PERIOD_NS
    return precondition_strobe, strobe, strobe + DECIDE_NS


def move_time(plates_open_ns):
    """When vin leaves its precondition, from the moment the plates open after the precondition strobe."""
    precondition_strobe, _, _ = timing()
    clock_fall = precondition_strobe + PERIOD_NS / 2
    if not clock_fall < plates_open_ns < clock_fall + PLATES_WITHIN_NS:
        raise SearchError(f"the plates open at {plates_open_ns:.3f} ns, not within "
                          f"{PLATES_WITHIN_NS} ns after the clock falls at {clock_fall} ns")
    return plates_open_ns - LEAD_NS


def history_deck(header, netlist):
    """The core, phase generator and tail bias through one precondition cycle and one decision."""
    precondition_strobe, strobe, stop = timing()
    high = PERIOD_NS / 2 - EDGE_NS
    return f"""midlos core threshold after a precondition cycle
.include {header}
.include {netlist}

* supplies and static pins
vdd vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 100
vnocal nocal_src 0 0
rnocal nocal_src nocal 100

* clock starts high, so the operating point is a settled store; the precondition strobe is at {precondition_strobe} ns
vclk clk_src 0 pulse({{vdd}} 0 {FIRST_FALL_NS}n {EDGE_NS}n {EDGE_NS}n {high}n {PERIOD_NS}n)
rclk clk_src clk 100

* tail reference and latch common mode from the slicer's own bias
xbias vdd 0 en ibias vcml rdy midlos_bias

* tap through an rppd resistor like the tap path, with the tap capacitor
vtap tap_src 0 {TAP_V}
xrtap tap_src tap 0 rppd w=0.5u l=15u
xctap tap 0 cap_cmim w=18.25u l=18.25u

* input at the decision level, plus a jump that holds the precondition until the plates are about to open
vlevel level 0 {TAP_V}
vjump vin_src level pulse(0 0 {strobe}n {EDGE_NS}n {EDGE_NS}n 1u 2u)
rin vin_src vin 5k

xphase vdd 0 clk en nocal phi_l phi_lb phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb midlos_phase
xcore vdd 0 vin tap ibias vcml phi_l phi_a phi_ab phi_c2 phi_c2b phi_c1 phi_c1b phi_e phi_eb outp outn midlos_core
cload_p outp 0 3f
cload_n outn 0 3f

.options reltol=1e-4
.control
option num_threads=1
save v(outp) v(outn) v(tap) v(phi_c1)
.endc
.end
"""


def reads_high(values, vdd):
    """True when the latch outputs say vin is above the tap; an unresolved latch is an error."""
    high, low = values["outp_v"], values["outn_v"]
    if min(high, low) > vdd / 2 or max(high, low) < vdd / 2:
        raise SearchError(f"latch undecided (outp {high:.3f} V, outn {low:.3f} V)")
    return high > low


def history_shift(crossings):
    """Absolute difference of the crossings after the low and the high precondition, in mV."""
    missing = [name for name in PRECONDITIONS if name not in crossings]
    if missing:
        raise SearchError("no crossing after the " + ", ".join(missing) + " precondition")
    for name in PRECONDITIONS:
        value = crossings[name]
        if value is None or value != value:
            raise SearchError(f"crossing after the {name} precondition has no value")
    return abs(crossings["high"] - crossings["low"])


class Core:
    """The history deck kept open in one ngspice session."""

    def __init__(self, header, netlist, vdd, folder):
        folder = Path(folder)
        (folder / "history.sp").write_text(history_deck(header, netlist))
        self.vdd = vdd
        self.taps = []
        self.latch_file = folder / "latch.txt"
        self.guide = LatchGuide(vdd)
        self.session = Session(folder / "history.sp", folder)
        self.move = move_time(self.plates_open())

    def simulate(self, *commands):
        """Run commands; retry once with Gear integration if the time step collapses."""
        try:
            return self.session.run(*commands)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print("  decision repeated with Gear integration after the time step collapsed", flush=True)
            self.session.run("destroy all", "option method=gear")
            try:
                return self.session.run(*commands)
            finally:
                self.session.run("option method=trap")

    def plates_open(self):
        """When phi_c1 falls after the precondition strobe, with vin held at the tap, in ns."""
        precondition_strobe, _, _ = timing()
        text = self.simulate(
            f"tran {spice.step_ns(STEP_NS)}n {precondition_strobe + PERIOD_NS}n 0 {spice.step_ns(STEP_NS)}n",
            f"meas tran plates_open when v(phi_c1)={self.vdd / 2} fall=1 from={precondition_strobe}n",
            "print plates_open",
            "destroy all")
        return spice.parse_values(text, ["plates_open"])["plates_open"] * 1e9

    def decide(self, before_v, input_mv):
        """One precondition cycle at before_v and one decision at the tap plus input_mv.

        Returns whether the decision reads high and the crossing guessed so far, or None.
        """
        _, strobe, stop = timing()
        level = TAP_V + input_mv * 1e-3
        text = self.simulate(
            f"alter vlevel dc = {level:.7f}",
            f"alter @vjump[pulse] = [ {before_v - level:.7f} 0 {self.move:.3f}n {EDGE_NS}n {EDGE_NS}n 1u 2u ]",
            f"tran {spice.step_ns(STEP_NS)}n {stop}n 0 {spice.step_ns(STEP_NS)}n",
            f"meas tran outp_v find v(outp) at={stop - 0.1}n",
            f"meas tran outn_v find v(outn) at={stop - 0.1}n",
            f"meas tran tap_v find v(tap) at={strobe}n",
            "print outp_v outn_v tap_v",
            "let latch_difference = v(outp) - v(outn)",
            f"wrdata {self.latch_file} latch_difference",
            "destroy all")
        values = spice.parse_values(text, ["outp_v", "outn_v", "tap_v"])
        self.taps.append(values["tap_v"])
        decision = reads_high(values, self.vdd)
        return decision, self.guide.read(input_mv, decision, self.latch_file, strobe)

    def crossing(self, before_v, start_mv=0.0, log=print):
        """Input crossing after a cycle at before_v, relative to the mean tap of the search, in mV."""
        self.taps = []
        self.guide = LatchGuide(self.vdd)
        found = find_threshold(lambda mv: self.decide(before_v, mv), start_mv, STEP_MV,
                               RESOLUTION_MV, LIMIT_MV, log=log)
        tap_mv = (sum(self.taps) / len(self.taps) - TAP_V) * 1e3
        return found - tap_mv

    def close(self):
        self.session.close()


def measure(core, log=print):
    """Both crossings and their difference."""
    crossings = {}
    start_mv = 0.0
    for name, before_v in PRECONDITIONS.items():
        log(f"after a cycle at {before_v} V")
        crossings[name] = core.crossing(before_v, start_mv=start_mv, log=log)
        start_mv = crossings[name]
        log(f"crossing {crossings[name]:+.4f} mV after {len(core.taps)} decisions")
    return {"crossing_low_mv": crossings["low"], "crossing_high_mv": crossings["high"],
            "history_shift_mv": history_shift(crossings)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold of the midlos core after two input histories")
    parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"history: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    print(f"history at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    core = None
    try:
        core = Core(header, netlist, vdd, folder)
        print(f"vin moves at {core.move:.3f} ns, {LEAD_NS} ns before the plates open", flush=True)
        figures = measure(core, log=lambda text: print(text, flush=True))
    except (spice.SpiceError, SearchError) as error:
        print(f"history: {error}", file=sys.stderr)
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
