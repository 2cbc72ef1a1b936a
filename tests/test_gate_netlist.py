import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import gate_netlist  # noqa: E402
from gate_netlist import NetlistError  # noqa: E402

KIT_SPICE = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

LIBERTY = """
library (test) {
  default_wire_load_selection : "routing";
  wire_load ("small") {
    capacitance : 0.0002;
    fanout_length (1, 10);
    fanout_length (5, 50);
    slope : 20;
  }
  wire_load ("large") {
    capacitance : 0.0004;
    fanout_length (1, 10);
    fanout_length (5, 50);
    slope : 20;
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 100, small);
    wire_load_from_area (100, 1000, large);
  }
  cell (sg13g2_inv_1) { area : 5; }
  cell (sg13g2_dfrbpq_1) { area : 49; }
}
"""


def netlist(flop_clock=2, flop_data=5, extra_cells=None):
    # a flip-flop whose output drives q through an inverter
    cells = {
        "$flop": {"type": "sg13g2_dfrbpq_1",
                  "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                  "connections": {"Q": [6], "CLK": [flop_clock], "D": [flop_data], "RESET_B": [3]}},
        "$inv": {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
                 "connections": {"Y": [4], "A": [6]}},
    }
    cells.update(extra_cells or {})
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
                  "d": {"direction": "input", "bits": [5]}, "q": {"direction": "output", "bits": [4]}},
        "cells": cells}}}


def write(data):
    return gate_netlist.write_subckt(data, "top", "top_gates", gate_netlist.subckt_ports(KIT_SPICE), LIBERTY,
                                     "vddd", "vssd")


def lines_of(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_pins_follow_the_kit_order():
    text, area, model = write(netlist())
    lines = lines_of(text)
    assert lines[0] == ".subckt top_gates clk rst_n d q vddd vssd"
    assert "xg0 n6 clk d rst_n vddd vssd sg13g2_dfrbpq_1" in lines
    assert "xg1 q n6 vddd vssd sg13g2_inv_1" in lines
    assert area == pytest.approx(54)
    assert model == "small"


def test_clock_and_data_swapped_are_seen():
    text, _, _ = write(netlist(flop_clock=5, flop_data=2))
    assert "xg0 n6 d clk rst_n vddd vssd sg13g2_dfrbpq_1" in lines_of(text)


def test_wire_load_by_fanout_and_area():
    # fanout 1 is 10 um at 0.2 fF/um; a larger block takes the larger model
    text, _, _ = write(netlist())
    assert "xw_clk clk vssd cparasitic c=2.00f" in lines_of(text)
    extra = {f"$inv{k}": {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
                          "connections": {"Y": [10 + k], "A": [2]}} for k in range(10)}
    text, area, model = write(netlist(extra_cells=extra))
    assert model == "large"
    # fanout 11 is 50 um plus 6 x 20 um past the last point, at 0.4 fF/um
    assert area == pytest.approx(104)
    assert "xw_clk clk vssd cparasitic c=68.00f" in lines_of(text)


def test_fanout_between_points_is_interpolated():
    wire = gate_netlist.WireLoad(LIBERTY, 10)
    assert wire.length_um(3) == pytest.approx(30)
    assert wire.capacitance_ff(5) == pytest.approx(10)


def test_unknown_cell_fails():
    extra = {"$odd": {"type": "sg13g2_nokit_1", "port_directions": {"A": "input"}, "connections": {"A": [2]}}}
    with pytest.raises(NetlistError):
        write(netlist(extra_cells=extra))


def test_unconnected_pin_fails():
    data = netlist()
    del data["modules"]["top"]["cells"]["$flop"]["connections"]["RESET_B"]
    with pytest.raises(NetlistError):
        write(data)


def test_ports_on_one_net_fail():
    data = netlist()
    data["modules"]["top"]["ports"]["q"]["bits"] = [5]
    with pytest.raises(NetlistError):
        write(data)


def test_area_outside_every_model_fails():
    with pytest.raises(NetlistError):
        gate_netlist.WireLoad(LIBERTY, 5000)


def test_garbled_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{modules")
    (tmp_path / "kit.spice").write_text(KIT_SPICE)
    (tmp_path / "cells.lib").write_text(LIBERTY)
    with pytest.raises(json.JSONDecodeError):
        gate_netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "out.sp"), "--name", "top_gates",
                           "--kit-spice", str(tmp_path / "kit.spice"), "--liberty", str(tmp_path / "cells.lib")])
