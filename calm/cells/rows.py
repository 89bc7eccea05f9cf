"""Aligned device rows with a routed channel"""

from dataclasses import dataclass

from ..devices import _r, contact_column, li_over
from ..geometry import Rect, Shapes
from ..router import Channel, Pin, RouteError, Track, route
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
    """Paired N and P rows, and the room rule of its contacts: one for all, or one per region index."""

    n: Row
    p: Row
    room: str | dict | None = None

    def flipped(self):
        last = len(self.n.regions) - 1
        room = {last - index: rule for index, rule in self.room.items()} if isinstance(self.room, dict) else self.room
        return Island(Row(self.n.devices[::-1], self.n.regions[::-1]),
                      Row(self.p.devices[::-1], self.p.regions[::-1]), room)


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
    for index, net in enumerate(regions[1:-1], start=1):
        if net is None and devices[index - 1].width != devices[index].width:
            raise CellError(f"{netlist.name}: {devices[index - 1].name} and {devices[index].name} differ in width"
                            f" across a series node, which has no contact to step the diffusion at")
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
    if not through or not beside:
        return to_gate
    return max(to_gate, _up(beside - contact // 2 - length // 2))


ROOM = ("min", "li", "pad")


def _room(island, room, index):
    """Room rule of one contact: the island's own, per contact or whole, else the cell's."""
    rule = island.room.get(index, room) if isinstance(island.room, dict) else island.room or room
    if rule not in ROOM:
        raise CellError(f"no room rule '{rule}': choose from {', '.join(ROOM)}")
    return rule


def _beside(rule):
    """Distance from a crossing contact's centre that a gate contact beside it needs."""
    contact = _r("licon.1")
    pad = contact + 2 * _r("licon.8") + _r("poly.2")
    return {"min": 0, "li": contact + _r("li.3"), "pad": pad}[rule]


def _gate_edge(device, left, length):
    """Left edge of a device's gate inside its column."""
    return left + (length - device.length) // 2 // 5 * 5


def _step(half, index, lefts, lengths):
    """Where the diffusion of a contacted region steps from the wider device's width to the other's.

    Returns None for one width, else the x of the step, poly.7 past the
    wider gate.
    """
    before, after = half.devices[index - 1], half.devices[index]
    if before.width == after.width:
        return None
    if before.width > after.width:
        return _gate_edge(before, lefts[index - 1], lengths[index - 1]) + before.length + _r("poly.7")
    return _gate_edge(after, lefts[index], lengths[index]) - _r("poly.7")


def _columns(islands, room):
    """Diffusion edges, contact and gate column lefts, from 0 at the first diffusion edge.

    Gates and contacts sit at the rule minimum: licon.11 from contact to
    gate, poly.2 between gates over a series node. Past a contact whose net
    crosses the channel, a gate may keep room for its own contact: "li"
    clears that net's li1, "pad" clears a poly contact on the strap too, and
    either keeps gate centres a poly contact pad and poly.2 apart. Where a
    contacted region joins devices of two widths, the wider diffusion runs
    poly.7 past its gate and stops poly.4 short of the other gate.
    """
    contact, to_gate, end = _r("licon.1"), _r("licon.11", of="nfet"), _r("licon.5a")
    series, apart = _r("poly.2"), _r("diff/tap.3")
    pad = contact + 2 * _r("licon.8") + _r("poly.2")
    stepped = _r("poly.7") + _r("poly.4")
    plan, cursor = [], 0
    for island in islands:
        count = len(island.n.devices)
        if len(island.p.devices) != count:
            raise CellError(f"an island has {count} nfets and {len(island.p.devices)} pfets: columns must pair")
        rules = [_room(island, room, index) for index in range(count + 1)]
        lengths = [max(lower.length, upper.length) for lower, upper in zip(island.n.devices, island.p.devices)]
        through = [lower is not None and lower == upper for lower, upper in zip(island.n.regions, island.p.regions)]

        def away(index, length):
            return _away(to_gate, through[index], _beside(rules[index]), contact, length)

        left = cursor
        contacts = [left + end]
        gates = [contacts[0] + contact + away(0, lengths[0])]
        for index in range(1, count):
            before = gates[-1] + lengths[index - 1]
            contacted = island.n.regions[index] is not None or island.p.regions[index] is not None
            if contacted:
                gap = contact + away(index, lengths[index - 1]) + away(index, lengths[index])
                if any(half.devices[index - 1].width != half.devices[index].width for half in (island.n, island.p)):
                    gap = max(gap, stepped)
            else:
                gap = series
            start = _up(before + gap)
            if rules[index] != "min":
                start = _up(max(start, (2 * gates[-1] + lengths[index - 1] + 2 * pad - lengths[index] + 1) // 2))
            contacts.append(before + away(index, lengths[index - 1]) if contacted else None)
            gates.append(start)
        contacts.append(gates[-1] + lengths[-1] + away(count, lengths[-1]))
        cursor = contacts[-1] + contact + end
        plan.append((island, left, cursor, contacts, gates, lengths))
        cursor += apart
    return plan, cursor - apart


def _outline(half, index, left, right, lefts, lengths):
    """Diffusion rectangles (x0, x1, width) of one region of a row, and the gate edges that bound it."""
    devices = half.devices
    x0 = left if index == 0 else _gate_edge(devices[index - 1], lefts[index - 1], lengths[index - 1]) \
        + devices[index - 1].length
    x1 = right if index == len(devices) else _gate_edge(devices[index], lefts[index], lengths[index])
    if index in (0, len(devices)):
        return [(x0, x1, devices[min(index, len(devices) - 1)].width)]
    narrow, wide = sorted((devices[index - 1], devices[index]), key=lambda device: device.width)
    step = _step(half, index, lefts, lengths)
    if step is None:
        return [(x0, x1, narrow.width)]
    wide_span = (x0, step) if wide is devices[index - 1] else (step, x1)
    return [(x0, x1, narrow.width), (*wide_span, wide.width)]


def diffusion(islands, room="min"):
    """Drain and source area (um2) and perimeter (um) of every device, as Magic extracts them.

    An end region belongs to its one device, with its gate edge in the
    perimeter. A region between two gates is split between them, each
    taking half its area and half its outline, both gate edges included.
    """
    plan, _ = _columns(islands, room)
    found = {}
    for island, left, right, contacts, lefts, lengths in plan:
        for half in (island.n, island.p):
            last = len(half.regions) - 1
            shares = []
            for region in range(last + 1):
                pieces = _outline(half, region, left, right, lefts, lengths)
                (x0, x1, low), *rest = pieces
                area, perimeter = (x1 - x0) * low, 2 * (x1 - x0) + 2 * low
                for piece_x0, piece_x1, width in rest:
                    area += (piece_x1 - piece_x0) * (width - low)
                    perimeter += 2 * (width - low)
                share = 1 if region in (0, last) else 2
                shares.append((area / share, perimeter / share))
            for index, device in enumerate(half.devices):
                sides = {}
                for region in (index, index + 1):
                    net = half.regions[region]
                    if net is None:
                        other = half.regions[index + 1 if region == index else index]
                        net = device.source if other == device.drain else device.drain
                    area, perimeter = shares[region]
                    sides["drain" if net == device.drain else "source"] = (area / 1e6, perimeter / 1e3)
                if set(sides) != {"drain", "source"}:
                    raise CellError(f"{device.name}: drain and source fall in one region")
                (ad, pd), (source_area, ps) = sides["drain"], sides["source"]
                found[device.name] = {"ad": ad, "as": source_area, "pd": pd, "ps": ps}
    return found


def draw(islands, ports, room="min", jumpers=True):
    """Draw the islands side by side, centred in whole sites, and route the channel.

    With jumpers off, the router may use no met1, and a channel that needs
    met1 raises.
    """
    width, shapes, channel, gates = lay_out(islands, ports, room, jumpers)
    routed = route(channel)
    if not routed.via_room:
        raise CellError(f"no routing of the channel keeps met1 room for a via on the pins of {', '.join(ports)}")
    shapes.extend(routed.shapes)

    nets = {}
    for shape in shapes.items:
        if shape.net is not None:
            nets.setdefault(shape.net, []).append((shape.layer, shape.rect))
    return Drawing(width, shapes, nets, gates, routed.passes), routed


def tracks(islands):
    """The template's contact tracks, and more at their pitch where the cell's diffusion leaves room.

    Below the channel a track takes poly contacts if it keeps licon.14 from
    the tallest N diffusion, and wires only if its poly keeps poly.4. Above
    the channel a track lies in psdm, so it takes wires only, with its poly
    poly.4 clear of the P diffusion.
    """
    tpl = template()
    pitch = _r("licon.1") + _r("licon.2")
    poly = _r("poly.1a")
    n_top = tpl.n_band[0] + max(device.width for island in islands for device in island.n.devices)
    p_bottom = tpl.p_band[1] - max(device.width for island in islands for device in island.p.devices)
    found = [Track(y0, y1) for y0, y1 in tpl.contact_tracks]
    while True:
        y0, y1 = found[0].y0 - pitch, found[0].y1 - pitch
        if y0 - n_top >= _r("licon.14"):
            found.insert(0, Track(y0, y1))
        elif (y0 + y1 - poly) // 2 - n_top >= _r("poly.4"):
            found.insert(0, Track(y0, y1, contacts=False))
        else:
            break
        if not found[0].contacts:
            break
    while True:
        y0, y1 = found[-1].y0 + pitch, found[-1].y1 + pitch
        if p_bottom - (y0 + y1 + poly) // 2 < _r("poly.4"):
            break
        found.append(Track(y0, y1, contacts=False))
    return tuple(found)


def draw_first(arrangements, ports, jumpers=True):
    """Draw the first arrangement that routes, or raise the first one's refusal where none does.

    Each arrangement is called for its islands, and may itself refuse with a CellError.
    """
    refusals = []
    for arrangement in arrangements:
        try:
            return draw(arrangement(), ports, jumpers=jumpers)[0]
        except (CellError, RouteError) as error:
            refusals.append(error)
    raise refusals[0]


def lay_out(islands, ports, room="min", jumpers=True):
    """Devices, contacts and rail straps, and the channel left for the router."""
    tpl = template()
    plan, span = _columns(islands, room)
    width, x0 = place(span)
    shapes = Shapes()
    pins, slots, obstacles, gates = [], set(), [], {}
    overhang = _r("poly.8", of="nfet")
    contact = _r("licon.1")

    for island, left, right, contacts, lefts, lengths in plan:
        for kind, half in (("nfet", island.n), ("pfet", island.p)):
            def band(width):
                return (tpl.n_band[0], tpl.n_band[0] + width) if kind == "nfet" else \
                    (tpl.p_band[1] - width, tpl.p_band[1])

            # Draw each region at its devices' widths
            for region in range(len(half.regions)):
                for piece_x0, piece_x1, piece_width in _outline(half, region, left, right, lefts, lengths):
                    y0, y1 = band(piece_width)
                    shapes.add("diff", Rect(x0 + piece_x0, y0, x0 + piece_x1, y1))
            side = "bottom" if kind == "nfet" else "top"

            # Draw each gate centred in its column
            for index, device in enumerate(half.devices):
                y0, y1 = band(device.width)
                gate_x = x0 + _gate_edge(device, lefts[index], lengths[index])
                gate = Rect(gate_x, y0 - overhang, gate_x + device.length, y1 + overhang)
                shapes.add("diff", Rect(gate_x, y0, gate_x + device.length, y1))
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
                y0, y1 = band(min(device.width for device in half.devices[max(index - 1, 0):index + 1]))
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
        tracks=tracks(islands),
        pins=tuple(Pin(net, ordered.index(slot), side, layer, end, size, shape)
                   for net, slot, side, layer, end, size, shape in pins),
        ports=tuple(ports),
        port_tracks=tpl.pin_tracks,
        jumpers=jumpers,
        obstacles=tuple(obstacles))
    return width, shapes, channel, gates
