"""Channel router tests"""

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from calm.cells import CellError, einvp, mux, rows, schematic
from calm.geometry import Rect, Shapes, nm
from calm.router import Channel, Pin, Route, RouteError, Track, route
from calm.rules import load_rules
from calm.schematic import load
from calm.template import template

MUX4 = Path(__file__).parent / "cases" / "router" / "calm_case__mux4_1.spice"
SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}
SPACING = {"li": "li.3", "poly": "poly.2", "met1": "met1.2", "licon": "licon.2", "mcon": "mcon.2"}
PITCH = 340


def routing_tracks():
    """met1 track heights across the cell, y = 0.17 + 0.34 j."""
    return [PITCH // 2 + PITCH * j for j in range(template().height // PITCH)]


def ports(netlist):
    return [name for name in netlist.ports if name not in SUPPLIES]


def channel_of(netlist, module, order, room):
    _, _, channel, _ = rows.lay_out(module.arrange(netlist, order), ports(netlist), room)
    return channel


def gaps(a, b):
    return max(b.x0 - a.x1, a.x0 - b.x1), max(b.y0 - a.y1, a.y0 - b.y1)


def touch(a, b):
    gap_x, gap_y = gaps(a, b)
    return gap_x <= 0 and gap_y <= 0


def misses(channel, result):
    """Spacing between nets, and pins left apart, in a routed channel."""
    rules = load_rules()
    found = []
    shapes = [(shape.layer, shape.rect, shape.net) for shape in result.shapes.items if shape.layer != "npc"]
    shapes += [(pin.layer, pin.shape, pin.net) for pin in channel.pins]
    shapes += list(channel.obstacles)

    # Check spacing between different nets
    for index, (layer, rect, net) in enumerate(shapes):
        space = nm(rules[SPACING[layer]])
        for other_layer, other, other_net in shapes[index + 1:]:
            if other_layer == layer and other_net != net:
                gap_x, gap_y = gaps(rect, other)
                if gap_x < space and gap_y < space:
                    found.append(f"{layer} of {net} and {other_net} {max(gap_x, gap_y)} nm apart")

    # Close each net's shapes by half the spacing, which fills any notch
    groups = {}
    for layer, rect, net in shapes:
        if layer in ("li", "poly", "met1"):
            groups.setdefault((layer, net), []).append(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)))
    for (layer, net), polygons in sorted(groups.items()):
        half = nm(rules[SPACING[layer]]) / 2 - 0.5
        merged = gdstk.boolean(polygons, [], "or")
        closed = gdstk.offset(gdstk.offset(merged, half, join="miter"), -half, join="miter")
        for polygon in gdstk.boolean(closed, merged, "not"):
            if polygon.area() > 1:
                (x0, y0), _ = polygon.bounding_box()
                found.append(f"{layer} of {net} has a notch at ({x0:.0f}, {y0:.0f})")

    # Join touching shapes, and contacts to the layers they join
    joins = {"licon": ("li", "poly"), "mcon": ("li", "met1")}
    parent = list(range(len(shapes)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for first, (layer, rect, net) in enumerate(shapes):
        for second, (other_layer, other, other_net) in enumerate(shapes):
            same_layer = other_layer == layer
            joined = other_layer in joins.get(layer, ())
            if (same_layer or joined) and net == other_net and touch(rect, other):
                parent[root(first)] = root(second)
    for net in channel.nets():
        groups = {root(index) for index, (layer, rect, owner) in enumerate(shapes) if owner == net}
        if len(groups) > 1:
            found.append(f"{net} is in {len(groups)} pieces")

    # Keep contacts off tracks that take none
    for track in channel.tracks:
        if not track.contacts:
            found += [f"contact on track at {track.y0}" for shape in result.shapes.on("licon")
                      if shape.rect.y0 >= track.y0 and shape.rect.y1 <= track.y1]

    # Give every port a pin strip
    found += [f"{net} has no li over two routing tracks" for net in channel.ports if not strips(channel, result, net)]
    return found


def strips(channel, result, net):
    """Places (x, low, high) where the net's li holds an mcon on two neighbouring routing tracks."""
    half = nm(load_rules()["mcon.1"]) // 2
    li = [shape.rect for shape in result.shapes.items if shape.layer == "li" and shape.net == net]
    li += [pin.shape for pin in channel.pins if pin.layer == "li" and pin.net == net]
    li += [rect for layer, rect, owner in channel.obstacles if layer == "li" and owner == net]
    merged = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in li], [], "or")
    tracks = routing_tracks()
    found = []
    for x in sorted({(rect.x0 + rect.x1) // 2 for rect in li}):
        for low, high in zip(tracks, tracks[1:]):
            column = gdstk.rectangle((x - half, low - half), (x + half, high + half))
            if sum(polygon.area() for polygon in gdstk.boolean(column, merged, "not")) < 1:
                found.append((x, low, high))
    return found


def via_room(channel, result, net):
    """Strip ends (x, y) where a via's met1 keeps met1.2 from every other net's met1."""
    rules = load_rules()
    half = nm(rules["mcon.1"]) // 2
    wide, tall, space = half + nm(rules["met1.5"]), half + nm(rules["met1.4"]), nm(rules["met1.2"])
    others = [shape.rect for shape in result.shapes.items if shape.layer == "met1" and shape.net != net]
    others += [rect for layer, rect, owner in channel.obstacles if layer == "met1" and owner != net]
    room = set()
    for x, low, high in strips(channel, result, net):
        for y in (low, high):
            pad = Rect(x - wide, y - tall, x + wide, y + tall)
            if all(max(gaps(pad, other)) >= space for other in others):
                room.add((x, y))
    return sorted(room)


def routed(channel):
    result = route(channel)
    found = misses(channel, result)
    jumpers = sorted({net for net, _ in result.jumpers})
    print(f"{result.passes} passes, met1 jumpers on {jumpers}, {len(found)} misses")
    return result, found


# Release 1 cells

BUILT = mux.ORDER
UNROUTED = [pytest.mark.miss, pytest.mark.xfail(reason="listed miss: in 11 sites the router leaves A1 and M"
                                                " clashing in mux2_1's order select-left-0", strict=False,
                                                raises=RouteError)]
NO_ROOM = [pytest.mark.miss, pytest.mark.xfail(reason="listed miss: in 11 sites only mux2_1's built order keeps"
                                               " via room on every port", strict=False,
                                               raises=(RouteError, AssertionError))]


def mux2_1_orders():
    return [pytest.param(order, marks=UNROUTED if order == "select-left-0" else ())
            for order in mux.orders(schematic("mux2_1"))]


@pytest.mark.parametrize("order", mux2_1_orders())
def test_mux2_1_routes_in_every_order(order):
    channel = channel_of(schematic("mux2_1"), mux, order, "min")
    _, found = routed(channel)
    assert found == []


@pytest.mark.parametrize("order", einvp.ORDERS)
def test_einvp_1_routes_in_every_order(order):
    channel = replace(channel_of(schematic("einvp_1"), einvp, order, "min"), jumpers=False)
    result, found = routed(channel)
    assert found == [] and result.jumpers == []


def test_mux2_1_takes_met1_only_where_the_router_finds_no_way_without_it():
    channel = channel_of(schematic("mux2_1"), mux, BUILT, "min")
    with pytest.raises(RouteError, match="S, S_B|S_B, S|M, S|S, S_B") as error:
        route(replace(channel, jumpers=False))
    result, found = routed(channel)
    taken = sorted({net for net, _ in result.jumpers})
    print(f"without met1: {error.value}; with it: jumpers on {taken}")
    assert found == [] and taken == ["M", "S_B"]


@pytest.mark.miss
@pytest.mark.xfail(reason="listed miss: in 10 sites mux2_1 routes only with a jumper on the pin A0", strict=False,
                   raises=(RouteError, AssertionError))
def test_mux2_1_routes_in_10_sites():
    # Draw at the smallest rooms that routed in 10 sites when ports could jump
    islands = mux.arrange(schematic("mux2_1"), "select-left-0")
    islands = [replace(islands[0], room=None), replace(islands[1], room={2: "li"}), islands[2]]
    width, _, channel, _ = rows.lay_out(islands, ports(schematic("mux2_1")))
    print(f"mux2_1 at {width // template().site_width} sites")
    assert width // template().site_width == 10
    result, found = routed(channel)
    assert found == [] and result.via_room


@pytest.mark.parametrize("jumpers, net, expected", [(True, "M", True), (True, "A0", False), (False, "M", False)])
def test_a_port_never_takes_a_jumper(jumpers, net, expected):
    import calm.router as router

    channel = replace(channel_of(schematic("mux2_1"), mux, BUILT, "min"), jumpers=jumpers)
    assert router.Grid(channel).jumps(net) is expected


@pytest.mark.miss
@pytest.mark.xfail(reason="listed miss: mux4_1's selects still clash in its channel", strict=False,
                   raises=(RouteError, AssertionError))
@pytest.mark.parametrize("order", mux.orders(load(MUX4)))
def test_mux4_1_routes_in_every_order(order):
    channel = channel_of(load(MUX4), mux, order, "min")
    _, found = routed(channel)
    assert found == []


def test_channel_one_track_too_small_raises():
    channel = channel_of(schematic("mux2_1"), mux, BUILT, "min")
    small = replace(channel, tracks=channel.tracks[:2])
    with pytest.raises(RouteError, match="channel of 2 tracks overflows|no route for") as error:
        route(small)
    named = [net for net in channel.nets() if net in str(error.value)]
    print(error.value)
    assert named


def test_track_without_contacts_takes_none():
    channel = channel_of(schematic("einvp_1"), einvp, "stack-enable", "min")
    middle = replace(channel.tracks[1], contacts=False)
    bare = replace(channel, tracks=(channel.tracks[0], middle, channel.tracks[2]))
    _, found = routed(bare)
    assert found == []


# Met1 jumpers

def test_channel_without_jumpers_uses_no_met1():
    channel = replace(channel_of(schematic("einvp_1"), einvp, "stack-enable", "min"), jumpers=False)
    result, found = routed(channel)
    assert found == [] and result.jumpers == []


def test_cheap_met1_is_not_taken_where_the_channel_routes_without_it(monkeypatch):
    import calm.router as router

    # Make met1 as cheap as li, so that only routing without it first keeps it out
    monkeypatch.setattr(router, "JUMPER_COST", 0)
    channel = channel_of(schematic("einvp_1"), einvp, "stack-enable", "min")
    result, found = routed(channel)
    print(f"free met1: jumpers on {sorted({net for net, _ in result.jumpers})}")
    assert result.jumpers == [] and found == []


# Pin strips and via room

def test_port_with_short_li_gets_a_strip():
    tracks = tuple(Track(y0, y1) for y0, y1 in template().contact_tracks)
    gate = Pin("A", 0, "bottom", "poly", 825, 150, Rect(520, 300, 670, 825))
    short = ("li", Rect(970, 1365, 1140, 1535), "A")
    channel = Channel((595, 1055), tracks, (gate,), ports=("A",), port_tracks=template().pin_tracks,
                      obstacles=(short,))
    result = route(channel)
    found = strips(channel, result, "A")
    print(f"strips of A beside li on one track: {found}")
    assert found


def test_lone_pin_skips_an_entry_that_notches_its_own_li():
    tracks = tuple(Track(y0, y1) for y0, y1 in template().contact_tracks)
    strap = Pin("A", 0, "bottom", "li", 1000, 170, Rect(510, 600, 680, 1000))

    # Leave a gap of 85 nm, under li.3, between the nearest track and li of A above it
    above = ("li", Rect(510, tracks[0].y1 + 85, 680, 2300), "A")
    channel = Channel((595, 1055), tracks, (strap,), ports=("A",), port_tracks=template().pin_tracks,
                      obstacles=(above,))
    result, found = routed(channel)
    tops = sorted(shape.rect.y1 for shape in result.shapes.items if shape.layer == "li")
    print(f"li of A ends at {tops}: {found}")
    assert found == []
    assert tops[-1] > above[1].y0


def test_route_without_via_room_says_so():
    tracks = tuple(Track(y0, y1) for y0, y1 in template().contact_tracks)
    gate = Pin("A", 0, "bottom", "poly", 825, 150, Rect(520, 300, 670, 825))
    cover = ("met1", Rect(0, 900, 1200, 2500), "B")
    channel = Channel((595, 1055), tracks, (gate,), ports=("A",), port_tracks=template().pin_tracks,
                      obstacles=(cover,))
    result = route(channel)
    print(f"A under met1 of B: strips {strips(channel, result, 'A')}, via room {result.via_room}")
    assert strips(channel, result, "A")
    assert not result.via_room


MODULES = {"mux2_1": mux, "einvp_1": einvp}


@pytest.mark.parametrize("cell, order", [
    *[pytest.param("mux2_1", order, marks=() if order == BUILT else NO_ROOM)
      for order in mux.orders(schematic("mux2_1"))],
    *[("einvp_1", order) for order in einvp.ORDERS],
])
def test_every_port_keeps_via_room(cell, order):
    channel = channel_of(schematic(cell), MODULES[cell], order, "min")
    result, _ = routed(channel)
    room = {net: via_room(channel, result, net) for net in channel.ports}
    print(f"{cell} {order}: via room {room}, router kept it: {result.via_room}")
    assert result.via_room
    assert all(room.values()), [net for net, places in room.items() if not places]


# Checker of these tests

def test_misses_finds_a_short_and_an_open():
    channel = channel_of(schematic("einvp_1"), einvp, "stack-enable", "min")
    result = route(channel)
    assert misses(channel, result) == []

    # Give one net's li to another
    moved = [shape for shape in result.shapes.items if shape.layer == "li" and shape.net == "TE"][0]
    moved.net = "A"
    found = misses(channel, result)
    print(found)
    assert any("of A and TE" in item or "of TE and A" in item for item in found)
    moved.net = "TE"

    # Drop the poly contacts of one net
    result.shapes.items = [shape for shape in result.shapes.items
                           if not (shape.layer == "licon" and shape.net == "TE")]
    found = misses(channel, result)
    print(found)
    assert any(item.startswith("TE is in") for item in found)


def bare_route(*li, met1=()):
    """A routed result holding only the given li of net A and met1 of net B."""
    shapes = Shapes()
    for rect in li:
        shapes.add("li", rect, "A")
    for rect in met1:
        shapes.add("met1", rect, "B")
    return Route({}, shapes)


STRIP = Rect(510, 1190 - 85, 680, 1530 + 85)
BARE = Channel((595,), (Track(1365, 1535),), (), ports=("A",))


@pytest.mark.parametrize("rect, expected", [
    (STRIP, [(595, 1190, 1530)]),
    (replace(STRIP, y1=STRIP.y1 - 5), []),
    (replace(STRIP, y0=STRIP.y0 + 5), []),
    (replace(STRIP, x1=STRIP.x1 - 5), []),
])
def test_strip_needs_an_mcon_on_both_tracks(rect, expected):
    found = strips(BARE, bare_route(rect), "A")
    print(f"{rect}: strips {found}")
    assert found == expected


def test_strip_may_be_built_of_pieces():
    lower, upper = Rect(510, 1105, 680, 1400), Rect(510, 1400, 680, 1615)
    assert strips(BARE, bare_route(lower, upper), "A") == [(595, 1190, 1530)]


def test_misses_finds_a_port_without_a_strip():
    found = misses(BARE, bare_route(Rect(510, 1365, 680, 1535)))
    print(found)
    assert "A has no li over two routing tracks" in found


@pytest.mark.parametrize("gap, room", [(140, [(595, 1190), (595, 1530)]), (135, [(595, 1530)])])
def test_via_room_keeps_met1_2_from_other_met1(gap, room):
    pad_right = 595 + 85 + 60
    beside = Rect(pad_right + gap, 1120, pad_right + gap + 140, 1260)
    found = via_room(BARE, bare_route(STRIP, met1=[beside]), "A")
    print(f"met1 {gap} nm right of the lower pad: room at {found}")
    assert found == room


def test_via_room_is_empty_without_a_strip():
    assert via_room(BARE, bare_route(Rect(510, 1365, 680, 1535)), "A") == []


# Bad channels

def pin(net, slot, side="bottom"):
    return Pin(net, slot, side, "li", 700, 170, Rect(0, 300, 170, 700))


@pytest.mark.parametrize("channel, message", [
    (Channel((0, 500), (), (pin("A", 0), pin("A", 1))), "no tracks"),
    (Channel((500, 0), (Track(1365, 1535),), (pin("A", 0), pin("A", 1))), "distinct and in order"),
    (Channel((0, 500), (Track(1365, 1535),), (pin("A", 0), pin("A", 2))), "on no slot"),
    (Channel((0, 500), (Track(1365, 1535),), (pin("A", 0), pin("A", 1, "left"))), "has side left"),
    (Channel((0, 500), (Track(1365, 1535),), (pin("A", 0), pin("B", 1))), "one pin and no port: A, B"),
])
def test_route_refuses_a_garbled_channel(channel, message):
    with pytest.raises(RouteError, match=message):
        route(channel)


# Rows of devices

def test_row_refuses_a_device_off_its_regions():
    netlist = schematic("einvp_1")
    with pytest.raises(CellError, match="XAN does not join Z and VGND"):
        rows.row(netlist, "nfet", ["XAN"], ["Z", "VGND"])


def test_row_refuses_mixed_widths_across_a_series_node():
    netlist = schematic("einvp_1")
    netlist.devices = [replace(device, width=device.width + 200) if device.name == "XGN" else device
                       for device in netlist.devices]
    with pytest.raises(CellError, match="differ in width across a series node"):
        rows.row(netlist, "nfet", ["XAN", "XGN"], ["Z", None, "VGND"])


def test_row_takes_mixed_widths_across_a_contact():
    netlist = schematic("mux2_1")
    netlist.devices = [replace(device, width=device.width + 200) if device.name == "XOP" else device
                       for device in netlist.devices]
    drawn = rows.row(netlist, "pfet", ["XBP", "XOP"], ["M_B", "VPWR", "X"])
    assert [device.width for device in drawn.devices] == [1000, 1200]


def stepped_island(wide_first):
    """einvp_1's island with its N stack on the left or, flipped, on the right."""
    island = einvp.arrange(schematic("einvp_1"), "stack-enable")[0]
    return island if wide_first else island.flipped()


@pytest.mark.parametrize("wide_first", [True, False])
def test_step_keeps_poly_7_and_poly_4(wide_first):
    rules = load_rules()
    island = stepped_island(wide_first)
    _, shapes, _, gates = rows.lay_out([island], ["A", "TE", "Z"])
    wide, narrow = (gates["XGN"], gates["XEN"])
    diffusion = [shape.rect for shape in shapes.on("diff")]
    tall = [rect for rect in diffusion if rect.y1 == template().n_band[0] + 650]
    short = [rect for rect in diffusion if rect.y1 == template().n_band[0] + 420]

    # Measure the wide diffusion's reach past its gate toward the narrow one
    if wide_first:
        step = max(rect.x1 for rect in tall)
        reach, clearance = step - wide.x1, narrow.x0 - step
    else:
        step = min(rect.x0 for rect in tall)
        reach, clearance = wide.x0 - step, step - narrow.x1
    print(f"stack on the {'left' if wide_first else 'right'}: step {reach} nm past XGN, {clearance} nm before XEN")
    assert short
    assert reach >= nm(rules["poly.7"]) and clearance >= nm(rules["poly.4"])


def test_step_widens_the_contacted_region():
    island = stepped_island(True)
    plan, _ = rows._columns([island], "min")
    _, _, _, contacts, lefts, lengths = plan[0]
    gap = lefts[2] - (lefts[1] + lengths[1])
    need = nm(load_rules()["poly.7"]) + nm(load_rules()["poly.4"])
    print(f"XGN to XEN {gap} nm, poly.7 + poly.4 {need} nm")
    assert need <= gap < need + 5 + 60


@pytest.mark.parametrize("n_width, expected", [
    (420, [True, True, True, True, False]),
    (650, [False, True, True, True, False]),
])
def test_tracks_take_the_room_the_diffusion_leaves(n_width, expected):
    netlist = schematic("mux2_1")
    netlist.devices = [replace(device, width=n_width) if device.kind == "nfet" else device for device in netlist.devices]
    found = rows.tracks(mux.arrange(netlist, "select-left-0"))
    print(f"N {n_width} nm: tracks {[(track.y0, track.contacts) for track in found]}")
    assert [track.contacts for track in found] == expected


def test_tracks_stop_just_past_each_limit():
    tpl, rules = template(), load_rules()
    first = tpl.contact_tracks[0][0] - 340
    contact_limit = first - nm(rules["licon.14"]) - tpl.n_band[0]
    wire_limit = first + (170 - 150) // 2 - nm(rules["poly.4"]) - tpl.n_band[0]
    netlist = schematic("mux2_1")

    def lowest(width):
        netlist.devices = [replace(device, width=width) if device.kind == "nfet" else device
                           for device in schematic("mux2_1").devices]
        found = rows.tracks(mux.arrange(netlist, "select-left-0"))
        return found[0].y0, found[0].contacts

    assert lowest(contact_limit) == (first, True)
    assert lowest(contact_limit + 5) == (first, False)
    assert lowest(wire_limit) == (first, False)
    assert lowest(wire_limit + 5) == (first + 340, True)

    # Keep the wire track above the channel poly.4 clear of the P diffusion
    p_limit = tpl.p_band[1] - (tpl.contact_tracks[-1][1] + 340 - (170 - 150) // 2) - nm(rules["poly.4"])
    for width, count in ((p_limit, 1), (p_limit + 5, 0)):
        netlist.devices = [replace(device, width=width) if device.kind == "pfet" else device
                           for device in schematic("mux2_1").devices]
        found = rows.tracks(mux.arrange(netlist, "select-left-0"))
        above = [track for track in found if track.y0 > tpl.contact_tracks[-1][0]]
        print(f"P {width} nm: {len(above)} tracks above the channel")
        assert len(above) == count and not any(track.contacts for track in above)


def test_row_refuses_an_open_end():
    netlist = schematic("einvp_1")
    with pytest.raises(CellError, match="must end in contacts"):
        rows.row(netlist, "nfet", ["XAN", "XGN"], [None, None, "VGND"])


def test_draw_refuses_a_routing_without_via_room(monkeypatch):
    real = rows.route

    def without_room(channel):
        result = real(channel)
        result.via_room = False
        return result

    monkeypatch.setattr(rows, "route", without_room)
    netlist = schematic("einvp_1")
    with pytest.raises(CellError, match="keeps met1 room for a via"):
        rows.draw(einvp.arrange(netlist, "stack-enable"), ports(netlist))


def test_room_rule_must_be_known():
    with pytest.raises(CellError, match="no room rule 'wide'"):
        rows.lay_out(einvp.arrange(schematic("einvp_1"), "stack-enable"), ["A", "TE", "Z"], "wide")


def test_mux_draws_the_first_order_that_routes(monkeypatch):
    tried = []

    # Refuse the built order and its mirror, as the router does for a swapped pair
    def refusing(islands, ports, jumpers=True):
        order = next(order for order in mux.orders(schematic("mux2_1"))
                     if mux.arrange(schematic("mux2_1"), order) == islands)
        tried.append(order)
        if order in (mux.ORDER, "select-right-1"):
            raise CellError(f"no routing of {order}")
        return f"drawing of {order}", None

    monkeypatch.setattr(rows, "draw", refusing)
    netlist = schematic("mux2_1")
    found = mux.drawn(netlist, ports(netlist))
    print(f"tried {tried}, took the {found}")
    assert tried == [mux.ORDER, "select-right-1", "select-left-0"] and found == "drawing of select-left-0"


def test_mux_raises_the_built_orders_refusal(monkeypatch):
    def refusing(islands, ports, jumpers=True):
        order = next(order for order in mux.orders(schematic("mux2_1"))
                     if mux.arrange(schematic("mux2_1"), order) == islands)
        raise RouteError(f"no routing of {order}")

    monkeypatch.setattr(rows, "draw", refusing)
    netlist = schematic("mux2_1")
    with pytest.raises(RouteError, match=f"no routing of {mux.ORDER}$"):
        mux.drawn(netlist, ports(netlist))
    with pytest.raises(RouteError, match="no routing of select-left-1$"):
        mux.drawn(netlist, ports(netlist), "select-left-1")


def test_mux_refuses_an_unknown_order():
    with pytest.raises(CellError, match="no column order 'select-up-0'"):
        mux.arrange(schematic("mux2_1"), "select-up-0")


def test_mux_orders_cover_every_pair_turn():
    assert mux.orders(schematic("mux2_1")) == ("select-left-0", "select-left-1", "select-right-0", "select-right-1")
    assert len(mux.orders(load(MUX4))) == 16


def test_mux_refuses_a_lone_pass_gate(tmp_path):
    text = MUX4.read_text().replace("XT3N A3 S0 M1", "XT3N A3 S0 M9").replace("XT3P A3 S0_B M1", "XT3P A3 S0_B M9")
    path = tmp_path / "calm_case__mux4_1.spice"
    path.write_text(text)
    with pytest.raises(CellError):
        mux.tree(load(path))


@pytest.mark.parametrize("room, rules", [("li", ("licon.1", "li.3")), ("pad", ("licon.1", "licon.8", "licon.8", "poly.2"))])
def test_gate_keeps_room_past_a_crossing_contact(room, rules):
    netlist = schematic("einvp_1")
    islands = [replace(island, room=None) for island in einvp.arrange(netlist, "stack-enable")]
    _, _, channel, _ = rows.lay_out(islands, ports(netlist), room)
    need = sum(nm(load_rules()[name]) for name in rules)
    z_slot = next(pin.slot for pin in channel.pins if pin.net == "Z")
    a_slot = next(pin.slot for pin in channel.pins if pin.net == "A")
    distance = abs(channel.slots[a_slot] - channel.slots[z_slot])
    print(f"room {room}: Z to A {distance} nm, rule {need} nm")
    assert need <= distance < need + 5 + 10


def test_diffusion_matches_magic_extraction():
    root = Path(__file__).resolve().parents[1]
    calm = Path(sys.executable).parent / "calm"
    subprocess.run([str(calm), "build", "einvp_1"], cwd=root, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/calm.toml", "calm_sc12t__einvp_1"], cwd=root, check=True,
                   capture_output=True)

    # Read drain, gate, source and geometry of each extracted device
    extracted = []
    for line in (root / "build" / "extracted" / "calm_sc12t__einvp_1.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = {key: float(value) for key, value in (field.split("=") for field in fields[6:])}
            extracted.append((fields[1].upper(), fields[2].upper(), fields[3].upper(), values))

    # Match each schematic device and compare drain and source sides
    netlist = schematic("einvp_1")
    drawn = rows.diffusion(einvp.arrange(netlist, "stack-enable"))
    for device in netlist.devices:
        matches = [(drain, values) for drain, gate, source, values in extracted
                   if gate == device.gate and {drain, source} == {device.drain, device.source}
                   and nm(values["w"]) == device.width]
        assert len(matches) == 1, device.name
        drain, values = matches[0]
        ours = drawn[device.name]
        if drain != device.drain:
            ours = {"ad": ours["as"], "as": ours["ad"], "pd": ours["ps"], "ps": ours["pd"]}
        print(device.name, {key: values[key] for key in ours}, ours)
        for key in ("ad", "as", "pd", "ps"):
            assert ours[key] == pytest.approx(values[key], abs=1e-4), (device.name, key)
