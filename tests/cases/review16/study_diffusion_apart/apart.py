"""einvp_1 drawn apart against the study's diffusion"""

import sys
from pathlib import Path

mode, root = sys.argv[1], Path(sys.argv[2]).resolve()
sys.path.insert(0, str(root))

from calm.schematic import load  # noqa: E402
from calm.study import leakage  # noqa: E402

plan = leakage.EINVP
path = root / "cells" / "calm_sc12t__einvp_1.spice"
netlist = load(path)
KEYS = ("ad", "as", "pd", "ps")

# Find the study's candidate at the schematic's sizing, XAP lengthened to 0.30 um on the first pass
sizes = []
for role in plan.roles:
    device = netlist.device(role.devices[0])
    width, length = device.width / 1000, device.length / 1000
    if mode == "rewrite" and role.name == "XAP":
        length = 0.3
    sizes.append((role.name, width, length))
sizes = tuple(sizes)
found = [candidate for candidate in leakage.candidates(plan)
         if candidate.sizes == sizes and candidate.order == leakage.A_AT_OUTPUT]
if len(found) != 1:
    print(f"the study offers {len(found)} candidates {leakage.sizes_text(sizes)}, '{leakage.A_AT_OUTPUT}', not one")
    sys.exit(2)
candidate = found[0]

# Write the candidate's schematic
if mode == "rewrite":
    print(f"candidate: {candidate.label}")
    path.write_text(leakage.rewrite_schematic(path.read_text(), plan, netlist, candidate))
    sys.exit(0)

# Read the extracted transistors
extracted = []
text = (root / "build" / "extracted" / "calm_sc12t__einvp_1.spice").read_text()
for line in text.splitlines():
    words = line.split()
    if not words or not words[0].upper().startswith("X") or len(words) < 7:
        continue
    try:
        values = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words[6:])}
    except ValueError:
        print(f"cannot read '{line}'")
        sys.exit(2)
    extracted.append(([name.upper() for name in words[1:4]], values))
if len(extracted) != len(netlist.devices):
    print(f"the extracted netlist holds {len(extracted)} transistors, the schematic {len(netlist.devices)}")
    sys.exit(2)

# Compare each device's drain and source with the study's figure
study = leakage.candidate_geometry(plan, netlist, candidate)
worst = 0.0
for device in netlist.devices:
    match = [(nets, values) for nets, values in extracted if nets[1] == device.gate
             and {nets[0], nets[2]} == {device.drain, device.source}
             and round(values.get("w", 0) * 1000) == device.width and round(values.get("l", 0) * 1000) == device.length]
    if len(match) != 1:
        print(f"{device.name}: {len(match)} extracted transistors match, not one")
        sys.exit(2)
    nets, values = match[0]
    drawn = dict(zip(KEYS, (values["ad"], values["as"], values["pd"], values["ps"])))
    if nets[0] != device.drain:
        drawn = {"ad": drawn["as"], "as": drawn["ad"], "pd": drawn["ps"], "ps": drawn["pd"]}
    for key in KEYS:
        apart = abs(study[device.name][key] - drawn[key]) / drawn[key]
        worst = max(worst, apart)
        if apart > 0.01:
            print(f"  {device.name} {key}: study {study[device.name][key]:.5g}, signoff extract {drawn[key]:.5g}")
print(f"largest difference {worst * 100:.1f} %, allowed 1 %")
sys.exit(1 if worst > 0.01 else 0)
