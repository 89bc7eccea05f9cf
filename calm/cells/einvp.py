"""Tri-state inverter"""

from . import Cell, CellError, frame, schematic, signal_pin, supply_pins
from .common import expect, only
from .rows import Island, draw, row


def islands(netlist):
    """Stack island and enable-inverter island, for either stack order."""
    enable_n = expect(netlist, "nfet", "TE", "TE_B", "VGND")
    enable_p = expect(netlist, "pfet", "TE", "TE_B", "VPWR")
    stack_n = [device for device in netlist.devices if device.kind == "nfet" and device is not enable_n]
    stack_p = [device for device in netlist.devices if device.kind == "pfet" and device is not enable_p]
    if len(stack_n) != 2 or len(stack_p) != 2:
        raise CellError(f"{netlist.name}: expected a stack of two nfets and two pfets")
    only(netlist, [enable_n, enable_p, *stack_n, *stack_p])

    # Order each stack from Z to the rail
    chains = []
    for kind, devices, rail in (("nfet", stack_n, "VGND"), ("pfet", stack_p, "VPWR")):
        outer = [device for device in devices if "Z" in (device.drain, device.source)]
        if len(outer) != 1:
            raise CellError(f"{netlist.name}: one {kind} of the stack must meet Z")
        inner = [device for device in devices if device is not outer[0]][0]
        for device in devices:
            expect(netlist, kind, device.gate, device.drain, device.source)
        chains.append(row(netlist, kind, [outer[0].name, inner.name], ["Z", None, rail]))
    gates = {(chains[0].devices[0].gate, chains[1].devices[0].gate), (chains[0].devices[1].gate, chains[1].devices[1].gate)}
    if gates != {("A", "A"), ("TE", "TE_B")}:
        raise CellError(f"{netlist.name}: the stack must gate A in both rows and TE over TE_B")
    stack = Island(*chains)
    enable = Island(row(netlist, "nfet", [enable_n.name], ["VGND", "TE_B"]),
                    row(netlist, "pfet", [enable_p.name], ["VPWR", "TE_B"]))
    return stack, enable


ORDERS = ("stack-enable", "enable-stack")


def arrange(netlist, order):
    stack, enable = islands(netlist)
    if order == "stack-enable":
        return [stack, enable]
    if order == "enable-stack":
        return [enable.flipped(), stack.flipped()]
    raise CellError(f"no column order '{order}' for einvp: choose from {', '.join(ORDERS)}")


def build(short="einvp_1", order=ORDERS[0]):
    netlist = schematic(short)
    drawing, _ = draw(arrange(netlist, order), ["A", "TE", "Z"])
    shapes = frame(drawing.width)
    shapes.extend(drawing.shapes)
    pins = supply_pins(shapes, drawing.width)
    for name, direction in (("A", "INPUT"), ("TE", "INPUT"), ("Z", "OUTPUT")):
        pins[name] = signal_pin(shapes, name, direction, *[rect for layer, rect in drawing.nets[name] if layer == "li"])
    return Cell(short, drawing.width, shapes, pins, netlist.ports, {"Z": "!A"},
                three_state={"Z": "!TE"})
