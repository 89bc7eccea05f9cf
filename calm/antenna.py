"""Pin antenna areas"""

import re
from dataclasses import dataclass

CONDUCTORS = ("poly", "li", "met1", "met2")
CUTS = {"licon": ("li", ("poly", "diff")), "mcon": ("li", ("met1",)), "via": ("met1", ("met2",))}
ELEMENT = re.compile(r"^[xm]", re.IGNORECASE)


class AntennaError(ValueError):
    pass


@dataclass(frozen=True)
class PinArea:
    gate: float
    diff: float


def _touch(a, b):
    """Rectangles that overlap or share an edge of some length."""
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


class _Groups:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def _tiles(diff, poly):
    """Split diffusion by poly into channel tiles and source-drain regions."""
    xs = sorted({value for rect in diff + poly for value in (rect.x0, rect.x1)})
    ys = sorted({value for rect in diff + poly for value in (rect.y0, rect.y1)})
    channel = {}
    free = {}
    for i, (x0, x1) in enumerate(zip(xs, xs[1:])):
        for j, (y0, y1) in enumerate(zip(ys, ys[1:])):
            inside = [rect for rect in diff if rect.x0 <= x0 and x1 <= rect.x1 and rect.y0 <= y0 and y1 <= rect.y1]
            if not inside:
                continue
            over = [index for index, rect in enumerate(poly)
                    if rect.x0 <= x0 and x1 <= rect.x1 and rect.y0 <= y0 and y1 <= rect.y1]
            area = (x1 - x0) * (y1 - y0)
            if over:
                channel[(i, j)] = (over, area)
            else:
                free[(i, j)] = (x0, y0, x1, y1, area)

    # Join source-drain tiles that share an edge
    regions = _Groups()
    for i, j in free:
        regions.find((i, j))
        for neighbour in ((i + 1, j), (i, j + 1)):
            if neighbour in free:
                regions.join((i, j), neighbour)
    return channel, free, regions


def areas(cell):
    """Gate and diffusion area in um2 that each signal pin reaches through its own wiring."""
    shapes = {}
    for shape in cell.shapes.items:
        shapes.setdefault(shape.layer, []).append(shape.rect)
    diff = shapes.get("diff", [])
    poly = shapes.get("poly", [])
    channel, free, regions = _tiles(diff, poly)

    # Join touching shapes of one layer
    nodes = _Groups()
    for layer in CONDUCTORS:
        rects = shapes.get(layer, [])
        for index, rect in enumerate(rects):
            nodes.find((layer, index))
            for other in range(index):
                if _touch(rect, rects[other]):
                    nodes.join((layer, index), (layer, other))

    # Join layers through contacts
    for cut, (upper, lowers) in CUTS.items():
        for rect in shapes.get(cut, []):
            above = [index for index, other in enumerate(shapes.get(upper, [])) if other.overlaps(rect)]
            below = [(layer, index) for layer in lowers if layer != "diff"
                     for index, other in enumerate(shapes.get(layer, [])) if other.overlaps(rect)]
            if "diff" in lowers:
                below += [("diff", regions.find(tile)) for tile, (x0, y0, x1, y1, _) in free.items()
                          if x0 < rect.x1 and rect.x0 < x1 and y0 < rect.y1 and rect.y0 < y1]
            for index in above:
                for node in below:
                    nodes.join((upper, index), node)

    # Sum gate and diffusion area by net
    gate = {}
    for over, area in channel.values():
        root = nodes.find(("poly", over[0]))
        gate[root] = gate.get(root, 0) + area
    drain = {}
    for tile, (_, _, _, _, area) in free.items():
        root = nodes.find(("diff", regions.find(tile)))
        drain[root] = drain.get(root, 0) + area

    # Find each signal pin's net
    result = {}
    owner = {}
    for name, pin in sorted(cell.pins.items()):
        if pin.use != "SIGNAL":
            continue
        roots = {nodes.find((layer, index)) for layer, rect in pin.shapes
                 for index, other in enumerate(shapes.get(layer, [])) if other.overlaps(rect)}
        if len(roots) != 1:
            raise AntennaError(f"{cell.name}: pin {name} lies on {len(roots)} drawn nets, not one")
        root = roots.pop()
        if root in owner:
            raise AntennaError(f"{cell.name}: pins {owner[root]} and {name} are one drawn net")
        owner[root] = name
        area = PinArea(gate.get(root, 0) / 1e6, drain.get(root, 0) / 1e6)
        if pin.direction == "INPUT" and not area.gate and not area.diff:
            raise AntennaError(f"{cell.name}: input {name} reaches no gate and no diffusion")
        if pin.direction == "OUTPUT" and not area.diff:
            raise AntennaError(f"{cell.name}: output {name} reaches no diffusion")
        result[name] = area
    return result


def lef_lines(direction, area):
    """The kit's antenna statements for one pin."""
    lines = []
    if direction == "INPUT" and area.gate:
        lines.append(f"    ANTENNAGATEAREA {area.gate:.6f} ;")
    if area.diff:
        lines.append(f"    ANTENNADIFFAREA {area.diff:.6f} ;")
    return lines


def netlist_areas(text, ports):
    """Gate area (W x L) and diffusion area (AD, AS) on each port of an extracted netlist, in um2."""
    found = {port: [0.0, 0.0] for port in ports}
    devices = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(("*", ".", "C", "c", "R", "r", "+")):
            continue
        if not ELEMENT.match(line):
            raise AntennaError(f"line {number}: not a device: {line.strip()[:60]}")
        words = line.split()
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise AntennaError(f"line {number}: unread value {word}") from None
        missing = [key for key in ("w", "l", "ad", "as") if key not in values]
        if len(words) < 6 or missing:
            raise AntennaError(f"line {number}: device without {', '.join(missing) or 'four terminals'}")
        drain, gate, source = words[1], words[2], words[3]
        if gate in found:
            found[gate][0] += values["w"] * values["l"]
        if drain in found:
            found[drain][1] += values["ad"]
        if source in found:
            found[source][1] += values["as"]
        devices += 1
    if not devices:
        raise AntennaError("the netlist holds no device")
    return {port: PinArea(*figures) for port, figures in found.items()}
