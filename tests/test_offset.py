import pytest

from midlos.offset import (RAW_RESOLUTION_MV, RESOLUTION_MV, TAP_V, WIDEN_MV, WINDOW_MV,
                           preamp_outputs, residual)
from midlos.search import SearchError, bisect_threshold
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


class FakeCore:
    """A comparator with a residual and a raw threshold in place of the ngspice session."""

    def __init__(self, residual_mv, raw_mv):
        self.thresholds = {False: residual_mv, True: raw_mv}
        self.nocal = False
        self.taps = []

    def set(self, nocal=False, imbalance_ua=0.0):
        self.nocal = nocal

    def crossing(self, log=print, window_mv=WINDOW_MV, widen_mv=WIDEN_MV, resolution_mv=RESOLUTION_MV):
        threshold = self.thresholds[self.nocal]
        self.taps = []

        def decide(value):
            self.taps.append(TAP_V)
            return value > threshold
        return bisect_threshold(decide, -window_mv, window_mv, resolution_mv, widen=widen_mv), 0.0


@pytest.mark.parametrize("residual_mv, raw_mv", [(-1.85, -4.92), (0.6, 44.0)])
def test_residual_and_raw_crossings(residual_mv, raw_mv):
    print(f"residual {residual_mv} mV and raw {raw_mv} mV")
    core = FakeCore(residual_mv, raw_mv)
    figures = residual(core)
    assert core.nocal
    assert figures["vos_mv"] == pytest.approx(residual_mv, abs=RESOLUTION_MV)
    assert figures["raw_vos_mv"] == pytest.approx(raw_mv, abs=RAW_RESOLUTION_MV)


def test_raw_crossing_beyond_its_window_fails():
    print("raw offset of 70 mV, beyond the widened window")
    with pytest.raises(SearchError, match="whole window"):
        residual(FakeCore(0.1, 70.0))
