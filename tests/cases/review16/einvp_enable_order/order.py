"""einvp_1 schematic in the study's other stack order"""

import sys
from pathlib import Path

root = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(root))

from calm.schematic import load  # noqa: E402
from calm.study import leakage  # noqa: E402

plan = leakage.EINVP
path = root / "cells" / "calm_sc12t__einvp_1.spice"
netlist = load(path)

# Take the study's own candidate at the committed sizing, enable devices next to Z
sizes = tuple((role.name, netlist.device(role.devices[0]).width / 1000, netlist.device(role.devices[0]).length / 1000)
              for role in plan.roles)
found = [candidate for candidate in leakage.candidates(plan)
         if candidate.sizes == sizes and candidate.order == leakage.ENABLE_AT_OUTPUT]
if len(found) != 1:
    print(f"the study offers {len(found)} candidates at the committed sizing {leakage.sizes_text(sizes)}"
          f" in the order '{leakage.ENABLE_AT_OUTPUT}', not one")
    sys.exit(2)
print(f"candidate: {found[0].label}")
path.write_text(leakage.rewrite_schematic(path.read_text(), plan, netlist, found[0]))
for line in path.read_text().splitlines():
    if line.startswith("X"):
        print(f"  {line}")
