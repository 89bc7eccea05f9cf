"""Stacked rows of every cell"""

import random
import sys
from pathlib import Path

import gdstk

from calm import cells, views
from calm.template import template

SITES_PER_ROW = 60
ROWS = 6
SEED = 7


def main(out):
    out = Path(out)
    tpl = template()
    names = ["inv_1", "conb_1", "tapvpwrvgnd_1"]

    # Write each cell and read it back
    library = gdstk.Library("review", unit=1e-6, precision=1e-9)
    masters = {}
    for short in names:
        cell = cells.build(short)
        path = out / f"{cell.name}.gds"
        views.write_gds(cell, path)
        source = gdstk.read_gds(str(path))
        master = source.top_level()[0]
        library.add(master)
        masters[short] = (master, cell.width)

    # Fill rows at random, flipping every second row and some cells
    top = library.new_cell("review_stack")
    chooser = random.Random(SEED)
    height = tpl.height / 1000
    for row in range(ROWS):
        x_sites = 0
        while x_sites < SITES_PER_ROW:
            room = SITES_PER_ROW - x_sites
            short = chooser.choice(names)
            master, width = masters[short]
            sites = width // tpl.site_width
            if sites > room:
                short, (master, width), sites = "tapvpwrvgnd_1", masters["tapvpwrvgnd_1"], 1
            mirror_x = chooser.random() < 0.5
            flipped = row % 2 == 1
            x = x_sites * tpl.site_width / 1000
            w = width / 1000
            if flipped:
                origin = (x + w if mirror_x else x, (row + 1) * height)
                rotation = 3.141592653589793 if mirror_x else 0
                reference = gdstk.Reference(master, origin, rotation=rotation, x_reflection=not mirror_x)
            else:
                origin = (x + w if mirror_x else x, row * height)
                rotation = 3.141592653589793 if mirror_x else 0
                reference = gdstk.Reference(master, origin, rotation=rotation, x_reflection=mirror_x)
            top.add(reference)
            x_sites += sites
    print(f"placed {len(top.references)} cells in {ROWS} rows of {SITES_PER_ROW} sites")
    library.write_gds(str(out / "review_stack.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/review/row_stack")
