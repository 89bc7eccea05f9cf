"""Leakage table of the characterisation guide against calm leak"""

import re
import subprocess
import sys
from pathlib import Path

work, calm = Path(sys.argv[1]), sys.argv[2]
GUIDE = work / "doc" / "characterisation.rst"
ROW = re.compile(r"^(mux2_1|einvp_1)\s+(\d+) C\s+(\S+)\s+(?:<|under )?([\d.]+)(?: \([^)]*\))?\s+<?([\d.]+)\s+(\S+)\s+([\d.]+)\s*$")
WORST = re.compile(r"^worst state: (\S+) at <?([\d.e+-]+) pW; kit (\S+) at <?([\d.e+-]+) pW; ratio <?([\d.e+-]+)$")
TOLERANCE = 0.02

# Read the guide's rows
rows = [ROW.match(line) for line in GUIDE.read_text().splitlines()]
rows = [match.groups() for match in rows if match]
if len(rows) != 4:
    print(f"cannot judge: the guide has {len(rows)} leakage rows, not 4")
    sys.exit(2)

# Run calm leak for each row and compare
stale = 0
for cell, temp, state, ours, ratio, kit_state, kit in rows:
    process = subprocess.run([calm, "leak", "--temp", temp, cell], capture_output=True, text=True, timeout=300)
    lines = [WORST.match(line) for line in process.stdout.splitlines()]
    found = [match.groups() for match in lines if match]
    if process.returncode != 0 or len(found) != 1:
        print(f"cannot judge: calm leak --temp {temp} {cell} exited {process.returncode}\n{process.stdout}{process.stderr}")
        sys.exit(2)
    run_state, run_ours, run_kit_state, run_kit, run_ratio = found[0]
    print(f"{cell} {temp} C: guide {state} {ours} pW, ratio {ratio}; calm leak {run_state} {run_ours} pW, "
          f"ratio {run_ratio} (kit {run_kit} pW, guide {kit} pW)")
    if state != run_state or abs(float(ours) / float(run_ours) - 1) > TOLERANCE \
            or abs(float(ratio) / float(run_ratio) - 1) > TOLERANCE:
        stale += 1

# Check the sentence on the stretch goal, a third of the kit's figure at 25 C
ratios = {}
for cell in ("mux2_1", "einvp_1"):
    process = subprocess.run([calm, "leak", cell], capture_output=True, text=True, timeout=300)
    found = [match.groups() for match in map(WORST.match, process.stdout.splitlines()) if match]
    ratios[cell] = float(found[0][4]) if found else None
claim = "Neither meets the stretch goal of a third of the kit's figure." in GUIDE.read_text()
met = [cell for cell, value in ratios.items() if value is not None and value < 0.33]
print(f"guide says neither meets the stretch goal: {claim}; at 25 C calm leak gives ratios {ratios}")
if claim and met:
    stale += 1

print(f"{stale} stale statements")
sys.exit(1 if stale else 0)
