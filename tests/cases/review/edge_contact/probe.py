"""Poly contact on track 0 near a tap"""

from calm import cells, checks
from calm.cells import Cell, frame
from calm.devices import poly_contact
from calm.template import template

# Draw a track 0 contact 80 nm in from the left edge
print("== drawing a track 0 poly contact at x = 80 nm")
shapes = frame(1380)
contact = poly_contact(80, 0, "A", (0, 1380))
shapes.extend(contact.shapes)
print(f"generator accepted licon {contact.licon}")

# Measure it against the tap cell on the left
tap = cells.build("tapvpwrvgnd_1")
tap_psdm = [shape.rect for shape in tap.shapes.items if shape.layer == "psdm"]
print(f"tap psdm {tap_psdm}, track 0 starts at y = {template().contact_tracks[0][0]} nm")
cell = Cell("edge", 1380, shapes, {}, [], {})
misses = checks.psdm_clearance(cell, [cell, tap])
for licon, implant, gap in misses:
    print(f"calm build check: licon {licon} is {gap:.0f} nm from psdm {implant}")
print(f"{len(misses)} misses")
