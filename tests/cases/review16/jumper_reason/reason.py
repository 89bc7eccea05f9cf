"""Room for a poly contact between mux2_1's pass gates"""

import re
import sys
from pathlib import Path

root = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(root))

from calm.cells import mux, place, schematic  # noqa: E402
from calm.cells.rows import _columns  # noqa: E402
from calm.devices import _r  # noqa: E402

CLAIM = re.compile(r"no\s+poly\s+contact\s+fits\s+inside", re.I)

# Find the claim on the cell page and in the pending row
page = (root / "doc" / "cells.rst").read_text()
section = re.search(r"^mux2_1\n-+\n(.*?)(?=^\S[^\n]*\n-+\n)", page, re.M | re.S)
if section is None:
    print("doc/cells.rst has no mux2_1 section")
    sys.exit(2)
rows = [line for line in (root / "signoff" / "pending").read_text().splitlines() if line.startswith("gap:mux2_1:jumpers")]
places = [name for name, text in (("doc/cells.rst", section.group(1)), ("gap:mux2_1:jumpers", " ".join(rows)))
          if CLAIM.search(text)]
print(f"claim that no poly contact fits inside the pair's island: {', '.join(places) or 'nowhere'}")

# Measure the built order's pass-gate pair around its shared M contact
netlist = schematic("mux2_1")
plan, span = _columns(mux.arrange(netlist, mux.ORDER), "min")
_, x0 = place(span)
pairs = [entry for entry in plan if len(entry[0].n.devices) == 2
         and entry[0].n.regions[1] == entry[0].p.regions[1] not in ("VGND", "VPWR", None)]
if len(pairs) != 1:
    print(f"found {len(pairs)} pass-gate islands in {mux.ORDER}, not one")
    sys.exit(2)
island, left, right, contacts, gates, lengths = pairs[0]
middle = x0 + contacts[1] + _r("licon.1") // 2
edges = (x0 + gates[0] + lengths[0], x0 + gates[1])
pad = _r("licon.1") // 2 + _r("licon.8")
room = min(middle - edges[0], edges[1] - middle) - pad
pitch = gates[1] - gates[0]
least = _r("licon.1") + 2 * _r("licon.11", of="nfet") + lengths[0]
print(f"{mux.ORDER}: {island.n.regions[1]} contact at x = {middle} nm between gates ending at {edges[0]} and starting"
      f" at {edges[1]} nm; a poly contact pad there ({2 * pad} nm wide) keeps {room} nm from each gate, poly.2 is"
      f" {_r('poly.2')} nm")
print(f"gate pitch across the pair {pitch} nm, the contacted minimum for {lengths[0]} nm gates {least} nm")
fits = room >= _r("poly.2")
if places and fits:
    sys.exit(1)
sys.exit(0)
