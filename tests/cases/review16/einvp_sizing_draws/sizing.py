"""einvp_1 schematic at a neighbouring study sizing"""

import sys
from pathlib import Path

root = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(root))

from calm.schematic import load  # noqa: E402
from calm.study import leakage  # noqa: E402

plan = leakage.EINVP
path = root / "cells" / "calm_sc12t__einvp_1.spice"
netlist = load(path)

# Take the committed sizing with XAP lengthened to 0.30 um, A next to Z
sizes = []
for role in plan.roles:
    device = netlist.device(role.devices[0])
    width, length = device.width / 1000, device.length / 1000
    if role.name == "XAP":
        length = 0.3
    sizes.append((role.name, width, length))
sizes = tuple(sizes)
found = [candidate for candidate in leakage.candidates(plan)
         if candidate.sizes == sizes and candidate.order == leakage.A_AT_OUTPUT]
if len(found) != 1:
    print(f"the study offers {len(found)} candidates {leakage.sizes_text(sizes)}, '{leakage.A_AT_OUTPUT}', not one")
    sys.exit(2)
print(f"candidate: {found[0].label}")
path.write_text(leakage.rewrite_schematic(path.read_text(), plan, netlist, found[0]))
for line in path.read_text().splitlines():
    if line.startswith("X"):
        print(f"  {line}")
