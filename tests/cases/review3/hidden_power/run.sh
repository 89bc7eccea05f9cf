#!/bin/bash
# Hidden power case
set -u
echo "hidden power: mux2_1's S toggling with A0 = A1, which leaves X still, in the Liberty and in ngspice"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review3_hidden_power.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

# Build and extract mux2_1
echo "building and extracting mux2_1"
"$root/.venv/bin/calm" build mux2_1 | tail -n 1
if ! signoff extract signoff/calm.toml calm_sc12t__mux2_1; then
    echo "cannot judge: signoff extract failed"
    rm -rf "$work"
    exit 2
fi

# Look for the energy in the Liberty and simulate it
"$root/.venv/bin/python" "$here/hidden.py" "$work" "$here/.."
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: S draws energy with X still, and no internal_power group of the Liberty carries it"
elif [ $status -eq 0 ]; then
    echo "the Liberty carries S's energy in the states that leave X still"
fi
rm -rf "$work"
exit $status
