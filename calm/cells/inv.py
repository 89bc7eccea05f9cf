"""Inverter"""

from ..devices import _r, fet, fet_span, pin_reach, poly_contact
from ..geometry import Rect
from ..template import template
from . import Cell, frame, place, schematic, signal_pin, supply_pins
from .common import expect, only


def span(pull_down, pull_up):
    return max(fet_span("nfet", [pull_down.length], ["VGND", "Y"]), fet_span("pfet", [pull_up.length], ["VPWR", "Y"]))


def draw(shapes, x0, edges, pull_down, pull_up, track=1, input_net="A", output_net="Y"):
    """One inverter from x0 in a cell spanning `edges`, its input on a channel track.

    Returns the input li1 shapes and the output strap, for pins.
    """
    tpl = template()
    lower = fet("nfet", pull_down.width, [pull_down.length], ["VGND", output_net], x0)
    upper = fet("pfet", pull_up.width, [pull_up.length], ["VPWR", output_net], x0)
    shapes.extend(lower.shapes)
    shapes.extend(upper.shapes)

    # Join the gates through the channel
    gate_n, gate_p = lower.gates[0], upper.gates[0]
    narrow = min(gate_n.width, gate_p.width)
    shapes.add("poly", Rect(gate_n.x0, gate_n.y1, gate_n.x0 + narrow, gate_p.y0))

    # Place the input contact left of the gate
    source = lower.straps["VGND"][0]
    top_source = upper.straps["VPWR"][0]
    space = _r("li.3")
    reach = pin_reach(tpl.contact_tracks[track], source.y1 + space, top_source.y0 - space)
    contact = poly_contact(source.x0, track, input_net, edges, li_reach=reach)
    shapes.extend(contact.shapes)

    # Strap sources to the rails
    shapes.add("li", Rect(source.x0, 0, source.x1, source.y1), "VGND")
    shapes.add("li", Rect(top_source.x0, top_source.y0, top_source.x1, tpl.height), "VPWR")

    # Join the drains as the output
    drain_n, drain_p = lower.straps[output_net][0], upper.straps[output_net][0]
    output = Rect(min(drain_n.x0, drain_p.x0), drain_n.y0, max(drain_n.x1, drain_p.x1), drain_p.y1)
    shapes.add("li", output, output_net)
    return contact.li, output


def build(short="inv_1"):
    netlist = schematic(short)
    pull_down = expect(netlist, "nfet", "A", "Y", "VGND")
    pull_up = expect(netlist, "pfet", "A", "Y", "VPWR")
    only(netlist, [pull_down, pull_up])

    width, x0 = place(span(pull_down, pull_up))
    shapes = frame(width)
    input_li, output_li = draw(shapes, x0, (0, width), pull_down, pull_up)

    pins = supply_pins(shapes, width)
    pins["A"] = signal_pin(shapes, "A", "INPUT", *input_li)
    pins["Y"] = signal_pin(shapes, "Y", "OUTPUT", output_li)
    return Cell(short, width, shapes, pins, netlist.ports, {"Y": "!A"})
