#!/bin/bash
# Tri-state output energy case
set -u
echo "einvp power: OpenSTA's power of a lone einvp_1 toggling into 10 fF must agree with the supply energy"
echo "ngspice draws over the cycle within 5 %, so that Z's own capacitance is counted once"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review21_power.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

command -v sta > /dev/null || { echo "cannot judge: sta is not on PATH"; finish 2; }
command -v ngspice > /dev/null || { echo "cannot judge: ngspice is not on PATH"; finish 2; }

# Copy the project, so that the build stays out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/project/"
cd "$work/project"
export PYTHONPATH="$work/project" PYTHONDONTWRITEBYTECODE=1

# Build and extract einvp_1 as calm char does
"$bin/calm" build einvp_1 > build.log 2>&1 || { tail -n 5 build.log; echo "cannot judge: calm build failed"; finish 2; }
signoff extract signoff/calm.toml calm_sc12t__einvp_1 --to "$work/extracted" --out "$work/extract_work" \
    > extract.log 2>&1 || { tail -n 5 extract.log; echo "cannot judge: signoff extract failed"; finish 2; }
netlist="$work/extracted/calm_sc12t__einvp_1.spice"
[ -f "$netlist" ] || { echo "cannot judge: signoff extract wrote no netlist"; finish 2; }

# Compare the energy of one cycle
"$bin/python" "$here/power.py" "$work/project" "$netlist" "$work/runs"
judged=$?
[ "$judged" -le 1 ] || { echo "cannot judge: the cycle was not measured"; finish 2; }
echo
if [ "$judged" -ne 0 ]; then
    echo "FAULT PRESENT: Z's internal_power tables keep the energy of Z's own diffusion, because the bench subtracts"
    echo "only the external load's C V^2, and OpenSTA adds Z's pin capacitance to the net's switching power as well"
    finish 1
fi
echo "OpenSTA's energy of einvp_1 agrees with ngspice"
finish 0
