"""Inverter with psdm near its input contact"""

from calm.cells import Cell, frame, inv, place, schematic, signal_pin, supply_pins
from calm.cells.common import expect
from calm.geometry import Rect
from calm.template import template

TOP_TRACK = 2


def build(gap):
    """inv_1 with its input contact on the top track and psdm `gap` nm above it."""
    netlist = schematic("inv_1")
    pull_down = expect(netlist, "nfet", "A", "Y", "VGND")
    pull_up = expect(netlist, "pfet", "A", "Y", "VPWR")
    width, x0 = place(inv.span(pull_down, pull_up))
    shapes = frame(width)
    input_li, output_li = inv.draw(shapes, x0, (0, width), pull_down, pull_up, TOP_TRACK)

    # Move the bottom of psdm to the asked gap
    contact_top = template().contact_tracks[TOP_TRACK][1]
    (implant,) = shapes.on("psdm")
    implant.rect = Rect(implant.rect.x0, contact_top + gap, implant.rect.x1, implant.rect.y1)
    print(f"psdm case: contact top at y = {contact_top} nm, psdm from y = {contact_top + gap} nm")

    pins = supply_pins(shapes, width)
    pins["A"] = signal_pin(shapes, "A", "INPUT", *input_li)
    pins["Y"] = signal_pin(shapes, "Y", "OUTPUT", output_li)
    return Cell("inv_1", width, shapes, pins, netlist.ports, {"Y": "!A"})
