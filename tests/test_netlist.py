import pytest

from blameshift.netlist import NetlistError, instance_line, ports

CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_extracted_netlist_ports(cell_netlist):
    assert ports(cell_netlist, CELL) == PORTS


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"absent\.spice is missing"):
        ports(tmp_path / "absent.spice", CELL)


def test_netlist_without_the_cell_fails(cases):
    with pytest.raises(NetlistError, match=f"has no .subckt {CELL}"):
        ports(cases / "other_cell_netlist.spice", CELL)


def test_truncated_netlist_fails(cases):
    with pytest.raises(NetlistError, match="no .ends"):
        ports(cases / "truncated_netlist.spice", CELL)


def test_truncated_cell_after_a_complete_one_fails(cases):
    with pytest.raises(NetlistError, match="no .ends"):
        ports(cases / "truncated_after_other_cell.spice", CELL)


def test_cell_without_devices_fails(cases):
    with pytest.raises(NetlistError, match="no transistors"):
        ports(cases / "empty_cell_netlist.spice", CELL)


def test_instance_line_follows_port_order():
    nets = {"CLK": "clk0", "D": "d0", "Q": "q0", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    assert instance_line("0", CELL, PORTS, nets) == f"x0 clk0 d0 0 0 vdd vdd q0 {CELL}"


def test_instance_line_with_unconnected_port_fails():
    with pytest.raises(NetlistError, match="no net for port"):
        instance_line("0", CELL, PORTS, {"CLK": "clk0", "D": "d0", "Q": "q0"})
