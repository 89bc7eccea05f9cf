#!/bin/bash
# Stale hvt fault row case
set -u
echo "hvt gap figures: the pending row gap:fault:mux2_1_hvt_leakage against the hvt fault measured by signoff's arcs check on the re-sized mux2_1"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review4_hvt_gap.XXXXXX)

# Read the row's claim
row=$(grep -E "^gap:fault:mux2_1_hvt_leakage " "$root/signoff/pending")
if [ -z "$row" ]; then
    echo "the pending file has no row gap:fault:mux2_1_hvt_leakage"
    exit 0
fi
echo "row: $row"
claimed=$(echo "$row" | grep -oE "\(([0-9.]+) to ([0-9.]+) pW\)" | grep -oE "[0-9.]+" | head -n 2 | tr '\n' ' ')
length=$(echo "$row" | grep -oE "L = [0-9.]+ um" | grep -oE "[0-9.]+")
if [ -z "$claimed" ] || [ -z "$length" ]; then
    echo "the row states no figures or no length to check"
    exit 0
fi
drawn=$(grep -E "^XOP " "$root/cells/calm_sc12t__mux2_1.spice" | grep -oE "l=[0-9.]+" | cut -d= -f2)
echo "row: worst state from $(echo $claimed | cut -d' ' -f1) to $(echo $claimed | cut -d' ' -f2) pW, pull-up length $length um; schematic XOP l=$drawn"

# Copy the project and plant the fault
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1
if ! patch -s -p1 < tests/faults/mux2_1_hvt.patch; then
    echo "cannot judge: the patch does not apply"
    rm -rf "$work"
    exit 2
fi

# Build with the fault and run signoff's arcs check
echo "building every cell with the fault"
"$root/.venv/bin/calm" build inv_1 mux2_1 einvp_1 conb_1 tapvpwrvgnd_1 | tail -n 1
echo "running signoff's arcs check"
signoff run signoff/calm.toml --only arcs -v -j "${CALM_JOBS:-$(nproc)}" > arcs.log 2>&1
item=$(grep -E "calm_sc12t__mux2_1/tt_025C_1v80/leakage/!A0&!A1&S:" arcs.log | sed 's/^ *//')
echo "$item"
listed=$(echo "$item" | sed -nE 's/.*Liberty gives ([0-9.eE+-]+) pW.*/\1/p')
measured=$(echo "$item" | sed -nE 's/.*all sources in ngspice give ([0-9.eE+-]+) pW.*/\1/p')
if [ -z "$listed" ] || [ -z "$measured" ]; then
    echo "cannot judge: the arcs check printed no leakage item for mux2_1's worst state"
    rm -rf "$work"
    exit 2
fi
echo "measured: the worst state from $listed pW (Liberty) to $measured pW with the fault"

# Compare the row with the measurement
status=$("$root/.venv/bin/python" - "$listed" "$measured" $claimed "$length" "$drawn" <<'PY'
import sys
listed, measured, low, high, length, drawn = map(float, sys.argv[1:])
stale = abs(low / listed - 1) > 0.02 or abs(high / measured - 1) > 0.02 or abs(length - drawn) > 1e-9
print(1 if stale else 0)
PY
)
echo
if [ "$status" != "0" ] && [ "$status" != "1" ]; then
    echo "cannot judge: the comparison did not run"
    rm -rf "$work"
    exit 2
fi
if [ "$status" = "1" ]; then
    echo "FAULT PRESENT: the pending row gives figures and a length of the old sizing; the fault moves the re-sized worst state from $listed to $measured pW"
else
    echo "the pending row's figures match the re-sized cell"
fi
rm -rf "$work"
exit "$status"
