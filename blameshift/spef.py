"""SPEF for the timed-path design, written from the same nets that the transistor-level deck carries.

Each net is a star: the driver's pin is the hub, and every sink hangs from it through its
own series resistance. Every pin's node carries its own wire capacitance to ground.
"""

import math
from dataclasses import dataclass

from . import BlameshiftError


class SpefError(BlameshiftError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str            # "instance:PIN", or a port's name
    direction: str       # SPEF's I, O or B, as the pin is seen from the net
    wire_ff: float       # wire capacitance at this pin's node
    res_ohm: float = 0.0  # from the driver's node; none for the driver

    @property
    def port(self):
        return ":" not in self.name


@dataclass(frozen=True)
class Net:
    name: str
    pins: tuple          # the driver first

    @property
    def driver(self):
        return self.pins[0]

    @property
    def sinks(self):
        return self.pins[1:]

    def total_ff(self):
        return sum(pin.wire_ff for pin in self.pins)


def star(name, driver, sinks, wire_ff, res_ohm):
    """A net whose pins each carry wire_ff and whose sinks each hang from the driver through res_ohm."""
    driver_name, driver_direction = driver
    return Net(name, (Pin(driver_name, driver_direction, wire_ff),)
               + tuple(Pin(sink, direction, wire_ff, res_ohm) for sink, direction in sinks))


def _check(net):
    if not net.pins:
        raise SpefError(f"net {net.name} has no pins")
    if net.driver.res_ohm:
        raise SpefError(f"net {net.name}: its driver {net.driver.name} has a series resistance")
    for pin in net.pins:
        if not (math.isfinite(pin.wire_ff) and math.isfinite(pin.res_ohm)) or pin.wire_ff < 0 or pin.res_ohm < 0:
            raise SpefError(f"net {net.name}: pin {pin.name} has a negative or unreadable capacitance or resistance")
        if pin.direction not in ("I", "O", "B"):
            raise SpefError(f"net {net.name}: pin {pin.name} has direction {pin.direction!r}")
    for sink in net.sinks:
        if sink.res_ohm <= 0:
            raise SpefError(f"net {net.name}: sink {sink.name} has no series resistance")


def text(design, nets, ports, program="blameshift"):
    """SPEF of design; ports maps each port's name to its direction (I or O)."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "0"', '*VENDOR "blameshift"',
             f'*PROGRAM "{program}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]',
             '*T_UNIT 1 NS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM', '*L_UNIT 1 HENRY', '']
    if ports:
        lines.append("*PORTS")
        lines += [f"{port} {direction}" for port, direction in ports.items()]
        lines.append("")
    for net in nets:
        _check(net)
        lines.append(f"*D_NET {net.name} {net.total_ff():.6g}")
        lines.append("*CONN")
        for pin in net.pins:
            lines.append(f"{'*P' if pin.port else '*I'} {pin.name} {pin.direction}")
        lines.append("*CAP")
        for number, pin in enumerate(net.pins, 1):
            lines.append(f"{number} {pin.name} {pin.wire_ff:.6g}")
        lines.append("*RES")
        for number, sink in enumerate(net.sinks, 1):
            lines.append(f"{number} {net.driver.name} {sink.name} {sink.res_ohm:.6g}")
        lines += ["*END", ""]
    return "\n".join(lines)
