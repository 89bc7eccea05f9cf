"""Tri-state inverter"""

from functools import partial

from . import Cell, CellError, frame, schematic, signal_pin, supply_pins
from .common import expect, only
from .rows import Island, Row, draw_first, row


def island(netlist):
    """One island: the stack from Z to the rail, then the enable inverter sharing that rail."""
    enable_n = expect(netlist, "nfet", "TE", "TE_B", "VGND")
    enable_p = expect(netlist, "pfet", "TE", "TE_B", "VPWR")
    stack_n = [device for device in netlist.devices if device.kind == "nfet" and device is not enable_n]
    stack_p = [device for device in netlist.devices if device.kind == "pfet" and device is not enable_p]
    if len(stack_n) != 2 or len(stack_p) != 2:
        raise CellError(f"{netlist.name}: expected a stack of two nfets and two pfets")
    only(netlist, [enable_n, enable_p, *stack_n, *stack_p])

    # Order each stack from Z to the rail, and end the row in the enable device
    chains = []
    for kind, devices, rail, enable in (("nfet", stack_n, "VGND", enable_n), ("pfet", stack_p, "VPWR", enable_p)):
        outer = [device for device in devices if "Z" in (device.drain, device.source)]
        if len(outer) != 1:
            raise CellError(f"{netlist.name}: one {kind} of the stack must meet Z")
        inner = [device for device in devices if device is not outer[0]][0]
        for device in devices:
            expect(netlist, kind, device.gate, device.drain, device.source)
        chains.append(row(netlist, kind, [outer[0].name, inner.name, enable.name], ["Z", None, rail, "TE_B"]))
    gates = [(lower.gate, upper.gate) for lower, upper in zip(chains[0].devices, chains[1].devices)]
    if gates[:2] not in ([("A", "A"), ("TE", "TE_B")], [("TE", "TE_B"), ("A", "A")]):
        raise CellError(f"{netlist.name}: the stack must gate A in both rows and TE over TE_B")

    # Keep room for gate contacts beside Z and between the stack gates, and beside TE_B where the
    # split gate sits next to Z, far from the TE_B contact that feeds it
    room = {0: "li", 1: "li"}
    if gates[0] == ("TE", "TE_B"):
        room[3] = "li"
    return Island(*chains, room=room)


ORDERS = ("stack-enable", "enable-stack", "stack-apart", "enable-apart")

# Column order of the built einvp_1, the first that calm build tries
ORDER = ORDERS[0]


def arrange(netlist, order):
    """One island in either direction, or the stack and the enable inverter apart, each keeping li room."""
    drawn = island(netlist)
    if order == "stack-enable":
        return [drawn]
    if order == "enable-stack":
        return [drawn.flipped()]
    if order in ("stack-apart", "enable-apart"):
        stack = Island(Row(drawn.n.devices[:2], drawn.n.regions[:3]), Row(drawn.p.devices[:2], drawn.p.regions[:3]), "li")
        enable = Island(Row(drawn.n.devices[2:], drawn.n.regions[2:]), Row(drawn.p.devices[2:], drawn.p.regions[2:]),
                        "li")
        return [stack, enable] if order == "stack-apart" else [enable.flipped(), stack.flipped()]
    raise CellError(f"no column order '{order}' for einvp: choose from {', '.join(ORDERS)}")


def drawn(netlist, order=None):
    """Draw the given order, or else the first of ORDERS that routes without met1.

    Where none does, the first order's refusal is raised.
    """
    tried = [order] if order else ORDERS
    return draw_first([partial(arrange, netlist, candidate) for candidate in tried], ["A", "TE", "Z"], jumpers=False)


def build(short="einvp_1", order=None):
    netlist = schematic(short)
    drawing = drawn(netlist, order)
    shapes = frame(drawing.width)
    shapes.extend(drawing.shapes)
    pins = supply_pins(shapes, drawing.width)
    for name, direction in (("A", "INPUT"), ("TE", "INPUT"), ("Z", "OUTPUT")):
        pins[name] = signal_pin(shapes, name, direction, *[rect for layer, rect in drawing.nets[name] if layer == "li"])
    return Cell(short, drawing.width, shapes, pins, netlist.ports, {"Z": "!A"},
                three_state={"Z": "!TE"})
