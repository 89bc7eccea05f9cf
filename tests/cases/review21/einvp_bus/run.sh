#!/bin/bash
# Tri-state bus path case
set -u
echo "einvp bus: OpenSTA must agree with ngspice on alu8_sel's bus form, one enabled einvp_1 and seven disabled"
echo "ones on one net with 10 fF, within the 8 % tolerance of tests/test_paths.py, whatever the disabled A inputs hold"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review21_bus.XXXXXX)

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

# Build and extract einvp_1 as the whole-path test does
"$bin/calm" build einvp_1 > build.log 2>&1 || { tail -n 5 build.log; echo "cannot judge: calm build failed"; finish 2; }
signoff extract signoff/calm.toml calm_sc12t__einvp_1 --to "$work/extracted" --out "$work/extract_work" \
    > extract.log 2>&1 || { tail -n 5 extract.log; echo "cannot judge: signoff extract failed"; finish 2; }
netlist="$work/extracted/calm_sc12t__einvp_1.spice"
[ -f "$netlist" ] || { echo "cannot judge: signoff extract wrote no netlist"; finish 2; }
echo "Z capacitance in the committed Liberty: $(grep -A8 'pin (Z)' lib/calm_sc12t__tt_025C_1v80.lib | grep -o 'capacitance : [0-9.]*' | head -n 1)"

# Run both disabled A states through ngspice and OpenSTA
"$bin/python" "$here/bus.py" "$work/project" "$netlist" "$work/runs" 7
judged=$?
[ "$judged" -le 1 ] || { echo "cannot judge: the bus was not measured"; finish 2; }
echo
if [ "$judged" -ne 0 ]; then
    echo "FAULT PRESENT: Z's one capacitance, the largest full-swing charge of a disabled einvp_1, is not the load a"
    echo "disabled driver puts on the bus by the enabled one's 50 % point: with A low it loads a falling Z more and a"
    echo "rising Z less, so OpenSTA reads alu8_sel's bus form optimistic on one edge and far pessimistic on the other"
    finish 1
fi
echo "OpenSTA agrees with ngspice on the bus in both disabled A states"
finish 0
