import re

import numpy as np
import pytest

from midlos.offset import (LIMIT_MV, RAW_RESOLUTION_MV, RESOLUTION_MV, STEP_MV, STROBE_NS, TAP_V,
                           Core, LatchGuide, latch_reads_high, preamp_outputs, residual, swing_time)
from midlos.search import SearchError, find_threshold
from midlos.spice import SpiceError

SCHEMATIC = """.subckt midlos_preamp vdd vss vin tap lp ln
XM1A amp_n gate_p tail vss sg13_lv_nmos w=5u l=0.5u
XM2A amp_p gate_n tail vss sg13_lv_nmos w=5u l=0.5u
.ends midlos_preamp
.subckt midlos_core vdd vss vin tap outp outn
XPRE vdd vss vin tap lp ln midlos_preamp
.ends midlos_core
"""

EXTRACTED = """.subckt midlos_core vdd vss vin tap outp outn
X1 xpre_amp_n xpre_gate_p xpre_tail vss sg13_lv_nmos w=2.5u l=0.5u
X2 xpre_amp_p xpre_gate_n xpre_tail vss sg13_lv_nmos w=2.5u l=0.5u
.ends
"""


def test_schematic_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    assert preamp_outputs(netlist) == ("xcore.xpre.amp_p", "xcore.xpre.amp_n")


def test_extracted_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert preamp_outputs(netlist) == ("xcore.xpre_amp_p", "xcore.xpre_amp_n")


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        preamp_outputs(tmp_path / "none.spice")
    foreign = tmp_path / "cells.spice"
    foreign.write_text(EXTRACTED.replace("xpre_amp_p", "xpre_node"))
    with pytest.raises(SpiceError, match="no preamplifier outputs"):
        preamp_outputs(foreign)


def latch_wave(value_mv, crossing_mv, zero_mv, vdd=1.2, strobe_ns=STROBE_NS):
    """Latch difference in V over time in ns: a swing against the decision, then regeneration."""
    time_ns = np.arange(0.0, strobe_ns + 10.0, 0.02)
    after = np.clip(time_ns - strobe_ns, 0.0, None)
    swing = -0.03 * (value_mv - zero_mv) * np.minimum(after, 1.4)
    final = vdd if value_mv > crossing_mv else -vdd
    settle = 1 - np.exp(-np.clip(after - 1.4, 0.0, None) / 0.1)
    return time_ns, swing + (final - swing) * settle


class FakeCore:
    """A comparator with a residual and a raw threshold in place of the ngspice session."""

    def __init__(self, residual_mv, raw_mv):
        self.thresholds = {False: residual_mv, True: raw_mv}
        self.nocal = False
        self.taps = []

    def set(self, nocal=False, imbalance_ua=0.0):
        self.nocal = nocal

    def crossing(self, log=print, step_mv=STEP_MV, limit_mv=LIMIT_MV, resolution_mv=RESOLUTION_MV):
        threshold = self.thresholds[self.nocal]
        self.taps = []
        guide = LatchGuide(1.2)

        def decide(value):
            self.taps.append(TAP_V)
            time_ns, difference = latch_wave(value, threshold, threshold - 0.04)
            return value > threshold, guide.add(value, value > threshold, time_ns, difference, STROBE_NS)
        return find_threshold(decide, 0.0, step_mv, resolution_mv, limit_mv), 0.0


@pytest.mark.parametrize("residual_mv, raw_mv", [(-1.85, -4.92), (0.6, 44.0)])
def test_residual_and_raw_crossings(residual_mv, raw_mv):
    print(f"residual {residual_mv} mV and raw {raw_mv} mV")
    core = FakeCore(residual_mv, raw_mv)
    figures = residual(core)
    assert core.nocal
    assert figures["vos_mv"] == pytest.approx(residual_mv, abs=RESOLUTION_MV / 2 + 1e-9)
    assert figures["raw_vos_mv"] == pytest.approx(raw_mv, abs=RAW_RESOLUTION_MV / 2 + 1e-9)


def test_raw_crossing_beyond_its_limit_fails():
    print("raw offset of 70 mV, beyond the limit")
    with pytest.raises(SearchError, match="whole window"):
        residual(FakeCore(0.1, 70.0))


def test_latch_sense_and_undecided_latch():
    print("latch outputs on both sides of mid-rail, and on one side")
    assert latch_reads_high(1.2, 0.01, 1.2, "test")
    assert not latch_reads_high(0.01, 1.2, 1.2, "test")
    with pytest.raises(SearchError, match="undecided"):
        latch_reads_high(1.1, 1.0, 1.2, "test")
    with pytest.raises(SearchError, match="undecided"):
        latch_reads_high(0.1, 0.2, 1.2, "test")


@pytest.mark.parametrize("value_mv", [1.0, -0.7])
def test_swing_time_known_answer(value_mv):
    print(f"swing of a latch at {value_mv} mV from a crossing at 0")
    time_ns, difference = latch_wave(value_mv, 0.0, 0.0)
    assert swing_time(time_ns, difference, STROBE_NS, 0.6) == pytest.approx(STROBE_NS + 0.7, abs=1e-6)


def test_no_swing_time_without_a_decision_or_a_swing():
    print("a latch that never decides, and one that swings the way it decides")
    time_ns, difference = latch_wave(1.0, 0.0, 0.0)
    assert swing_time(time_ns, difference * 0.1, STROBE_NS, 0.6) is None
    time_ns, difference = latch_wave(0.02, 0.0, 0.04)
    assert swing_time(time_ns, difference, STROBE_NS, 0.6) is None


def test_guide_finds_the_zero_of_the_swing():
    print("two decisions on either side of a crossing at 0.4 mV, the swing's zero at 0.36 mV")
    guide = LatchGuide(1.2)
    assert guide.add(0.0, False, *latch_wave(0.0, 0.4, 0.36), STROBE_NS) is None
    assert guide.add(1.0, True, *latch_wave(1.0, 0.4, 0.36), STROBE_NS) == pytest.approx(0.36, abs=1e-6)
    assert guide.add(0.5, True, *latch_wave(0.5, 0.4, 0.36), STROBE_NS) == pytest.approx(0.36, abs=1e-6)


def test_guide_interpolates_between_the_nearest_decisions():
    print("a far decision after the bracket is found does not move the guess")
    guide = LatchGuide(1.2)
    guide.add(0.2, False, *latch_wave(0.2, 0.4, 0.36), STROBE_NS)
    guide.add(0.6, True, *latch_wave(0.6, 0.4, 0.36), STROBE_NS)
    guess = guide.add(-5.0, False, *latch_wave(-5.0, 0.4, 0.36), STROBE_NS)
    assert guess == pytest.approx(0.36, abs=1e-6)
    assert [run[0] for run in guide.runs] == [0.2, 0.6, -5.0]


def test_swing_below_the_kickback_is_not_used():
    print("a swing of 2 mV against the decision")
    time_ns, difference = latch_wave(0.41, 0.4, 0.36)
    assert swing_time(time_ns, difference, STROBE_NS, 0.6) is None


class FakeSession:
    """Answers the commands of Core.decide for a core with a known crossing."""

    def __init__(self, crossing_mv, zero_mv, vdd=1.2, undecided=False):
        self.crossing_mv, self.zero_mv, self.vdd, self.undecided = crossing_mv, zero_mv, vdd, undecided

    def run(self, *commands):
        value_mv = None
        for command in commands:
            match = re.match(r"alter vin dc = (\S+)", command)
            if match:
                value_mv = (float(match.group(1)) - TAP_V) * 1e3
            match = re.match(r"wrdata (\S+) latch_difference", command)
            if match:
                time_ns, difference = latch_wave(value_mv, self.crossing_mv, self.zero_mv)
                np.savetxt(match.group(1), np.column_stack([time_ns * 1e-9, difference]))
        high = value_mv > self.crossing_mv
        outp, outn = (self.vdd, 0.0) if high else (0.0, self.vdd)
        if self.undecided:
            outp = outn = self.vdd
        return f"outp_v = {outp}\noutn_v = {outn}\ntap_v = {TAP_V}\n"


def fake_core(session, folder, vdd=1.2):
    core = Core.__new__(Core)
    core.vdd = vdd
    core.stop = STROBE_NS + 10.0
    core.taps = []
    core.latch_file = folder / "latch.txt"
    core.guide = LatchGuide(vdd)
    core.session = session
    return core


def test_core_search_known_answer(tmp_path):
    print("the residual search on a fake core with its crossing at 0.4077 mV")
    core = fake_core(FakeSession(0.4077, 0.3677), tmp_path)
    found, tap_mv = core.crossing(log=print)
    assert tap_mv == pytest.approx(0.0, abs=1e-9)
    assert found == pytest.approx(0.4077, abs=RESOLUTION_MV / 2 + 1e-9)
    assert len(core.taps) <= 5


def test_core_undecided_latch_fails(tmp_path):
    print("a fake core whose latch never decides")
    with pytest.raises(SearchError, match="undecided"):
        fake_core(FakeSession(0.4, 0.4, undecided=True), tmp_path).crossing(log=print)
