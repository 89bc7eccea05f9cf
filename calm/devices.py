"""Device primitives"""

from dataclasses import dataclass, field

from .geometry import Rect, Shapes, nm
from .rules import load_rules
from .template import template


MAGIC_TYPES = {"nfet": "nfet", "pfet": "pfethvt"}
GRID = 5


class DrawError(ValueError):
    pass


def _r(name, of=None):
    rules = load_rules()
    return nm(rules.value(name, of=of) if of else rules[name])


def contact_column(x0, y0, y1, end_enclosure=None):
    """Licon squares in a column from x0, inside y0..y1 less the end enclosure."""
    size, space = _r("licon.1"), _r("licon.2")
    enclosure = _r("licon.5c") if end_enclosure is None else end_enclosure
    room = y1 - y0 - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise DrawError(f"no room for a contact in {y1 - y0} nm of diffusion")
    used = count * size + (count - 1) * space
    start = y0 + enclosure + (room - used) // 2 // GRID * GRID
    return [Rect(x0, start + k * (size + space), x0 + size, start + k * (size + space) + size)
            for k in range(count)]


def li_over(contacts):
    """li1 strap over a contact column, li.5 past both ends."""
    extension = _r("li.5")
    top = max(c.y1 for c in contacts)
    bottom = min(c.y0 for c in contacts)
    return Rect(contacts[0].x0, bottom - extension, contacts[0].x1, top + extension)


@dataclass
class Fet:
    kind: str
    diffusion: Rect
    gates: list
    contacts: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)
    shapes: Shapes = field(default_factory=Shapes)


def fet(kind, width, lengths, regions, x0):
    """Fingered FET hugging the rail side of its band.

    `regions` names the diffusion nets left to right (one more than the
    gates); a name of None leaves that region uncontacted, which only a
    series stack between two gates may do.
    """
    tpl = template()
    if len(regions) != len(lengths) + 1:
        raise DrawError("a FET needs one diffusion region more than gates")
    if kind not in MAGIC_TYPES:
        raise DrawError(f"unknown device kind {kind}")
    if kind == "nfet":
        y0, y1 = tpl.n_band[0], tpl.n_band[0] + width
        if y1 > tpl.n_band[1]:
            raise DrawError(f"nfet width {width} nm is over the N band")
    else:
        y0, y1 = tpl.p_band[1] - width, tpl.p_band[1]
        if y0 < tpl.p_band[0]:
            raise DrawError(f"pfet width {width} nm is over the P band")
    if width < _r("diff/tap.1"):
        raise DrawError(f"width {width} nm is under diff/tap.1")
    for length in lengths:
        if length < _r("poly.1a"):
            raise DrawError(f"gate length {length} nm is under poly.1a")

    device = MAGIC_TYPES[kind]
    contact, to_gate, end = _r("licon.1"), _r("licon.11", of=device), _r("licon.5a")
    drawing = Fet(kind, None, [])
    cursor = x0
    for index, net in enumerate(regions):
        first, last = index == 0, index == len(regions) - 1
        if net is None:
            if first or last:
                raise DrawError("an end of a FET must be contacted")
            cursor += _r("poly.2")
        else:
            cursor += end if first else to_gate
            column = contact_column(cursor, y0, y1)
            drawing.contacts.setdefault(net, []).append(column)
            strap = li_over(column)
            drawing.straps.setdefault(net, []).append(strap)
            drawing.shapes.add("licon", column[0])
            for square in column[1:]:
                drawing.shapes.add("licon", square)
            drawing.shapes.add("li", strap, net)
            cursor += contact + (end if last else to_gate)
        if not last:
            length = lengths[index]
            overhang = _r("poly.8", of=device)
            gate = Rect(cursor, y0 - overhang, cursor + length, y1 + overhang)
            drawing.gates.append(gate)
            cursor += length

    # Check source and drain overhang
    drawing.diffusion = Rect(x0, y0, cursor, y1)
    for gate in drawing.gates:
        if gate.x0 - x0 < _r("poly.7") or cursor - gate.x1 < _r("poly.7"):
            raise DrawError("diffusion overhang of a gate is under poly.7")
    drawing.shapes.add("diff", drawing.diffusion)
    for gate in drawing.gates:
        drawing.shapes.add("poly", gate)
    return drawing


def fet_span(kind, lengths, regions):
    """Width of a FET's diffusion, for placing before drawing."""
    contact, to_gate, end = _r("licon.1"), _r("licon.11", of=MAGIC_TYPES[kind]), _r("licon.5a")
    span = 0
    for index, net in enumerate(regions):
        first, last = index == 0, index == len(regions) - 1
        if net is None:
            span += _r("poly.2")
        else:
            span += (end if first else to_gate) + contact + (end if last else to_gate)
        if not last:
            span += lengths[index]
    return span


@dataclass
class PolyContact:
    licon: Rect
    pad: Rect
    npc: Rect
    li: list
    shapes: Shapes


def poly_contact(x0, track, net, edges, li_reach=None):
    """Poly contact on a channel track, with its pad, npc and li1.

    The licon's left edge is at x0. The li1 pad takes its li.5 overlap
    sideways, so that it stays clear of diffusion straps above and below.
    `li_reach` adds a contact-wide li1 strip over (y0, y1), for a pin that
    spans two routing tracks. `edges` are the cell's left and right edges,
    past which a tap cell's psdm may lie.
    """
    tpl = template()
    if not 0 <= track < len(tpl.contact_tracks):
        raise DrawError(f"no contact track {track}")
    y0, y1 = tpl.contact_tracks[track]
    size = _r("licon.1")
    licon = Rect(x0, y0, x0 + size, y1)
    pad = licon.grow(_r("licon.8a"), _r("licon.8"))
    npc = licon.grow(_r("licon.15"))
    check_poly_contact(licon, edges)
    li = [licon.grow(_r("li.5"), 0)]
    if li_reach is not None:
        li.append(Rect(licon.x0, min(li_reach[0], licon.y0), licon.x1, max(li_reach[1], licon.y1)))
    shapes = Shapes()
    shapes.add("licon", licon)
    shapes.add("poly", pad)
    shapes.add("npc", npc)
    for rect in li:
        shapes.add("li", rect, net)
    return PolyContact(licon, pad, npc, li, shapes)


def pin_reach(contact_y, low, high):
    """Two routing tracks for a pin strip, inside low..high, nearest the contact."""
    tpl = template()
    half = _r("mcon.1") // 2
    middle = (contact_y[0] + contact_y[1]) // 2
    choices = []
    for j in range(len(tpl.pin_tracks) - 1):
        y0, y1 = tpl.pin_tracks[j] - half, tpl.pin_tracks[j + 1] + half
        y0, y1 = min(y0, contact_y[0]), max(y1, contact_y[1])
        if y0 >= low and y1 <= high:
            centre = (tpl.pin_tracks[j] + tpl.pin_tracks[j + 1]) // 2
            choices.append((abs(centre - middle), j, (y0, y1)))
    if not choices:
        raise DrawError(f"no two routing tracks fit a pin between {low} and {high} nm")
    return min(choices)[2]


def check_poly_contact(licon, edges):
    """Refuse a poly contact near diffusion, drawn psdm or a neighbouring tap's psdm."""
    tpl = template()
    if licon.y0 - tpl.n_band[1] < _r("licon.14") or tpl.p_band[0] - licon.y1 < _r("licon.14"):
        raise DrawError(f"poly contact {licon} is within licon.14 of a diffusion band")
    if tpl.psdm_bottom - licon.y1 < _r("licon.9"):
        raise DrawError(f"poly contact {licon} is within licon.9 of psdm")
    top = tpl.ptap[1] + _r("psd.5a")
    for implant in (Rect(edges[0] - tpl.site_width, tpl.implant_overhang, edges[0], top),
                    Rect(edges[1], tpl.implant_overhang, edges[1] + tpl.site_width, top)):
        if licon.distance(implant) < _r("licon.9"):
            raise DrawError(f"poly contact {licon} is within licon.9 of a neighbouring tap's psdm")


@dataclass
class Tap:
    diffusion: Rect
    implant: Rect
    contacts: list
    li: Rect
    shapes: Shapes


def tap(kind, x0, y0, y1, net, implant_x=None):
    """Well or substrate tap: one contact column, implant around it.

    `implant_x` stretches the implant across (x0, x1), so that it merges
    with a neighbouring tap's.
    """
    size = _r("licon.1")
    diffusion = Rect(x0, y0, x0 + size, y1)
    contacts = contact_column(x0, y0, y1, end_enclosure=_r("licon.7"))
    implant_layer = "psdm" if kind == "ptap" else "nsdm"
    enclosure = _r("psd.5a") if kind == "ptap" else _r("nsd.5a")
    implant = diffusion.grow(enclosure)
    if implant_x is not None:
        if implant_x[0] > implant.x0 or implant_x[1] < implant.x1:
            raise DrawError("tap implant span does not enclose the tap")
        implant = Rect(implant_x[0], implant.y0, implant_x[1], implant.y1)
    shapes = Shapes()
    shapes.add("tap", diffusion)
    for square in contacts:
        shapes.add("licon", square)
    li = li_over(contacts)
    shapes.add("li", li, net)
    shapes.add(implant_layer, implant)
    return Tap(diffusion, implant, contacts, li, shapes)


def via_stack(x0, y0, net, top="met1"):
    """mcon with its met1 pad, and a via1 to met2 when asked."""
    size = _r("mcon.1")
    mcon = Rect(x0, y0, x0 + size, y0 + size)
    shapes = Shapes()
    shapes.add("mcon", mcon)
    shapes.add("met1", mcon.grow(_r("met1.5"), _r("met1.4")), net)
    if top == "met2":
        via_size = _r("via.1a")
        centre_x, centre_y = x0 + size // 2, y0 + size // 2
        via = Rect(centre_x - via_size // 2, centre_y - via_size // 2,
                   centre_x - via_size // 2 + via_size, centre_y - via_size // 2 + via_size)
        shapes.add("via", via)
        shapes.add("met1", via.grow(_r("via.5a"), _r("via.4a")), net)
        shapes.add("met2", via.grow(_r("met2.5"), _r("met2.4")), net)
    elif top != "met1":
        raise DrawError(f"via stack to {top} is not drawn")
    return shapes


def rails(width):
    """VGND and VPWR rails: met1 over li1 with a row of mcon."""
    tpl = template()
    shapes = Shapes()
    size, pitch = _r("mcon.1"), tpl.site_width
    for net, centre in (("VGND", 0), ("VPWR", tpl.height)):
        shapes.add("met1", Rect(0, centre - tpl.rail_width // 2, width, centre + tpl.rail_width // 2), net)
        shapes.add("li", Rect(0, centre - tpl.li_rail_width // 2, width, centre + tpl.li_rail_width // 2), net)
        for site in range(width // pitch):
            x = site * pitch + (pitch - size) // 2
            shapes.add("mcon", Rect(x, centre - size // 2, x + size, centre - size // 2 + size))
    return shapes
