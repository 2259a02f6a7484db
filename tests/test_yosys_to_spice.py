import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "yosys_to_spice.py"
spec = importlib.util.spec_from_file_location("yosys_to_spice", SCRIPT)
yosys_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yosys_to_spice)

CELL_PINS = {
    "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
}


def flop_netlist():
    """A flop that resets to one: its Q is an internal net and its Q_N the port."""
    return {"modules": {"top": {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "d": {"direction": "input", "bits": [4]},
            "code": {"direction": "output", "bits": [5]},
        },
        "cells": {
            "$auto$dff.cc:1$7": {
                "type": "sg13g2_dfrbp_1",
                "port_directions": {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input",
                                    "RESET_B": "input"},
                "connections": {"Q": [6], "Q_N": [5], "CLK": [2], "D": [4], "RESET_B": [3]},
            },
            "out_inverter": {
                "type": "sg13g2_inv_1",
                "port_directions": {"Y": "output", "A": "input"},
                "connections": {"Y": [7], "A": [6]},
            },
        },
        "netnames": {
            "$auto$wire$6": {"hide_name": 1, "bits": [6]},
            "spare": {"hide_name": 0, "bits": [7]},
        },
    }}}


def test_flop_named_after_its_named_output():
    text = yosys_to_spice.convert(flop_netlist(), CELL_PINS, "top", "vddd", "vss",
                                  ["clk", "rst_n", "d", "code"])
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk rst_n d code vddd vss"
    assert "Xcode_dfrbp_1 net6 code clk d rst_n vddd vss sg13g2_dfrbp_1" in lines
    assert "Xout_inverter spare net6 vddd vss sg13g2_inv_1" in lines


def test_port_order_must_name_every_port():
    with pytest.raises(SystemExit, match="ports are"):
        yosys_to_spice.convert(flop_netlist(), CELL_PINS, "top", "vddd", "vss", ["clk", "rst_n", "code"])


def test_open_input_fails():
    netlist = flop_netlist()
    del netlist["modules"]["top"]["cells"]["out_inverter"]["connections"]["A"]
    with pytest.raises(SystemExit, match="input left open"):
        yosys_to_spice.convert(netlist, CELL_PINS, "top", "vddd", "vss", ["clk", "rst_n", "d", "code"])
