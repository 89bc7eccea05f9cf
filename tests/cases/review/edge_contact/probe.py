"""Poly contact on track 0 near a tap"""

import sys

from calm import cells, checks
from calm.cells import Cell, frame
from calm.devices import DrawError, poly_contact

# Draw a track 0 contact 80 nm in from the left edge
print("edge_contact: drawing a track 0 poly contact at x = 80 nm, beside a tap cell")
try:
    contact = poly_contact(80, 0, "A", (0, 1380))
except DrawError as error:
    print(f"edge_contact: the generator refuses it: {error}")
    sys.exit(0 if "licon.9" in str(error) else 1)

# Measure what the generator let through against the tap cell
shapes = frame(1380)
shapes.extend(contact.shapes)
cell = Cell("edge", 1380, shapes, {}, [], {})
misses = checks.psdm_clearance(cell, [cell, cells.build("tapvpwrvgnd_1")])
for licon, implant, gap in misses:
    print(f"edge_contact: licon {licon} is {gap:.0f} nm from the tap's psdm {implant}")
print(f"edge_contact: the generator accepted a contact that breaks licon.9 ({len(misses)} misses)")
sys.exit(1)
