#!/bin/bash
# Cut connection fault for lvs case
set -u
echo "lvs cut fault: the plan's einvp_1 enable fault must fail lvs, and a cut that leaves TE on a gate still reaches lvs"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review15_lvs.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

# List the planted faults and look for the plan's lvs fault on einvp_1
echo "faults in signoff/calm.toml:"
"$bin/python" "$here/faults.py" "$root/signoff/calm.toml"
planned=$?
[ "$planned" -le 1 ] || { echo "cannot judge: signoff/calm.toml is not read"; finish 2; }

# Copy the project, so that the cut stays out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1
"$bin/calm" build einvp_1 > clean.log 2>&1 || { tail -n 5 clean.log; echo "cannot judge: calm build failed"; finish 2; }
full=$(grep -A4 "PIN TE" build/views/lef/calm_sc12t__einvp_1.lef | grep -o "ANTENNAGATEAREA [0-9.]*")
echo "einvp_1 as drawn: TE $full"

# Cut the enable poly so that TE keeps the enable inverter's gates only
"$bin/python" "$here/cut.py" "$work" || { echo "cannot judge: the cut does not apply"; finish 2; }
"$bin/calm" build einvp_1 > cut.log 2>&1
built=$?
cut=$(grep -A4 "PIN TE" build/views/lef/calm_sc12t__einvp_1.lef | grep -o "ANTENNAGATEAREA [0-9.]*")
echo "einvp_1 with the enable poly cut: calm build exited $built, TE $cut"
[ "$built" -eq 0 ] && [ -n "$cut" ] && [ "$cut" != "$full" ] || {
    tail -n 5 cut.log; echo "cannot judge: the cut did not give a smaller gate area"; finish 2; }

# Run signoff's drawn checks on the cut cell
"$bin/calm" check einvp_1 > check.log 2>&1
echo "calm check einvp_1 exited $?: $(grep -E '^(PASS|FAIL) +lvs' check.log)"
grep -qE '^FAIL +lvs' check.log || { tail -n 8 check.log; echo "cannot judge: lvs passed the cut cell"; finish 2; }
echo
if [ "$planned" -ne 0 ]; then
    echo "FAULT PRESENT: no [[fault]] has lvs catch a cut einvp_1 enable, as the plan's fault table asks; the"
    echo "cut above leaves TE on a gate, so calm build accepts it with TE $cut, and only lvs catches it"
    finish 1
fi
echo "an einvp_1 fault that lvs must catch is planted"
finish 0
