"""Well and substrate tap"""

from ..devices import _r, tap
from ..geometry import Rect
from ..template import template
from . import Cell, CellError, frame, schematic, supply_pins


def build(short="tapvpwrvgnd_1"):
    tpl = template()
    netlist = schematic(short)
    if netlist.devices:
        raise CellError(f"{netlist.name}: a tap cell has no devices")
    width = tpl.site_width
    x0 = (width - _r("licon.1")) // 2

    # Reverse the implant split under the taps
    shapes = frame(width, reversed_implants=True)
    substrate = tap("ptap", x0, *tpl.ptap, "VGND", implant_x=(0, width))
    well = tap("ntap", x0, *tpl.ntap, "VPWR", implant_x=(0, width))
    shapes.extend(substrate.shapes)
    shapes.extend(well.shapes)

    # Strap taps to the rails
    shapes.add("li", Rect(substrate.li.x0, 0, substrate.li.x1, substrate.li.y1), "VGND")
    shapes.add("li", Rect(well.li.x0, well.li.y0, well.li.x1, tpl.height), "VPWR")

    pins = supply_pins(shapes, width, wells=False)
    return Cell(short, width, shapes, pins, netlist.ports, {}, lef_class="CORE WELLTAP")
