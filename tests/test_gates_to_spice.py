# ------------------------------------------------------------------
# test_gates_to_spice.py  --  cell netlist to SPICE converter
# ------------------------------------------------------------------
import json
import os
from pathlib import Path

import pytest

from tools.gates_to_spice import KIT_LIBRARY, GateError, convert, main, read_library, read_netlist

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "gates_tiny.json"
LIBRARY = CASES / "cells_tiny.spice"

EXPECTED = [
    ["x1", "a", "q", "VSS", "VSS", "VDD", "VDD", "mid", "sky130_fd_sc_hd__nand2_1"],
    ["x2", "mid", "VSS", "VSS", "VDD", "VDD", "y", "sky130_fd_sc_hd__clkinv_1"],
    ["x3", "clk", "tie_hi", "rst_n", "VSS", "VSS", "VDD", "VDD", "q", "sky130_fd_sc_hd__dfrtp_1"],
    ["x4", "VSS", "VSS", "VDD", "VDD", "tie_hi", "tie_lo", "sky130_fd_sc_hd__conb_1"],
]


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def tiny():
    return json.loads(NETLIST.read_text())


def write(tmp_path, design):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def run(tmp_path, design, library=LIBRARY):
    return convert(read_netlist(write(tmp_path, design), "tiny"), read_library(library), "tiny_core")


# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------
def test_known_answer():
    text = convert(read_netlist(NETLIST, "tiny"), read_library(LIBRARY), "tiny_core")
    assert ".subckt tiny_core a clk rst_n q y VDD VSS" in text.splitlines()
    assert instances(text) == EXPECTED
    assert text.rstrip().endswith(".ends tiny_core")


def test_command_line_writes_file(tmp_path):
    output = tmp_path / "out" / "tiny.spice"
    assert main([str(NETLIST), "-o", str(output), "--top", "tiny", "--name", "tiny_core", "--library", str(LIBRARY)]) == 0
    assert instances(output.read_text()) == EXPECTED


def test_kit_library_port_order():
    cells = read_library(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY)
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__sdfbbn_1"][-2:] == ["Q", "Q_N"]


# ------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------
def test_port_order_follows_library(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(LIBRARY.read_text().replace("nand2_1 A B", "nand2_1 B A"))
    assert instances(run(tmp_path, tiny(), swapped))[0][1:3] == ["q", "a"]


def test_pin_missing_from_library_fails(tmp_path):
    design = tiny()
    cell = design["modules"]["tiny"]["cells"]["$abc$1$auto$10"]
    cell["connections"]["Z"] = cell["connections"].pop("Y")
    with pytest.raises(GateError, match="pin Z"):
        run(tmp_path, design)


# ------------------------------------------------------------------
# Inputs that cannot be mapped
# ------------------------------------------------------------------
def test_unknown_cell_fails(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["cells"]["$abc$1$auto$11"]["type"] = "sky130_fd_sc_hd__inv_16"
    with pytest.raises(GateError, match="inv_16"):
        run(tmp_path, design)


def test_unconnected_pin_fails(tmp_path):
    design = tiny()
    del design["modules"]["tiny"]["cells"]["$auto$ff$12"]["connections"]["RESET_B"]
    with pytest.raises(GateError, match="RESET_B unconnected"):
        run(tmp_path, design)


def test_open_tie_output_gets_own_net(tmp_path):
    design = tiny()
    cells = design["modules"]["tiny"]["cells"]
    cells["$auto$ff$12"]["connections"]["D"] = [8]
    cells["_20_"] = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [8]}}
    tie = [line for line in instances(run(tmp_path, design)) if line[-1] == "sky130_fd_sc_hd__conb_1"]
    assert tie == [["x4", "VSS", "VSS", "VDD", "VDD", "n8", "n20_lo_open", "sky130_fd_sc_hd__conb_1"]]


def test_open_output_of_other_cell_fails(tmp_path):
    design = tiny()
    del design["modules"]["tiny"]["cells"]["$abc$1$auto$11"]["connections"]["Y"]
    with pytest.raises(GateError, match="Y unconnected"):
        run(tmp_path, design)


def test_numeric_wire_name_is_prefixed(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["netnames"]["mid"]["hide_name"] = 1
    design["modules"]["tiny"]["netnames"]["_00_"] = {"hide_name": 0, "bits": [7]}
    first = instances(run(tmp_path, design))[0]
    assert first[-2] == "n00"


def test_undefined_constant_fails(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["cells"]["$auto$ff$12"]["connections"]["D"] = ["x"]
    with pytest.raises(GateError, match="undefined"):
        run(tmp_path, design)


def test_port_reaching_no_cell_fails(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["ports"]["spare"] = {"direction": "output", "bits": [9]}
    with pytest.raises(GateError, match="spare"):
        run(tmp_path, design)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateError, match="cannot read"):
        read_netlist(tmp_path / "absent.json", "tiny")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NETLIST.read_text()[:400])
    with pytest.raises(GateError, match="not valid JSON"):
        read_netlist(garbled, "tiny")
    output = tmp_path / "out.spice"
    assert main([str(garbled), "-o", str(output), "--top", "tiny", "--library", str(LIBRARY)]) == 1
    assert not output.exists()


def test_wrong_top_fails():
    with pytest.raises(GateError, match="no module burlock_ctrl"):
        read_netlist(NETLIST, "burlock_ctrl")


def test_empty_library_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(GateError, match="no .subckt"):
        read_library(empty)
