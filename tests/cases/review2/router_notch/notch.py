"""Same-net poly notches in a routed channel"""

import re
import sys
import tempfile
from pathlib import Path

import gdstk

from calm.cells import einvp, mux, rows
from calm.geometry import nm
from calm.router import RouteError, route
from calm.rules import load_rules
from calm.schematic import load

SPACE = {"poly": "poly.2", "li": "li.3", "met1": "met1.2"}
SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}


def notches(items):
    """Gaps under the spacing rule between shapes of one net that nothing fills."""
    rules = load_rules()
    groups = {}
    for shape in items:
        if shape.layer in SPACE and shape.net is not None:
            rect = shape.rect
            groups.setdefault((shape.layer, shape.net), []).append(
                gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)))
    found = []
    for (layer, net), polygons in sorted(groups.items()):
        half = nm(rules[SPACE[layer]]) / 2 - 0.5
        merged = gdstk.boolean(polygons, [], "or")

        # Close the net's shapes and keep what closing adds
        closed = gdstk.offset(gdstk.offset(merged, half, join="miter"), -half, join="miter")
        for polygon in gdstk.boolean(closed, merged, "not"):
            if polygon.area() > 1:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append(f"{layer} of {net}: gap at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) to "
                             f"({x1 / 1000:.3f}, {y1 / 1000:.3f}) um")
    return found


def main(cell, order, pattern, replacement):
    # Size the schematic as the case asks
    source = Path(f"cells/calm_sc12t__{cell}.spice").read_text()
    sized = re.sub(pattern, replacement, source)
    path = Path(tempfile.mkdtemp()) / f"calm_sc12t__{cell}.spice"
    path.write_text(sized)
    netlist = load(path)
    print("sized devices:")
    for device in netlist.devices:
        print(f"  {device.name} {device.model} w={device.width / 1000} l={device.length / 1000}")

    # Route as the cell module does
    module, room = (mux, "min") if cell == "mux2_1" else (einvp, "min")
    ports = [name for name in netlist.ports if name not in SUPPLIES]
    _, shapes, channel, _ = rows.lay_out(module.arrange(netlist, order), ports, room)
    try:
        result = route(channel)
    except RouteError as error:
        print(f"{cell} {order}: no layout, the router raised: {error}")
        return 0

    # Run the router tests' own checker
    sys.path.insert(0, "tests")
    import test_router
    own = test_router.misses(channel, result)
    print(f"router test checker: {len(own)} misses {own}")

    # Look for notches within each net
    found = notches(list(shapes.items) + list(result.shapes.items))
    for line in found:
        print(f"notch: {line}")
    print(f"{cell} {order}: {len(found)} same-net notches")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:5]))
