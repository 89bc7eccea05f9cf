#!/usr/bin/env bash
# Bin edge case
set -u
cd "$(dirname "$0")/../../../.."
out=build/review/bin_edge
mkdir -p "$out"

# Show what calm.models holds at 0.18 um
echo "== calm.models bin that holds W 0.65, L 0.18"
.venv/bin/python -c "
from calm.models import device_bins
for entry in device_bins('sky130_fd_pr__nfet_01v8'):
    if entry.holds(0.65, 0.18):
        print(f'calm: L {entry.lmin_um} to {entry.lmax_um} um')
"

# Show the bin ngspice picks and the leakage either side
echo "== ngspice"
sed "s|\$PDK_ROOT|$PDK_ROOT|" tests/cases/review/bin_edge/edge_leak.spice > "$out/edge_leak.spice"
(cd "$out" && ngspice -b edge_leak.spice) 2>&1 | grep -E "^ *model|^ *lmin|^ *lmax|off current|= " | grep -v "^ *v" 
