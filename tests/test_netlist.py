import copy
import json
from pathlib import Path

import pytest

from midlos.netlist import NetlistError, read_subcircuits, write_subcircuit

CASES = Path(__file__).parent / "cases"


def cells():
    return read_subcircuits((CASES / "netlist_cells.spice").read_text())


def module():
    return json.loads((CASES / "netlist_module.json").read_text())


def test_cells_known_answer():
    print("pins and transistors of two kit cells")
    library = cells()
    assert library["sg13g2_inv_1"] == {"pins": ["Y", "A", "VDD", "VSS"], "transistors": 2}
    assert library["sg13g2_nand2_1"] == {"pins": ["Y", "A", "B", "VDD", "VSS"], "transistors": 4}


def test_subcircuit_known_answer():
    print("five cells on vddd and vss")
    text, transistors, instances = write_subcircuit(module(), cells())
    lines = text.splitlines()
    assert lines[0] == (".subckt midlos_seq vddd vss clk en rdy test hyst0 hyst1 code_pin0 code_pin1 "
                        "code_pin2 code_pin3 code_pin4 sd code0 code1 code2 code3 code4 so")
    assert "x05 n_pass_state code_pin0 test vddd vss sg13g2_nand2_1" in lines
    assert "x06 code0 n_pass_state vddd vss sg13g2_inv_1" in lines
    assert "xsample__DFF_NN0 n21 sd vddd vss sg13g2_inv_1" in lines
    assert "x07 so n21 vddd vss sg13g2_inv_1" in lines
    assert "x08 code1 code_pin1 vddd vddd vss sg13g2_nand2_1" in lines
    assert lines[-1] == ".ends midlos_seq"
    assert (transistors, instances) == (14, 5)


def test_unknown_cell_fails():
    print("a cell that the kit's SPICE lacks")
    broken = module()
    broken["cells"]["_06_"]["type"] = "sg13g2_inv_3"
    with pytest.raises(NetlistError, match="sg13g2_inv_3"):
        write_subcircuit(broken, cells())


def test_pin_mismatch_fails():
    print("a cell connected on a pin the kit's cell does not have")
    broken = module()
    broken["cells"]["_06_"]["connections"] = {"A": [20], "Z": [12]}
    with pytest.raises(NetlistError, match="pins"):
        write_subcircuit(broken, cells())


def test_undefined_bit_fails():
    print("an input left undefined")
    broken = module()
    broken["cells"]["_08_"]["connections"]["B"] = ["x"]
    with pytest.raises(NetlistError, match="undefined"):
        write_subcircuit(broken, cells())


def test_wrong_ports_fail():
    print("a module without so")
    broken = copy.deepcopy(module())
    del broken["ports"]["so"]
    with pytest.raises(NetlistError, match="ports"):
        write_subcircuit(broken, cells())


def test_missing_hysteresis_pins_fail():
    print("a module without hyst")
    broken = copy.deepcopy(module())
    del broken["ports"]["hyst"]
    with pytest.raises(NetlistError, match="ports"):
        write_subcircuit(broken, cells())
