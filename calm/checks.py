"""Own layout checks"""

from .geometry import Rect, nm
from .rules import load_rules
from .template import template


def poly_contacts(cell):
    """Licons on poly, away from any diffusion or tap."""
    poly = [shape.rect for shape in cell.shapes.items if shape.layer == "poly"]
    active = [shape.rect for shape in cell.shapes.items if shape.layer in ("diff", "tap")]
    return [shape.rect for shape in cell.shapes.items if shape.layer == "licon"
            and any(p.contains(shape.rect) for p in poly) and not any(a.overlaps(shape.rect) for a in active)]


def placed_psdm(cell, neighbours):
    """psdm of the cell and of each neighbour on its four sides."""
    height = template().height
    rects = [shape.rect for shape in cell.shapes.items if shape.layer == "psdm"]
    for neighbour in neighbours:
        for shape in neighbour.shapes.items:
            if shape.layer != "psdm":
                continue
            plain = shape.rect
            mirrored = Rect(neighbour.width - plain.x1, plain.y0, neighbour.width - plain.x0, plain.y1)
            for r in (plain, mirrored):
                # Place it beside, diagonally and in the flipped rows
                for dx in (-neighbour.width, 0, cell.width):
                    if dx:
                        rects.append(Rect(r.x0 + dx, r.y0, r.x1 + dx, r.y1))
                    rects.append(Rect(r.x0 + dx, -r.y1, r.x1 + dx, -r.y0))
                    rects.append(Rect(r.x0 + dx, 2 * height - r.y1, r.x1 + dx, 2 * height - r.y0))
    return list(dict.fromkeys(rects))


def psdm_clearance(cell, neighbours):
    """Poly contacts closer than licon.9 to drawn psdm, here or next door.

    signoff's DRC does not see this: Magic measures licon.9 to P diffusion
    and the KLayout deck has no licon.9, so the drawn psdm is checked here.
    """
    limit = nm(load_rules()["licon.9"])
    misses = []
    psdm = placed_psdm(cell, neighbours)
    for licon in poly_contacts(cell):
        for implant in psdm:
            gap = licon.distance(implant)
            if gap < limit:
                misses.append((licon, implant, gap))
    return misses
