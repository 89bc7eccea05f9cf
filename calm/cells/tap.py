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
    over = tpl.implant_overhang

    # Reverse the implant split under the taps
    shapes = frame(width, reversed_implants=True)
    substrate = tap("ptap", x0, over + _r("psd.5a"), tpl.n_band[1], "VGND", implant_x=(0, width))
    # Keep the tap's nsdm one nsdm.1 above the neighbours' nsdm
    bottom = tpl.nsdm_top + _r("nsdm.1") + _r("nsd.5a")
    well = tap("ntap", x0, bottom, tpl.height - over - _r("nsd.5a"), "VPWR", implant_x=(0, width))
    if well.diffusion.y0 - tpl.nwell_bottom < _r("diff/tap.10"):
        raise CellError("n-well does not enclose the N tap by diff/tap.10")
    shapes.extend(substrate.shapes)
    shapes.extend(well.shapes)

    # Strap taps to the rails
    shapes.add("li", Rect(substrate.li.x0, 0, substrate.li.x1, substrate.li.y1), "VGND")
    shapes.add("li", Rect(well.li.x0, well.li.y0, well.li.x1, tpl.height), "VPWR")

    pins = supply_pins(shapes, width, wells=False)
    return Cell(short, width, shapes, pins, netlist.ports, {}, lef_class="CORE WELLTAP")
