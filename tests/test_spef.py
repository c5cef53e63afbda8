import re
import shutil
import subprocess

import pytest

from blameshift import spef
from blameshift.spef import Net, Pin, SpefError
from conftest import CELL, ROOT, TESTS

LIB = ROOT / "lib" / "sky130hd_tt" / f"{CELL}.lib"
NETLIST = TESTS / "cases" / "designs" / "two_nets.v"

NETS = (
    Net("din", (Pin("din", "I", 0.731), Pin("launch:D", "I", 1.264, 35.0))),
    Net("launch_q", (Pin("launch:Q", "O", 0.518), Pin("near:D", "I", 2.093, 20.0),
                     Pin("far:D", "I", 3.347, 140.0))),
)
D_PINS = {"din": 1, "launch_q": 2}


def opensta(directory):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) is not on PATH")
    spef_path = directory / "two_nets.spef"
    spef_path.write_text(spef.text("two_nets", NETS, {"clk": "I", "din": "I"}))
    script = directory / "script.tcl"
    # Report in fF, so that six digits resolve a thousandth of an attofarad
    script.write_text("\n".join([
        f"read_liberty {{{LIB}}}",
        f"read_verilog {{{NETLIST}}}",
        "link_design two_nets",
        "set_cmd_units -capacitance fF",
        f"read_spef {{{spef_path}}}",
        *(f"report_net -digits 6 {net.name}" for net in NETS),
    ]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          cwd=directory, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def reported(output, net, kind):
    """The low and high ends of one capacitance line of a net's report; a single value is both."""
    block = output.split(f"Net {net}\n", 1)[1].split("\nNet ", 1)[0]
    found = re.search(rf"^ {kind} capacitance: ([\d.]+)(?:-([\d.]+))?$", block, re.M)
    assert found, block
    return float(found[1]), float(found[2] or found[1])


def liberty_d_capacitance():
    """The D pin's fall and rise capacitance in fF, as the library states them in pF."""
    pin = LIB.read_text().split('pin ("D")', 1)[1]
    fall = float(re.search(r"fall_capacitance : ([\d.e-]+);", pin)[1])
    rise = float(re.search(r"rise_capacitance : ([\d.e-]+);", pin)[1])
    return sorted((fall * 1e3, rise * 1e3))


@pytest.mark.parametrize("net", NETS, ids=lambda net: net.name)
def test_opensta_wire_capacitance_is_the_sum_of_pin_nodes(net, tmp_path):
    output = opensta(tmp_path)

    low, high = reported(output, net.name, "Wire")
    expected = sum(pin.wire_ff for pin in net.pins)
    assert low == pytest.approx(expected, abs=2e-6)
    assert high == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("net", NETS, ids=lambda net: net.name)
def test_opensta_pin_and_total_capacitance(net, tmp_path):
    output = opensta(tmp_path)
    low_d, high_d = liberty_d_capacitance()
    count = D_PINS[net.name]
    wire = sum(pin.wire_ff for pin in net.pins)

    pin_low, pin_high = reported(output, net.name, "Pin")
    total_low, total_high = reported(output, net.name, "Total")
    assert (pin_low, pin_high) == pytest.approx((count * low_d, count * high_d), abs=2e-6)
    assert (total_low, total_high) == pytest.approx((count * low_d + wire, count * high_d + wire), abs=2e-6)


def test_opensta_reads_the_spef_silently(tmp_path):
    output = opensta(tmp_path).lower()

    assert "warning" not in output and "error" not in output, output


def test_net_header_states_the_sum_of_its_nodes():
    # OpenSTA sums the *CAP nodes and never reads the header total, so the header is checked here
    headers = re.findall(r"^\*D_NET (\S+) (\S+)$", spef.text("two_nets", NETS, {}), re.M)

    assert [(name, float(total)) for name, total in headers] == \
        [(net.name, pytest.approx(sum(pin.wire_ff for pin in net.pins), abs=1e-9)) for net in NETS]


def test_port_pins_are_written_as_ports():
    written = spef.text("two_nets", NETS, {"clk": "I", "din": "I"})

    assert "*P din I\n*I launch:D I\n" in written
    assert "*PORTS\nclk I\ndin I\n" in written


@pytest.mark.parametrize("net, message", [
    (Net("empty", ()), "net empty has no pins"),
    (Net("n", (Pin("a:Q", "O", 1.0, 10.0), Pin("b:D", "I", 1.0, 10.0))), "its driver a:Q has a series resistance"),
    (Net("n", (Pin("a:Q", "O", 1.0), Pin("b:D", "I", 1.0, 0.0))), "sink b:D has no series resistance"),
    (Net("n", (Pin("a:Q", "O", 1.0), Pin("b:D", "I", -0.2, 10.0))), "pin b:D has a negative or unreadable"),
    (Net("n", (Pin("a:Q", "O", float("nan")), Pin("b:D", "I", 1.0, 10.0))), "pin a:Q has a negative or unreadable"),
    (Net("n", (Pin("a:Q", "O", 1.0), Pin("b:D", "X", 1.0, 10.0))), "pin b:D has direction 'X'"),
], ids=["no pins", "driver resistance", "zero sink resistance", "negative capacitance", "unreadable capacitance",
        "bad direction"])
def test_bad_net_is_refused(net, message):
    with pytest.raises(SpefError, match=re.escape(message)):
        spef.text("two_nets", [net], {})
