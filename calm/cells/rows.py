"""Aligned device rows with a routed channel"""

from dataclasses import dataclass

from ..devices import _r, contact_column, li_over
from ..geometry import Rect, Shapes
from ..router import Channel, Pin, Track, route
from ..template import template
from . import CellError, place

RAILS = {"nfet": "VGND", "pfet": "VPWR"}


@dataclass
class Row:
    """Devices of one diffusion island, left to right, and the nets between them.

    A region of None is a series node that carries no contact.
    """

    devices: list
    regions: list


@dataclass
class Island:
    n: Row
    p: Row
    room: str | None = None

    def flipped(self):
        return Island(Row(self.n.devices[::-1], self.n.regions[::-1]),
                      Row(self.p.devices[::-1], self.p.regions[::-1]), self.room)


def row(netlist, kind, names, regions):
    """Check that the named devices chain through the given regions."""
    found = {device.name: device for device in netlist.devices}
    missing = [name for name in names if name not in found]
    if missing:
        raise CellError(f"{netlist.name}: no devices {missing}")
    devices = [found[name] for name in names]
    if len(regions) != len(devices) + 1:
        raise CellError(f"{netlist.name}: {names} need {len(devices) + 1} regions")
    for index, device in enumerate(devices):
        if device.kind != kind:
            raise CellError(f"{netlist.name}: {device.name} is not an {kind}")
        if device.bulk != ("VNB" if kind == "nfet" else "VPB"):
            raise CellError(f"{netlist.name}: {device.name} has bulk {device.bulk}")
        left, right = regions[index], regions[index + 1]
        terminals = {device.drain, device.source}
        named = {net for net in (left, right) if net is not None}
        if not named <= terminals or len(terminals - named) != (2 - len(named)):
            raise CellError(f"{netlist.name}: {device.name} does not join {left} and {right}")
    for index, net in enumerate(regions[1:-1], start=1):
        if net is None:
            inner = ({devices[index - 1].drain, devices[index - 1].source}
                     & {devices[index].drain, devices[index].source})
            users = [device.name for device in netlist.devices
                     if inner and inner & {device.drain, device.source}]
            if len(inner) != 1 or len(users) != 2:
                raise CellError(f"{netlist.name}: series node between {devices[index - 1].name} and "
                                f"{devices[index].name} is used elsewhere")
    if regions[0] is None or regions[-1] is None:
        raise CellError(f"{netlist.name}: an island must end in contacts")
    widths = {device.width for device in devices}
    if len(widths) != 1:
        raise CellError(f"{netlist.name}: {names} differ in width {sorted(widths)}, so they need islands of their own")
    return Row(devices, list(regions))


@dataclass
class Drawing:
    width: int
    shapes: Shapes
    nets: dict
    gates: dict
    passes: int


def _up(value):
    return -(-value // 5) * 5


def _away(to_gate, through, beside, contact, length):
    """Contact-to-gate space, with room for a gate contact past a contact that crosses the channel."""
    if not through:
        return to_gate
    return max(to_gate, _up(beside - contact // 2 - length // 2))


ROOM = ("li", "pad")


def _columns(islands, room):
    """Diffusion edges, contact and gate column lefts, from 0 at the first diffusion edge.

    Gate centres stay at least one poly contact pad and poly.2 apart, so that
    the router may put a contact on any track of any gate. Past a contact
    whose net crosses the channel, a gate keeps room for its own contact:
    "li" clears that net's li1, "pad" clears a poly contact on the strap too.
    """
    contact, to_gate, end = _r("licon.1"), _r("licon.11", of="nfet"), _r("licon.5a")
    series, apart = _r("poly.2"), _r("diff/tap.3")
    pad = _r("licon.1") + 2 * _r("licon.8") + _r("poly.2")
    plan, cursor = [], 0
    for island in islands:
        rule = island.room or room
        if rule not in ROOM:
            raise CellError(f"no room rule '{rule}': choose from {', '.join(ROOM)}")
        beside = contact + _r("li.3") if rule == "li" else pad
        lengths = [max(lower.length, upper.length) for lower, upper in zip(island.n.devices, island.p.devices)]
        through = [lower is not None and lower == upper for lower, upper in zip(island.n.regions, island.p.regions)]
        left = cursor
        contacts = [left + end]
        gates = [contacts[0] + contact + _away(to_gate, through[0], beside, contact, lengths[0])]
        for index in range(1, len(lengths)):
            before = gates[-1] + lengths[index - 1]
            contacted = island.n.regions[index] is not None or island.p.regions[index] is not None
            if contacted:
                gap = contact + _away(to_gate, through[index], beside, contact, lengths[index - 1]) \
                    + _away(to_gate, through[index], beside, contact, lengths[index])
            else:
                gap = series
            start = before + gap
            start = _up(max(start, (2 * gates[-1] + lengths[index - 1] + 2 * pad - lengths[index] + 1) // 2))
            if contacted:
                contacts.append(before + _away(to_gate, through[index], beside, contact, lengths[index - 1]))
            else:
                contacts.append(None)
            gates.append(start)
        contacts.append(gates[-1] + lengths[-1] + _away(to_gate, through[-1], beside, contact, lengths[-1]))
        cursor = contacts[-1] + contact + end
        plan.append((island, left, cursor, contacts, gates, lengths))
        cursor += apart
    return plan, cursor - apart


def diffusion(islands, room="li"):
    """Drain and source area (um2) and perimeter (um) of every device, as Magic extracts them.

    An end region belongs to its one device, with its gate edge in the
    perimeter. A region between two gates is split between them, each taking
    half its length and the gate edge on its side.
    """
    plan, _ = _columns(islands, room)
    found = {}
    for island, left, right, contacts, lefts, lengths in plan:
        for half in (island.n, island.p):
            width = half.devices[0].width
            edges = []
            for index, device in enumerate(half.devices):
                gate_x = lefts[index] + (lengths[index] - device.length) // 2 // 5 * 5
                edges.append((gate_x, gate_x + device.length))
            bounds = [left] + [edge for pair in edges for edge in pair] + [right]
            spans = [bounds[2 * index + 1] - bounds[2 * index] for index in range(len(half.regions))]
            last = len(half.regions) - 1
            for index, device in enumerate(half.devices):
                sides = {}
                for region in (index, index + 1):
                    span = spans[region]
                    if region in (0, last):
                        area, perimeter = width * span, 2 * span + 2 * width
                    else:
                        area, perimeter = width * span / 2, span + width
                    net = half.regions[region]
                    if net is None:
                        other = half.regions[index + 1 if region == index else index]
                        net = device.source if other == device.drain else device.drain
                    sides["drain" if net == device.drain else "source"] = (area / 1e6, perimeter / 1e3)
                if set(sides) != {"drain", "source"}:
                    raise CellError(f"{device.name}: drain and source fall in one region")
                (ad, pd), (source_area, ps) = sides["drain"], sides["source"]
                found[device.name] = {"ad": ad, "as": source_area, "pd": pd, "ps": ps}
    return found


def draw(islands, ports, room="li"):
    """Draw the islands side by side, centred in whole sites, and route the channel."""
    width, shapes, channel, gates = lay_out(islands, ports, room)
    routed = route(channel)
    if not routed.via_room:
        raise CellError(f"no routing of the channel keeps met1 room for a via on the pins of {', '.join(ports)}")
    shapes.extend(routed.shapes)

    nets = {}
    for shape in shapes.items:
        if shape.net is not None:
            nets.setdefault(shape.net, []).append((shape.layer, shape.rect))
    return Drawing(width, shapes, nets, gates, routed.passes), routed


def lay_out(islands, ports, room="li"):
    """Devices, contacts and rail straps, and the channel left for the router."""
    tpl = template()
    plan, span = _columns(islands, room)
    width, x0 = place(span)
    shapes = Shapes()
    pins, slots, obstacles, gates = [], set(), [], {}
    overhang = _r("poly.8", of="nfet")
    contact = _r("licon.1")

    for island, left, right, contacts, lefts, lengths in plan:
        bands = {"nfet": (tpl.n_band[0], tpl.n_band[0] + island.n.devices[0].width),
                 "pfet": (tpl.p_band[1] - island.p.devices[0].width, tpl.p_band[1])}
        for kind, half in (("nfet", island.n), ("pfet", island.p)):
            y0, y1 = bands[kind]
            shapes.add("diff", Rect(x0 + left, y0, x0 + right, y1))
            side = "bottom" if kind == "nfet" else "top"

            # Draw each gate centred in its column
            for index, device in enumerate(half.devices):
                gate_x = x0 + lefts[index] + (lengths[index] - device.length) // 2 // 5 * 5
                gate = Rect(gate_x, y0 - overhang, gate_x + device.length, y1 + overhang)
                shapes.add("poly", gate, device.gate)
                gates[device.name] = gate
                slot = (x0 + lefts[index] + lengths[index] // 2) // 5 * 5
                slots.add(slot)
                end = gate.y1 if kind == "nfet" else gate.y0
                pins.append((device.gate, slot, side, "poly", end, device.length, gate))

            # Contact every named region
            for index, net in enumerate(half.regions):
                if net is None:
                    continue
                if contacts[index] is None:
                    raise CellError(f"region {index} of an island has no contact column")
                column = contact_column(x0 + contacts[index], y0, y1)
                for square in column:
                    shapes.add("licon", square)
                strap = li_over(column)
                slot = x0 + contacts[index] + contact // 2
                slots.add(slot)
                if net == RAILS[kind]:
                    reach = Rect(strap.x0, 0, strap.x1, strap.y1) if kind == "nfet" else \
                        Rect(strap.x0, strap.y0, strap.x1, tpl.height)
                    shapes.add("li", reach, net)
                    obstacles.append(("li", reach, net))
                    continue
                if net in RAILS.values():
                    raise CellError(f"{net} meets the wrong row")
                shapes.add("li", strap, net)
                end = strap.y1 if kind == "nfet" else strap.y0
                pins.append((net, slot, side, "li", end, contact, strap))

    # Leave free slots over series nodes and between islands
    for island, left, right, contacts, lefts, lengths in plan:
        for index, start in enumerate(contacts[1:-1], start=1):
            if start is None:
                slots.add((x0 + lefts[index - 1] + lengths[index - 1] + x0 + lefts[index]) // 2 // 5 * 5)
    for (_, _, right, *_), (_, left, *_) in zip(plan, plan[1:]):
        slots.add(x0 + (right + left) // 2 // 5 * 5)

    # Keep met1 clear of the rails
    half = tpl.rail_width // 2
    obstacles += [("met1", Rect(0, -half, width, half), RAILS["nfet"]),
                  ("met1", Rect(0, tpl.height - half, width, tpl.height + half), RAILS["pfet"])]

    ordered = tuple(sorted(slots))
    channel = Channel(
        slots=ordered,
        tracks=tuple(Track(y0, y1) for y0, y1 in tpl.contact_tracks),
        pins=tuple(Pin(net, ordered.index(slot), side, layer, end, size, shape)
                   for net, slot, side, layer, end, size, shape in pins),
        ports=tuple(ports),
        port_tracks=tpl.pin_tracks,
        obstacles=tuple(obstacles))
    return width, shapes, channel, gates
