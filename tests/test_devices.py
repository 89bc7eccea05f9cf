"""Device primitives"""

import pytest

from calm.devices import (DrawError, MAGIC_TYPES, check_poly_contact, contact_column, fet, fet_span,
                          li_over, pin_reach, poly_contact, rails, tap, via_stack)
from calm.geometry import Rect, nm
from calm.rules import load_rules
from calm.template import template

KINDS = ("nfet", "pfet")


def r(name, kind=None):
    rules = load_rules()
    return nm(rules.value(name, of=MAGIC_TYPES[kind]) if kind else rules[name])


def columns(drawing):
    return sorted((column for net in drawing.contacts.values() for column in net), key=lambda c: c[0].x0)


def check_column(column, y0, y1, enclosure):
    for square in column:
        assert square.width == square.height == r("licon.1")
    for lower, upper in zip(column, column[1:]):
        assert upper.y0 - lower.y1 == r("licon.2")
        assert upper.x0 == lower.x0
    assert column[0].y0 - y0 >= enclosure
    assert y1 - column[-1].y1 >= enclosure


# Contact columns

def test_one_contact_at_smallest_diffusion():
    smallest = r("licon.1") + 2 * r("licon.5c")
    column = contact_column(0, 0, smallest)
    print(f"one contact in {smallest} nm")
    assert len(column) == 1
    check_column(column, 0, smallest, r("licon.5c"))
    with pytest.raises(DrawError, match="no room"):
        contact_column(0, 0, smallest - 5)


def test_two_contacts_at_threshold():
    threshold = 2 * r("licon.1") + r("licon.2") + 2 * r("licon.5c")
    assert len(contact_column(0, 100, 100 + threshold)) == 2
    assert len(contact_column(0, 100, 100 + threshold - 5)) == 1
    check_column(contact_column(0, 100, 100 + threshold), 100, 100 + threshold, r("licon.5c"))


@pytest.mark.parametrize("height", [290, 455, 630, 1000, 1355])
def test_column_squares_and_enclosure(height):
    column = contact_column(40, 275, 275 + height)
    print(f"{len(column)} contacts in {height} nm")
    check_column(column, 275, 275 + height, r("licon.5c"))
    assert all(square.x0 == 40 for square in column)


def test_column_end_enclosure_override():
    enclosure = r("licon.7")
    column = contact_column(0, 0, r("licon.1") + 2 * enclosure)
    check_column(column, 0, r("licon.1") + 2 * enclosure, enclosure)
    with pytest.raises(DrawError):
        contact_column(0, 0, r("licon.1") + 2 * enclosure - 5, end_enclosure=enclosure)


def test_li_over_column():
    column = contact_column(100, 0, 1000)
    strap = li_over(column)
    assert strap.y0 == column[0].y0 - r("li.5")
    assert strap.y1 == column[-1].y1 + r("li.5")
    assert (strap.x0, strap.x1) == (column[0].x0, column[0].x1)


# Transistors

@pytest.mark.parametrize("kind", KINDS)
def test_fet_spacings(kind):
    width, length = 650, 180
    drawing = fet(kind, width, [length], ["S", "D"], 100)
    diffusion = drawing.diffusion
    (gate,) = drawing.gates
    left, right = columns(drawing)
    print(f"{kind} diffusion {diffusion}, gate {gate}")
    assert diffusion.height == width
    assert gate.width == length
    assert left[0].x0 - diffusion.x0 == r("licon.5a")
    assert diffusion.x1 - right[0].x1 == r("licon.5a")
    assert gate.x0 - left[0].x1 == r("licon.11", kind)
    assert right[0].x0 - gate.x1 == r("licon.11", kind)
    assert diffusion.y0 - gate.y0 == gate.y1 - diffusion.y1 == r("poly.8", kind)
    assert gate.x0 - diffusion.x0 >= r("poly.7")
    assert diffusion.x1 - gate.x1 >= r("poly.7")
    for column in (left, right):
        check_column(column, diffusion.y0, diffusion.y1, r("licon.5c"))


def test_fet_hugs_rails():
    tpl = template()
    assert fet("nfet", 420, [180], ["S", "D"], 0).diffusion.y0 == tpl.n_band[0]
    assert fet("pfet", 420, [150], ["S", "D"], 0).diffusion.y1 == tpl.p_band[1]


@pytest.mark.parametrize("kind", KINDS)
def test_fet_width_against_band(kind):
    tpl = template()
    band = tpl.n_band if kind == "nfet" else tpl.p_band
    widest = band[1] - band[0]
    print(f"{kind} band holds {widest} nm")
    assert fet(kind, widest, [150], ["S", "D"], 0).diffusion.height == widest
    with pytest.raises(DrawError, match="over the"):
        fet(kind, widest + 5, [150], ["S", "D"], 0)


@pytest.mark.parametrize("kind", KINDS)
def test_fet_narrow_width(kind):
    with pytest.raises(DrawError, match="diff/tap.1"):
        fet(kind, r("diff/tap.1") - 5, [150], ["S", "D"], 0)

    # Check the contact sets the working minimum
    smallest = r("licon.1") + 2 * r("licon.5c")
    assert fet(kind, smallest, [150], ["S", "D"], 0).diffusion.height == smallest
    with pytest.raises(DrawError, match="no room"):
        fet(kind, smallest - 5, [150], ["S", "D"], 0)


@pytest.mark.parametrize("kind", KINDS)
def test_fet_short_gate(kind):
    shortest = r("poly.1a")
    assert fet(kind, 420, [shortest], ["S", "D"], 0).gates[0].width == shortest
    with pytest.raises(DrawError, match="poly.1a"):
        fet(kind, 420, [shortest - 5], ["S", "D"], 0)
    with pytest.raises(DrawError, match="poly.1a"):
        fet(kind, 420, [shortest, shortest - 5], ["S", "M", "D"], 0)


@pytest.mark.parametrize("regions", [[None, "D"], ["S", None], [None, None, "D"]])
def test_fet_uncontacted_end(regions):
    with pytest.raises(DrawError, match="end"):
        fet("nfet", 420, [150] * (len(regions) - 1), regions, 0)


def test_fet_refuses_bad_arguments():
    with pytest.raises(DrawError, match="one diffusion region more"):
        fet("nfet", 420, [150, 150], ["S", "D"], 0)
    with pytest.raises(DrawError, match="unknown device"):
        fet("nokit", 420, [150], ["S", "D"], 0)


def test_series_stack_gate_spacing():
    drawing = fet("nfet", 420, [150, 180], ["S", None, "D"], 0)
    first, second = drawing.gates
    assert second.x0 - first.x1 == r("poly.2")
    assert len(columns(drawing)) == 2


def test_two_finger_pull_up_shares_contact():
    length = 500
    drawing = fet("pfet", 1000, [length, length], ["VPWR", "Z", "VPWR"], 0)
    first, second = drawing.gates
    pitch = length + 2 * r("licon.11", "pfet") + r("licon.1")
    print(f"gates {first} and {second}, pitch {second.x0 - first.x0}")
    assert first.x1 <= second.x0
    assert second.x0 - first.x0 == pitch
    assert len(drawing.contacts["Z"]) == 1
    assert len(drawing.contacts["VPWR"]) == 2


def test_poly7_limit(changed_rules):
    overhang = r("licon.5a") + r("licon.1") + r("licon.11", "nfet")
    changed_rules({"poly.7": overhang / 1000})
    fet("nfet", 420, [150], ["S", "D"], 0)
    changed_rules({"poly.7": (overhang + 5) / 1000})
    with pytest.raises(DrawError, match="poly.7"):
        fet("nfet", 420, [150], ["S", "D"], 0)


@pytest.mark.parametrize("kind, lengths, regions", [
    ("nfet", [180], ["S", "D"]),
    ("pfet", [150], ["S", "D"]),
    ("pfet", [500, 500], ["VPWR", "Z", "VPWR"]),
    ("nfet", [150, 180], ["S", None, "D"]),
    ("nfet", [150, 150, 150], ["A", None, "B", "C"]),
])
def test_fet_span_matches_drawing(kind, lengths, regions):
    span = fet_span(kind, lengths, regions)
    drawing = fet(kind, 420, lengths, regions, 35)
    print(f"{kind} {regions}: span {span}")
    assert span == drawing.diffusion.width


# Poly contacts

@pytest.mark.parametrize("track", range(3))
def test_poly_contact_shapes(track):
    tpl = template()
    contact = poly_contact(300, track, "A", (0, 1380))
    licon = contact.licon
    assert licon == Rect(300, tpl.contact_tracks[track][0], 300 + r("licon.1"), tpl.contact_tracks[track][1])
    assert contact.pad == licon.grow(r("licon.8a"), r("licon.8"))
    assert contact.npc == licon.grow(r("licon.15"))
    assert contact.li == [licon.grow(r("li.5"), 0)]
    assert all(shape.net == "A" for shape in contact.shapes.on("li"))


def test_poly_contact_reach_strip():
    contact = poly_contact(300, 1, "A", (0, 1380), li_reach=(1445, 1955))
    assert contact.li[1] == Rect(300, 1445, 300 + r("licon.1"), 1955)


@pytest.mark.parametrize("track", [-1, 3])
def test_poly_contact_unknown_track(track):
    with pytest.raises(DrawError, match="no contact track"):
        poly_contact(0, track, "A", (0, 1380))


def licon_at(y0):
    return Rect(0, y0, r("licon.1"), y0 + r("licon.1"))


def test_check_poly_contact_against_n_band():
    lowest = template().n_band[1] + r("licon.14")
    check_poly_contact(licon_at(lowest), (-10000, 10000))
    with pytest.raises(DrawError, match="licon.14"):
        check_poly_contact(licon_at(lowest - 5), (-10000, 10000))


def test_check_poly_contact_against_psdm():
    highest = template().psdm_bottom - r("licon.9") - r("licon.1")
    check_poly_contact(licon_at(highest), (-10000, 10000))
    with pytest.raises(DrawError, match="licon.9"):
        check_poly_contact(licon_at(highest + 5), (-10000, 10000))


def test_check_poly_contact_against_p_band():
    # With the real table psdm is the closer limit
    highest = template().p_band[0] - r("licon.14") - r("licon.1")
    with pytest.raises(DrawError, match="licon.9 of psdm"):
        check_poly_contact(licon_at(highest), (-10000, 10000))
    with pytest.raises(DrawError, match="licon.14"):
        check_poly_contact(licon_at(highest + 5), (-10000, 10000))


def test_check_poly_contact_p_band_limit(changed_rules):
    changed_rules({"psd.5a": 0.06})
    highest = template().p_band[0] - r("licon.14") - r("licon.1")
    check_poly_contact(licon_at(highest), (-10000, 10000))
    with pytest.raises(DrawError, match="licon.14"):
        check_poly_contact(licon_at(highest + 5), (-10000, 10000))


# Pin reach

def covered_tracks(low, high):
    half = r("mcon.1") // 2
    return [y for y in template().pin_tracks if low <= y - half and y + half <= high]


@pytest.mark.parametrize("track, expected", [(1, (1445, 1955)), (2, (1785, 2295))])
def test_pin_reach_picks_nearest_pair(track, expected):
    contact_y = template().contact_tracks[track]
    reach = pin_reach(contact_y, 300, 3700)
    print(f"track {track}: reach {reach}")
    assert reach == expected
    assert len(covered_tracks(*reach)) == 2
    assert reach[0] <= contact_y[0] and contact_y[1] <= reach[1]


def test_pin_reach_window_limits():
    contact_y = template().contact_tracks[1]
    assert pin_reach(contact_y, 1445, 1955) == (1445, 1955)
    with pytest.raises(DrawError, match="no two routing tracks"):
        pin_reach(contact_y, 1445, 1950)
    with pytest.raises(DrawError, match="no two routing tracks"):
        pin_reach(contact_y, 1450, 1955)


# Taps

@pytest.mark.parametrize("kind, implant_layer, enclosure", [("ptap", "psdm", "psd.5a"), ("ntap", "nsdm", "nsd.5a")])
def test_tap_shapes(kind, implant_layer, enclosure):
    drawn = tap(kind, 145, 480, 1190, "VGND")
    assert drawn.diffusion == Rect(145, 480, 145 + r("licon.1"), 1190)
    check_column(drawn.contacts, 480, 1190, r("licon.7"))
    assert drawn.implant == drawn.diffusion.grow(r(enclosure))
    assert [shape.rect for shape in drawn.shapes.on(implant_layer)] == [drawn.implant]
    assert drawn.li == li_over(drawn.contacts)


def test_tap_implant_span():
    implant = tap("ptap", 145, 480, 1190, "VGND").implant
    stretched = tap("ptap", 145, 480, 1190, "VGND", implant_x=(implant.x0, implant.x1 + 100))
    assert (stretched.implant.x0, stretched.implant.x1) == (implant.x0, implant.x1 + 100)
    assert (stretched.implant.y0, stretched.implant.y1) == (implant.y0, implant.y1)
    with pytest.raises(DrawError, match="does not enclose"):
        tap("ptap", 145, 480, 1190, "VGND", implant_x=(implant.x0 + 5, implant.x1))
    with pytest.raises(DrawError, match="does not enclose"):
        tap("ptap", 145, 480, 1190, "VGND", implant_x=(implant.x0, implant.x1 - 5))


def test_tap_too_short():
    shortest = r("licon.1") + 2 * r("licon.7")
    assert len(tap("ntap", 0, 2000, 2000 + shortest, "VPWR").contacts) == 1
    with pytest.raises(DrawError):
        tap("ntap", 0, 2000, 2000 + shortest - 5, "VPWR")


# Via stacks and rails

def test_via_stack_met1():
    shapes = via_stack(100, 200, "A")
    (mcon,) = [shape.rect for shape in shapes.on("mcon")]
    (pad,) = shapes.on("met1")
    assert mcon == Rect(100, 200, 100 + r("mcon.1"), 200 + r("mcon.1"))
    assert pad.rect == mcon.grow(r("met1.5"), r("met1.4"))
    assert pad.net == "A"
    assert not shapes.on("met2")


def test_via_stack_met2():
    shapes = via_stack(100, 200, "A", top="met2")
    (mcon,) = [shape.rect for shape in shapes.on("mcon")]
    (via,) = [shape.rect for shape in shapes.on("via")]
    assert via.width == via.height == r("via.1a")
    assert mcon.contains(via)
    assert via.x0 - mcon.x0 == mcon.x1 - via.x1
    met1 = [shape.rect for shape in shapes.on("met1")]
    assert via.grow(r("via.5a"), r("via.4a")) in met1
    assert [shape.rect for shape in shapes.on("met2")] == [via.grow(r("met2.5"), r("met2.4"))]


def test_via_stack_unknown_top():
    with pytest.raises(DrawError, match="met3"):
        via_stack(0, 0, "A", top="met3")


@pytest.mark.parametrize("sites", [1, 2, 5])
def test_rails(sites):
    tpl = template()
    width = sites * tpl.site_width
    shapes = rails(width)
    for net, centre in (("VGND", 0), ("VPWR", tpl.height)):
        (metal,) = [shape.rect for shape in shapes.on("met1") if shape.net == net]
        (local,) = [shape.rect for shape in shapes.on("li") if shape.net == net]
        assert metal == Rect(0, centre - 240, width, centre + 240)
        assert local == Rect(0, centre - r("li.1") // 2, width, centre + r("li.1") // 2)
        squares = [rect for rect in (shape.rect for shape in shapes.on("mcon")) if rect.y0 < centre < rect.y1]
        print(f"{net}: {len(squares)} mcon over {sites} sites")
        assert len(squares) == sites
        for square in squares:
            assert square.width == square.height == r("mcon.1")
            assert square.y0 + square.y1 == 2 * centre
            assert metal.contains(square) and local.contains(square)
        assert len({square.x0 // tpl.site_width for square in squares}) == sites


# Neighbouring tap psdm
@pytest.mark.parametrize("gap, refused", [(85, True), (90, False)])
def test_track_zero_contact_keeps_off_a_neighbouring_tap(gap, refused):
    tpl = template()
    y0, y1 = tpl.contact_tracks[0]
    for licon in (Rect(gap, y0, gap + 170, y1), Rect(1380 - gap - 170, y0, 1380 - gap, y1)):
        if refused:
            with pytest.raises(DrawError, match="neighbouring tap"):
                check_poly_contact(licon, (0, 1380))
        else:
            check_poly_contact(licon, (0, 1380))
