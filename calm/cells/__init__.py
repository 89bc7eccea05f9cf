"""Cell registry"""

from dataclasses import dataclass, field
from pathlib import Path

from ..geometry import Rect, Shapes
from ..models import ModelError, check_size
from ..schematic import load
from ..template import LIBRARY, full_name, template

ROOT = Path(__file__).resolve().parents[2]


class CellError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)


@dataclass
class Cell:
    short: str
    width: int
    shapes: Shapes
    pins: dict
    ports: list
    function: dict
    lef_class: str = "CORE"
    three_state: dict = field(default_factory=dict)
    library: str = LIBRARY

    @property
    def name(self):
        return f"{self.library}__{self.short}"


def schematic(short):
    """Read a cell's schematic and refuse a size with no model bin."""
    netlist = load(ROOT / "cells" / f"{full_name(short)}.spice")
    for device in netlist.devices:
        try:
            check_size(device.model, device.width / 1000, device.length / 1000)
        except ModelError as error:
            raise CellError(f"{netlist.name}: {device.name}: {error}") from None
    return netlist


def frame(width, reversed_implants=False):
    """Rails, wells, implants, hvtp and boundary of one cell."""
    from ..devices import rails

    tpl = template()
    if width % tpl.site_width:
        raise CellError(f"cell width {width} nm is not a whole number of sites")
    shapes = rails(width)
    over = tpl.implant_overhang
    shapes.add("standardc", Rect(0, 0, width, tpl.height))
    shapes.add("nwell", Rect(-over, tpl.nwell_bottom, width + over, tpl.height + over))
    shapes.add("hvtp", Rect(0, tpl.hvtp_bottom, width, tpl.height))
    if not reversed_implants:
        shapes.add("nsdm", Rect(0, -over, width, tpl.nsdm_top))
        shapes.add("psdm", Rect(0, tpl.psdm_bottom, width, tpl.height + over))
    return shapes


def supply_pins(cell_shapes, width, wells=True):
    """VPWR and VGND pins on the met1 rails, with well labels."""
    tpl = template()
    half = tpl.rail_width // 2
    pins = {
        "VGND": Pin("VGND", "INOUT", "GROUND", [("met1", Rect(0, -half, width, half))]),
        "VPWR": Pin("VPWR", "INOUT", "POWER", [("met1", Rect(0, tpl.height - half, width, tpl.height + half))]),
    }
    middle = tpl.site_width // 2
    cell_shapes.label("met1.label", "VGND", middle, 0)
    cell_shapes.label("met1.label", "VPWR", middle, tpl.height)
    if wells:
        cell_shapes.label("nwell.label", "VPB", middle, tpl.height)
        cell_shapes.label("pwell.label", "VNB", middle, 0)
    return pins


def signal_pin(cell_shapes, name, direction, *rects):
    """Signal pin on li1, labelled at the centre of its tallest shape."""
    tallest = max(rects, key=lambda rect: rect.height)
    x, y = (tallest.x0 + tallest.x1) // 10 * 5, (tallest.y0 + tallest.y1) // 10 * 5
    cell_shapes.label("li.label", name, x, y)
    return Pin(name, direction, "SIGNAL", [("li", rect) for rect in rects])


def place(span):
    """Cell width and left diffusion edge for a centred span of diffusion."""
    from ..devices import _r

    tpl = template()
    half_space = (_r("diff/tap.3") + 1) // 2
    width = tpl.sites(span + 2 * half_space) * tpl.site_width
    x0 = (width - span) // 2 // 5 * 5
    if x0 < half_space or width - x0 - span < half_space:
        width += tpl.site_width
        x0 = (width - span) // 2 // 5 * 5
    return width, x0


def builders():
    from . import conb, einvp, inv, mux, tap
    return {"inv_1": inv.build, "conb_1": conb.build, "einvp_1": einvp.build, "mux2_1": mux.build,
            "tapvpwrvgnd_1": tap.build}


def build(short):
    table = builders()
    if short not in table:
        raise CellError(f"no cell '{short}': CALM has {', '.join(sorted(table))}")
    return table[short]()
