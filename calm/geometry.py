"""Layout shapes in nanometres"""

from dataclasses import dataclass, field

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "hvtp": (78, 44),
    "standardc": (81, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}


def nm(value_um):
    return int(round(value_um * 1000))


def um(value_nm):
    return value_nm / 1000


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str | None = None


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Shapes:
    items: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, rect, net=None):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.items.append(Shape(layer, rect, net))
        return rect

    def extend(self, other):
        self.items.extend(other.items)
        self.labels.extend(other.labels)

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def on(self, layer):
        return [shape for shape in self.items if shape.layer == layer]
