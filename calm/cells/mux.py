"""Transmission-gate multiplexers"""

from dataclasses import dataclass, replace
from functools import partial
from itertools import product

from . import Cell, CellError, frame, schematic, signal_pin, supply_pins
from .common import expect, only
from .rows import Island, draw_first, row

RAILS = {"VGND", "VPWR"}

# Column order of the built mux2_1, the one of its four that routes with via room in 11 sites
ORDER = "select-right-0"


@dataclass
class Tree:
    selects: list
    pairs: list
    buffer: tuple
    output: tuple


def _inverter(netlist, gate, out):
    return expect(netlist, "nfet", gate, out, "VGND"), expect(netlist, "pfet", gate, out, "VPWR")


def tree(netlist, output="X"):
    """Select inverters, pass-gate pairs from the inputs down, and the output buffer."""
    nfets = [device for device in netlist.devices if device.kind == "nfet"]
    pfets = [device for device in netlist.devices if device.kind == "pfet"]

    # Pair pass devices that join the same two nets
    passes = []
    for lower in nfets:
        ends = {lower.drain, lower.source}
        if ends & RAILS:
            continue
        uppers = [upper for upper in pfets if {upper.drain, upper.source} == ends]
        if len(uppers) != 1:
            raise CellError(f"{netlist.name}: {lower.name} has no single pfet beside it")
        passes.append((lower, uppers[0]))

    # Group pass gates by the node they share and the select they answer
    shared = {}
    for gate in passes:
        for net in {gate[0].drain, gate[0].source}:
            shared.setdefault((net, gate[0].gate.removesuffix("_B")), []).append(gate)
    pairs = []
    for (net, _), gates in shared.items():
        if len(gates) == 2:
            first, second = sorted(gates, key=lambda gate: sorted({gate[0].drain, gate[0].source} - {net}))
            ins = [next(iter({gate[0].drain, gate[0].source} - {net})) for gate in (first, second)]
            pairs.append((ins[0], net, ins[1], first, second))
    if len(pairs) * 2 != len(passes):
        raise CellError(f"{netlist.name}: pass gates do not form pairs")

    # Order pairs from the inputs toward the root
    outputs = {pair[1] for pair in pairs}
    level = {}
    for pair in pairs:
        depth, node = 0, pair
        while node[0] in outputs:
            node = next(other for other in pairs if other[1] == node[0])
            depth += 1
        level[pair[1]] = depth
    pairs.sort(key=lambda pair: (level[pair[1]], pair[0]))
    roots = [pair[1] for pair in pairs if pair[1] not in {net for other in pairs for net in (other[0], other[2])}]
    if len(roots) != 1:
        raise CellError(f"{netlist.name}: pass gates have {len(roots)} roots")

    buffer = _inverter(netlist, roots[0], f"{roots[0]}_B")
    final = _inverter(netlist, f"{roots[0]}_B", output)
    gates = {device.gate for gate in passes for device in gate}
    selects = sorted(net for net in gates if not net.endswith("_B"))
    inverters = [_inverter(netlist, net, f"{net}_B") for net in selects]
    only(netlist, [device for gate in passes for device in gate] + list(buffer) + list(final)
         + [device for pair in inverters for device in pair])
    return Tree(inverters, pairs, buffer, final)


def orders(netlist):
    """Select inverters left or right of the pass gates, each pair either way round."""
    count = len(tree(netlist).pairs)
    return tuple(f"select-{side}-{''.join(turns)}"
                 for side, turns in product(("left", "right"), product("01", repeat=count)))


def arrange(netlist, order):
    parts = tree(netlist)
    if order not in orders(netlist):
        raise CellError(f"no column order '{order}' for {netlist.name}: choose from {', '.join(orders(netlist))}")
    _, side, turns = order.split("-")

    selects = [Island(row(netlist, "nfet", [lower.name], ["VGND", lower.drain if lower.drain != "VGND" else lower.source]),
                      row(netlist, "pfet", [upper.name], ["VPWR", upper.drain if upper.drain != "VPWR" else upper.source]))
               for lower, upper in parts.selects]
    passes = []
    for (first_in, middle, second_in, first, second), turn in zip(parts.pairs, turns):
        island = Island(row(netlist, "nfet", [first[0].name, second[0].name], [first_in, middle, second_in]),
                        row(netlist, "pfet", [first[1].name, second[1].name], [first_in, middle, second_in]))
        # Keep room for gate contacts beside the inputs, and for a poly contact on M
        island = replace(island, room={0: "li", 1: "pad", 2: "li"})
        passes.append(island.flipped() if turn == "1" else island)
    (buffer_n, buffer_p), (final_n, final_p) = parts.buffer, parts.output
    output = Island(row(netlist, "nfet", [buffer_n.name, final_n.name],
                        [_other(buffer_n, "VGND"), "VGND", _other(final_n, "VGND")]),
                    row(netlist, "pfet", [buffer_p.name, final_p.name],
                        [_other(buffer_p, "VPWR"), "VPWR", _other(final_p, "VPWR")]))
    # Keep room for gate contacts beside X
    output = replace(output, room={2: "li"})
    if side == "left":
        return selects + passes + [output]
    return passes + [island.flipped() for island in selects] + [output]


def _other(device, rail):
    return device.drain if device.drain != rail else device.source


def drawn(netlist, ports, order=None):
    """Draw the given column order, or else the first that routes with via room, the built order first.

    Where no order routes, the first refusal is raised.
    """
    side = ORDER.split("-")[1]
    tried = [order] if order else sorted(orders(netlist), key=lambda other: (other != ORDER, side not in other, other))
    return draw_first([partial(arrange, netlist, candidate) for candidate in tried], ports)


def build(short="mux2_1", order=None):
    netlist = schematic(short)
    ports = [name for name in netlist.ports if name not in RAILS | {"VNB", "VPB"}]
    drawing = drawn(netlist, ports, order)
    shapes = frame(drawing.width)
    shapes.extend(drawing.shapes)
    pins = supply_pins(shapes, drawing.width)
    for name in ports:
        direction = "OUTPUT" if name == "X" else "INPUT"
        pins[name] = signal_pin(shapes, name, direction, *[rect for layer, rect in drawing.nets[name] if layer == "li"])
    return Cell(short, drawing.width, shapes, pins, netlist.ports, {"X": "(!S&A0) | (S&A1)"})
