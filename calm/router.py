"""Channel router"""

import heapq
import itertools
from collections import defaultdict
from dataclasses import dataclass, field, replace

from .geometry import Rect, Shapes, nm
from .rules import load_rules

LAYER_SPACING = {"li": "li.3", "poly": "poly.2", "met1": "met1.2", "licon": "licon.2", "mcon": "mcon.2"}
COST = {"li": 1, "poly": 1, "met1": 2}
CONTACT_COST = 1000
JUMPER_COST = 6000
HISTORY_COST = 1500
CLASH_COST = 1000
PASSES = 40
STALL = 8


class RouteError(ValueError):
    pass


def nm_rule(rules, name):
    return nm(rules[name])


@dataclass(frozen=True)
class Track:
    """One li1 track across the channel, and whether it may hold a poly contact."""

    y0: int
    y1: int
    contacts: bool = True

    @property
    def centre(self):
        return (self.y0 + self.y1) // 2


@dataclass(frozen=True)
class Pin:
    """A diffusion strap (li) or gate (poly) that meets the channel from one side.

    `end` is where the pin's own shape stops, and `shape` is that shape.
    """

    net: str
    slot: int
    side: str
    layer: str
    end: int
    width: int
    shape: Rect


@dataclass
class Channel:
    slots: tuple
    tracks: tuple
    pins: tuple
    ports: tuple = ()
    port_tracks: tuple = ()
    obstacles: tuple = ()
    jumpers: bool = True

    def nets(self):
        return sorted({pin.net for pin in self.pins})


@dataclass
class Element:
    """Shapes the element draws, and met1 it keeps clear for a via that the block router lands on a pin."""

    key: tuple
    rects: list
    cost: int
    keepout: list = field(default_factory=list)

    def spaced(self):
        return self.rects + [("met1", rect) for rect in self.keepout]


@dataclass
class Route:
    nets: dict
    shapes: Shapes
    jumpers: list = field(default_factory=list)
    passes: int = 0
    via_room: bool = True


class Grid:
    """Elements of the routing grid, each with its shapes, built on first use."""

    def __init__(self, channel, via_room=True):
        rules = load_rules()
        self.channel = channel
        self.via_room = via_room
        self.spacing = {layer: nm_rule(rules, name) for layer, name in LAYER_SPACING.items()}
        self.li = nm_rule(rules, "li.1")
        self.poly = nm_rule(rules, "poly.1a")
        self.contact = nm_rule(rules, "licon.1")
        self.pad = (nm_rule(rules, "licon.8"), nm_rule(rules, "licon.8a"))
        self.li_end = nm_rule(rules, "li.5")
        self.mcon = nm_rule(rules, "mcon.1")
        self.met1 = (nm_rule(rules, "met1.5"), nm_rule(rules, "met1.4"))
        self.met1_wire = nm_rule(rules, "met1.1")
        self.cache = {}

        # Keep a pin from landing past the other side's pin in its column
        count = len(channel.tracks)
        self.reach = []
        for pin in channel.pins:
            facing = any(other.slot == pin.slot and other.side != pin.side and other.net != pin.net
                         for other in channel.pins)
            if not facing:
                self.reach.append(range(count))
            elif pin.side == "top":
                self.reach.append(range(1, count))
            else:
                self.reach.append(range(count - 1))

    def jumps(self, net):
        """True if the net may take a met1 jumper.

        A port never does: its met1 would be pin shape, and a block router's
        via landing on the pin beside the jumper's mcon merges the two cuts
        into a shape that is not a rectangle (ct.1).
        """
        return self.channel.jumpers and net not in self.channel.ports

    def element(self, key):
        if key not in self.cache:
            self.cache[key] = self._make(key)
        return self.cache[key]

    def _make(self, key):
        kind = key[0]
        slots, tracks = self.channel.slots, self.channel.tracks
        if kind in ("li", "poly", "met1"):
            _, slot, track = key
            return Element(key, [(kind, self._node(kind, slots[slot], tracks[track]))], 0)
        if kind in ("li-h", "poly-h", "met1-h"):
            layer, (_, slot, track) = kind[:-2], key
            left, right = self._node(layer, slots[slot], tracks[track]), self._node(layer, slots[slot + 1], tracks[track])
            return Element(key, [(layer, left.union(right))], COST[layer] * (slots[slot + 1] - slots[slot]))
        if kind in ("li-v", "poly-v", "met1-v"):
            layer, (_, slot, track) = kind[:-2], key
            low, high = self._node(layer, slots[slot], tracks[track]), self._node(layer, slots[slot], tracks[track + 1])
            return Element(key, [(layer, low.union(high))], COST[layer] * (tracks[track + 1].centre - tracks[track].centre))
        if kind == "licon":
            _, slot, track, along = key
            x, row = slots[slot], tracks[track]
            half = self.contact // 2
            licon = Rect(x - half, row.y0, x + half, row.y1)
            li = licon.grow(self.li_end, 0) if along == "track" else licon.grow(0, self.li_end)
            return Element(key, [("licon", licon), ("poly", licon.grow(*self.pad)), ("li", li)], CONTACT_COST)
        if kind == "mcon":
            _, slot, track = key
            x, row = slots[slot], tracks[track]
            half = self.mcon // 2
            mcon = Rect(x - half, row.centre - half, x + half, row.centre - half + self.mcon)
            return Element(key, [("mcon", mcon), ("li", self._node("li", x, row)),
                                 ("met1", mcon.grow(*self.met1))], JUMPER_COST)
        if kind == "entry":
            _, index, track = key
            pin, row = self.channel.pins[index], tracks[track]
            x, half = slots[pin.slot], pin.width // 2
            node = self._node(pin.layer, x, row)
            if pin.side == "bottom":
                rect = Rect(x - half, pin.end, x + half, node.y1)
            else:
                rect = Rect(x - half, node.y0, x + half, pin.end)
            return Element(key, [(pin.layer, rect)], COST[pin.layer] * rect.height)
        if kind == "strap-jumper":
            _, index, track = key
            pin, row = self.channel.pins[index], tracks[track]
            x, half = slots[pin.slot], self.mcon // 2
            if pin.side == "bottom":
                mcon = Rect(x - half, pin.end - self.mcon, x + half, pin.end)
            else:
                mcon = Rect(x - half, pin.end, x + half, pin.end + self.mcon)
            pad = mcon.grow(self.met1[1], self.met1[0])
            node = self._node("met1", x, row)
            reach = Rect(node.x0, min(pad.y0, node.y0), node.x1, max(pad.y1, node.y1))
            return Element(key, [("mcon", mcon), ("met1", pad), ("met1", reach)], JUMPER_COST)
        if kind == "stub":
            _, slot, pair, end = key
            low, high = self.channel.port_tracks[pair], self.channel.port_tracks[pair + 1]
            half = self.mcon // 2
            x = slots[slot]
            return Element(key, [("li", Rect(x - self.li // 2, low - half, x + self.li // 2, high + half))],
                           high - low, self.via_pad(x, pair + end))
        if kind == "reserve":
            _, x, track = key
            return Element(key, [], 0, self.via_pad(x, track))
        raise KeyError(key)

    def via_pad(self, x, track):
        """met1 of a via from li at x on a routing track, if the grid keeps via room."""
        if not self.via_room:
            return []
        half, y = self.mcon // 2, self.channel.port_tracks[track]
        return [Rect(x - half, y - half, x + half, y + half).grow(*self.met1)]

    def _node(self, layer, x, row):
        if layer == "li":
            return Rect(x - self.li // 2, row.y0, x + self.li // 2, row.y1)
        if layer == "poly":
            half = self.poly // 2
            return Rect(x - half, row.centre - half, x + half, row.centre + half)
        half = self.met1_wire // 2
        return Rect(x - half, row.centre - half, x + half, row.centre - half + self.met1_wire)


def _gaps(a, b):
    return (max(b.x0 - a.x1, a.x0 - b.x1), max(b.y0 - a.y1, a.y0 - b.y1))


def _apart(first, second, spacing):
    """True if two elements of different nets keep every layer's spacing.

    Kept-out via room is spaced from drawn shapes only, not from another
    pin's via room, because the block router needs one via per pin.
    """
    pairs = ((first.rects, second.spaced()), (first.spaced(), second.rects))
    for mine, theirs in pairs:
        for layer, rect in mine:
            space = spacing[layer]
            for other_layer, other in theirs:
                if other_layer == layer:
                    gap_x, gap_y = _gaps(rect, other)
                    if gap_x < space and gap_y < space:
                        return False
    return True


def _notched(rect, other, space, filling):
    """True if two shapes of one net leave a gap under the spacing that nothing fills."""
    gap_x, gap_y = _gaps(rect, other)
    if (gap_x <= 0 and gap_y <= 0) or gap_x >= space or gap_y >= space:
        return False
    if gap_x >= 0 and gap_y >= 0:
        return False
    between = Rect(min(rect.x1, other.x1) if gap_x > 0 else max(rect.x0, other.x0),
                   min(rect.y1, other.y1) if gap_y > 0 else max(rect.y0, other.y0),
                   max(rect.x0, other.x0) if gap_x > 0 else min(rect.x1, other.x1),
                   max(rect.y0, other.y0) if gap_y > 0 else min(rect.y1, other.y1))
    return not any(shape.contains(between) for shape in filling)


class Board:
    """Each net's present route and fixed shapes."""

    def __init__(self, grid):
        self.grid = grid
        self.fixed = defaultdict(list)
        self.routes = defaultdict(list)
        self.cache = {}

    def fix(self, key, layer, rect, net):
        self.fixed[net].append(Element(key, [(layer, rect)], 0))

    def clashes(self, element, net):
        """Other nets whose present route clashes with the element."""
        found = set()
        for other, elements in self.routes.items():
            if other != net and any(not self._apart(element, placed) for placed in elements):
                found.add(other)
        return found

    def blocked(self, element, net):
        """True if the element meets another net's fixed shapes."""
        return any(other != net and any(not self._apart(element, shape) for shape in shapes)
                   for other, shapes in self.fixed.items())

    def legal(self, elements, net, context=()):
        """True if the elements leave no unfilled gap in their own net.

        `context` holds the unplaced path that leads to them.
        """
        own = [rect for element in self.routes[net] + self.fixed[net] + list(context) for rect in element.rects]
        added = [rect for element in elements for rect in element.rects]
        for index, (layer, rect) in enumerate(added):
            space = self.grid.spacing[layer]
            filling = [shape for shape_layer, shape in own + added if shape_layer == layer]
            for other_layer, other in own + added[:index]:
                if other_layer == layer and _notched(rect, other, space, filling):
                    return False
        return True

    def conflicts(self):
        """Pairs of nets whose routes clash, with the elements involved."""
        pairs, elements = set(), set()
        nets = sorted(self.routes)
        for first, second in itertools.combinations(nets, 2):
            for one in self.routes[first] + self.fixed[first]:
                for two in self.routes[second] + self.fixed[second]:
                    if not self._apart(one, two):
                        pairs.add((first, second))
                        elements.update((one.key, two.key))
        return pairs, elements

    def _apart(self, first, second):
        key = (first.key, second.key)
        if key not in self.cache:
            self.cache[key] = _apart(first, second, self.grid.spacing)
        return self.cache[key]


def _neighbours(grid, node, net):
    layer, slot, track = node
    slots, tracks = grid.channel.slots, grid.channel.tracks
    steps = []
    if slot + 1 < len(slots):
        steps.append(((f"{layer}-h", slot, track), (layer, slot + 1, track)))
    if slot > 0:
        steps.append(((f"{layer}-h", slot - 1, track), (layer, slot - 1, track)))
    if track + 1 < len(tracks):
        steps.append(((f"{layer}-v", slot, track), (layer, slot, track + 1)))
    if track > 0:
        steps.append(((f"{layer}-v", slot, track - 1), (layer, slot, track - 1)))
    if tracks[track].contacts and layer in ("li", "poly"):
        for along in ("track", "slot"):
            steps.append((("licon", slot, track, along), ("poly" if layer == "li" else "li", slot, track)))
    if layer in ("li", "met1") and grid.jumps(net):
        steps.append((("mcon", slot, track), ("met1" if layer == "li" else "li", slot, track)))
    return steps


class Pricing:
    """Cost of an element for one net: its own cost, its history, and present clashes."""

    def __init__(self, board, history, pressure):
        self.board, self.history, self.pressure = board, history, pressure
        self.memo = {}

    def __call__(self, element, net):
        key = (element.key, net)
        if key not in self.memo:
            if self.board.blocked(element, net):
                self.memo[key] = None
            else:
                clashes = len(self.board.clashes(element, net))
                self.memo[key] = (element.cost + HISTORY_COST * self.history[element.key]
                                  + self.pressure * CLASH_COST * clashes)
        return self.memo[key]


def _search(grid, board, price, seeds, net, targets):
    """Cheapest path from the seeds to any target.

    `seeds` maps a start node to its cost and the elements that reach it
    (none for a node already in the net). `targets` maps a landing node to
    (elements, tag) pairs that finish the path there: a pin's entry, or a
    pin strip. Returns the elements and the tag reached, or None.
    """
    frontier, best, back = [], {}, {}
    counter = itertools.count()
    for node, (cost, elements) in seeds.items():
        best[node] = cost
        back[node] = (None, elements)
        heapq.heappush(frontier, (cost, next(counter), node, None))
    while frontier:
        cost, _, node, finish = heapq.heappop(frontier)
        if finish is not None:
            elements, tag = finish
            return elements + _walk(back, node), tag
        if cost > best.get(node, float("inf")):
            continue
        for elements, tag in targets.get(node, []):
            prices = [price(element, net) for element in elements]
            if None in prices or not board.legal(elements + _walk(back, node), net):
                continue
            heapq.heappush(frontier, (cost + sum(prices), next(counter), node, (elements, tag)))
        for edge_key, next_node in _neighbours(grid, node, net):
            step = [grid.element(edge_key), grid.element(next_node)]
            prices = [price(element, net) for element in step]
            if None in prices:
                continue
            total = cost + sum(prices)
            if total >= best.get(next_node, float("inf")):
                continue
            if not board.legal(step, net, _walk(back, node)):
                continue
            best[next_node] = total
            back[next_node] = (node, step)
            heapq.heappush(frontier, (total, next(counter), next_node, None))
    return None


def _walk(back, node):
    path = []
    while node is not None:
        node, step = back[node]
        path.extend(step)
    return path


def _entries(grid, index):
    """Ways for a pin to reach each track: its own layer, or a met1 jumper from a strap."""
    pin = grid.channel.pins[index]
    ways = []
    for track in grid.reach[index]:
        landing = (pin.layer, pin.slot, track)
        ways.append((landing, [grid.element(("entry", index, track)), grid.element(landing)]))
        if pin.layer == "li" and grid.jumps(pin.net):
            landing = ("met1", pin.slot, track)
            ways.append((landing, [grid.element(("strap-jumper", index, track)), grid.element(landing)]))
    return ways


def _port_covered(grid, elements):
    """Places (x, pair) where the net's li spans two routing tracks for a pin."""
    half = grid.mcon // 2
    tracks = grid.channel.port_tracks
    shapes = [rect for element in elements for layer, rect in element.rects if layer == "li"]
    found = []
    for pair, (low, high) in enumerate(zip(tracks, tracks[1:])):
        for rect in shapes:
            if rect.width >= grid.mcon and rect.y0 <= low - half and rect.y1 >= high + half:
                found.append(((rect.x0 + rect.x1) // 2, pair))
    return list(dict.fromkeys(found))


def _route_net(grid, board, price, net):
    """Join every pin of the net, and a pin strip for a port, at the least price."""
    channel = grid.channel
    pins = [index for index, pin in enumerate(channel.pins) if pin.net == net]

    # Start from any entry of the first pin
    seeds = {}
    for landing, entry in _entries(grid, pins[0]):
        prices = [price(element, net) for element in entry]
        if None not in prices and board.legal(entry, net):
            cost = sum(prices)
            if cost < seeds.get(landing, (float("inf"),))[0]:
                seeds[landing] = (cost, entry)
    if not seeds:
        return None

    # Join the other pins, nearest first, each path seeing the ones before
    route = board.routes[net]
    remaining = pins[1:]
    while remaining:
        targets = {}
        for index in remaining:
            for landing, finish in _entries(grid, index):
                targets.setdefault(landing, []).append((finish, index))
        found = _search(grid, board, price, seeds, net, targets)
        if found is None:
            return None
        path, index = found
        remaining.remove(index)
        route += path
        seeds = {element.key: (0, []) for element in route if element.key[0] in ("li", "poly", "met1")}
    if len(pins) == 1:
        landing, (_, entry) = min(seeds.items(), key=lambda item: item[1][0])
        route += entry
        seeds = {landing: (0, [])}

    if net not in channel.ports:
        return route

    # Keep via room on li that already spans two routing tracks, at the least price
    covered = _port_covered(grid, route + board.fixed[net])
    reserves = [grid.element(("reserve", x, pair + end)) for x, pair in covered for end in (0, 1)]
    reserves = [(price(element, net), index, element) for index, element in enumerate(reserves)]
    reserves = [item for item in reserves if item[0] is not None]
    if reserves:
        route.append(min(reserves)[2])
        return route

    # Add a pin strip over two routing tracks, with via room at one end
    targets = {}
    for slot in range(len(channel.slots)):
        for pair in range(len(channel.port_tracks) - 1):
            for end in (0, 1):
                stub = grid.element(("stub", slot, pair, end))
                span = stub.rects[0][1]
                for track, row in enumerate(channel.tracks):
                    if span.y0 <= row.y0 and row.y1 <= span.y1:
                        targets.setdefault(("li", slot, track), []).append(([stub], pair))
    found = _search(grid, board, price, seeds, net, targets)
    if found is None:
        return None
    return route + found[0]


def route(channel):
    """Route every net of the channel, or raise naming the nets that still clash.

    Nets are routed one by one in left-edge order, each at the least price,
    then ripped up and routed again while any two clash. Each pass raises the
    price of shared and much-fought-over places, so that nets move to other
    tracks, dogleg at free slots, cross in poly under li1, or, last, take a
    met1 jumper where the channel allows jumpers.

    Each port keeps met1 room for a via on its pin strip, which other nets'
    met1 must clear. A channel is first routed with no met1 at all, and only
    where that fails with the jumpers it allows. Where no routing keeps via
    room, the channel is routed again without it, and the result says so in
    `via_room`.
    """
    _check(channel)
    tries = [replace(channel, jumpers=False)] + ([channel] if channel.jumpers else [])
    failures = []
    for via_room in (True, False):
        for attempt in tries:
            try:
                return _negotiate(attempt, via_room)
            except RouteError as error:
                failures.append(error)
    raise failures[-1]


def _negotiate(channel, via_room):
    grid = Grid(channel, via_room)
    board = Board(grid)
    for index, pin in enumerate(channel.pins):
        board.fix(("pin", index), pin.layer, pin.shape, pin.net)
    for index, (layer, rect, net) in enumerate(channel.obstacles):
        board.fix(("obstacle", index), layer, rect, net)

    nets = channel.nets()
    left = {net: min(channel.slots[pin.slot] for pin in channel.pins if pin.net == net) for net in nets}
    order = sorted(nets, key=lambda net: (left[net], net))
    history = defaultdict(int)
    clashing, fewest, since = set(), None, 0
    for count in range(PASSES):
        for net in order:
            board.routes[net] = []
            found = _route_net(grid, board, Pricing(board, history, count + 1), net)

            # Fall back to plain prices where the cheapest ways leave no legal path
            if found is None:
                board.routes[net] = []
                found = _route_net(grid, board, Pricing(board, defaultdict(int), 0), net)
            if found is None:
                raise RouteError(f"no route for {net}: every way meets another net's fixed shapes"
                                 f" or leaves a gap in its own")
            board.routes[net] = found
        clashing, elements = board.conflicts()
        if not clashing:
            return _result(grid, board, count + 1, via_room)
        for key in elements:
            history[key] += 1

        # Give up once the clashes stop falling
        if fewest is None or len(elements) < fewest:
            fewest, since = len(elements), 0
        else:
            since += 1
        if since >= STALL:
            break
    nets = sorted({net for pair in clashing for net in pair})
    raise RouteError(f"channel of {len(channel.tracks)} tracks overflows: "
                     f"{', '.join(nets)} still clash after {count + 1} passes")


def _check(channel):
    if not channel.tracks:
        raise RouteError("channel has no tracks")
    if list(channel.slots) != sorted(set(channel.slots)):
        raise RouteError("channel slots must be distinct and in order")
    for pin in channel.pins:
        if not 0 <= pin.slot < len(channel.slots):
            raise RouteError(f"pin of {pin.net} is on no slot")
        if pin.side not in ("top", "bottom") or pin.layer not in ("li", "poly"):
            raise RouteError(f"pin of {pin.net} has side {pin.side} and layer {pin.layer}")
    single = [net for net in channel.nets()
              if sum(pin.net == net for pin in channel.pins) < 2 and net not in channel.ports]
    if single:
        raise RouteError(f"nets with one pin and no port: {', '.join(single)}")


def _result(grid, board, passes, via_room):
    shapes = Shapes()
    nets = {}
    jumpers = []
    for net in sorted(board.routes):
        seen = set()
        for element in board.routes[net]:
            if element.key in seen:
                continue
            seen.add(element.key)
            for layer, rect in element.rects:
                shapes.add(layer, rect, net)
                nets.setdefault(net, []).append((layer, rect))
                if layer == "met1":
                    jumpers.append((net, rect))
    for npc in _npc(grid, [shape.rect for shape in shapes.on("licon")]):
        shapes.add("npc", npc)
    return Route(nets, shapes, jumpers, passes, via_room)


def _npc(grid, contacts):
    """npc around every poly contact, merged where two would be closer than npc.2."""
    rules = load_rules()
    enclosure, space = nm_rule(rules, "licon.15"), nm_rule(rules, "npc.2")
    boxes = [contact.grow(enclosure) for contact in contacts]
    merged = True
    while merged:
        merged = False
        for first, second in itertools.combinations(range(len(boxes)), 2):
            gap_x, gap_y = _gaps(boxes[first], boxes[second])
            if gap_x < space and gap_y < space:
                boxes[first] = boxes[first].union(boxes[second])
                del boxes[second]
                merged = True
                break
    return boxes
