"""signoff cell entries"""

from . import cells


def cell_entries(names):
    """[[cell]] tables giving each cell's port order, which its LEF lacks."""
    lines = []
    for name in names:
        short = name.split("__", 1)[1]
        ports = cells.schematic(short).ports
        lines += ["[[cell]]", f'name = "{name}"', f'ports = "{" ".join(ports)}"', ""]
    return lines
