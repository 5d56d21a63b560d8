"""Tests of the macro's netlist script"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import macro_netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"
KIT = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "D", "RESET_B", "CLK", "VDD", "VSS"]}


def subckt(text):
    print("writing the controller's subcircuit")
    return macro_netlist.controller_subckt(text, KIT)


def test_ports_expand_most_significant_first():
    ports, text, _, _ = subckt((CASES / "controller.v").read_text())
    assert ports == ["clk", "dac_code[1]", "dac_code[0]"]
    assert text.splitlines()[0] == ".subckt trim_ctrl clk dac_code[1] dac_code[0] VDD VSS"


def test_cells_take_the_kit_pin_order_and_supplies():
    _, text, count, opened = subckt((CASES / "controller.v").read_text())
    assert count == 3
    assert "xout_buf dac_code[1] state[0] VDD VSS sg13g2_buf_1" in text
    assert "xflop state[0] clk open_1 clk VDD VSS sg13g2_dfrbpq_1" in text
    assert opened == 1


def test_assign_stops_the_script():
    text = (CASES / "controller.v").read_text().replace("endmodule", " assign dac_code[0] = clk;\nendmodule")
    with pytest.raises(macro_netlist.NetlistError, match="no cell instance"):
        subckt(text)


def test_unknown_cell_stops_the_script():
    text = (CASES / "controller.v").read_text().replace("sg13g2_buf_1 low", "sg13g2_inv_1 low")
    with pytest.raises(macro_netlist.NetlistError, match="sg13g2_inv_1"):
        subckt(text)


def test_net_named_like_a_supply_stops_the_script():
    text = (CASES / "controller.v").read_text().replace(".A(clk),\n    .X(dac_code[0])", ".A(vdd),\n    .X(dac_code[0])")
    with pytest.raises(macro_netlist.NetlistError, match="clash"):
        subckt(text)
