import pytest

from midlos.offset import preamp_outputs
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
