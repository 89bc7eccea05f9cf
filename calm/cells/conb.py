"""Tie cell"""

from ..devices import fet, fet_span, poly_contact
from ..geometry import Rect
from ..template import template
from . import Cell, frame, place, schematic, signal_pin, supply_pins
from .common import expect, only


def build(short="conb_1"):
    tpl = template()
    netlist = schematic(short)
    pull_down = expect(netlist, "nfet", "HI", "LO", "VGND")
    pull_up = expect(netlist, "pfet", "LO", "HI", "VPWR")
    only(netlist, [pull_down, pull_up])

    span = max(fet_span("nfet", [pull_down.length], ["LO", "VGND"]), fet_span("pfet", [pull_up.length], ["VPWR", "HI"]))
    width, x0 = place(span)

    shapes = frame(width)
    lower = fet("nfet", pull_down.width, [pull_down.length], ["LO", "VGND"], x0)
    upper = fet("pfet", pull_up.width, [pull_up.length], ["VPWR", "HI"], x0)
    shapes.extend(lower.shapes)
    shapes.extend(upper.shapes)
    gate_n, gate_p = lower.gates[0], upper.gates[0]

    # Take HI down to the pull-down gate on the lowest track
    high_drain = upper.straps["HI"][0]
    high_contact = poly_contact(high_drain.x0, 0, "HI", (0, width))
    shapes.extend(high_contact.shapes)
    pad = high_contact.pad
    shapes.add("poly", Rect(gate_n.x0, gate_n.y1, gate_n.x1, pad.y1))
    shapes.add("poly", Rect(gate_n.x0, pad.y0, pad.x1, pad.y1))

    # Take LO up to the pull-up gate on the highest track
    low_drain = lower.straps["LO"][0]
    low_contact = poly_contact(low_drain.x0, 2, "LO", (0, width))
    shapes.extend(low_contact.shapes)
    pad = low_contact.pad
    shapes.add("poly", Rect(gate_p.x0, pad.y0, gate_p.x1, gate_p.y0))
    shapes.add("poly", Rect(pad.x0, pad.y0, gate_p.x1, pad.y1))

    # Strap sources to the rails
    ground = lower.straps["VGND"][0]
    shapes.add("li", Rect(ground.x0, 0, ground.x1, ground.y1), "VGND")
    power = upper.straps["VPWR"][0]
    shapes.add("li", Rect(power.x0, power.y0, power.x1, tpl.height), "VPWR")

    # Run each output to its contact
    high = Rect(high_drain.x0, high_contact.licon.y0, high_drain.x1, high_drain.y1)
    low = Rect(low_drain.x0, low_drain.y0, low_drain.x1, low_contact.licon.y1)
    shapes.add("li", high, "HI")
    shapes.add("li", low, "LO")

    pins = supply_pins(shapes, width)
    pins["HI"] = signal_pin(shapes, "HI", "OUTPUT", high, *high_contact.li)
    pins["LO"] = signal_pin(shapes, "LO", "OUTPUT", low, *low_contact.li)
    return Cell(short, width, shapes, pins, netlist.ports, {"HI": "1", "LO": "0"})
