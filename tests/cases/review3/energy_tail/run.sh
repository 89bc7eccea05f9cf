#!/bin/bash
# Energy tail case
set -u
echo "energy tail: einvp_1's A to Z rise energy at the lightest slew and heaviest load, Liberty against a long-window simulation"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review3_energy_tail.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

# Build and extract einvp_1
echo "building and extracting einvp_1"
"$root/.venv/bin/calm" build einvp_1 | tail -n 1
if ! signoff extract signoff/calm.toml calm_sc12t__einvp_1; then
    echo "cannot judge: signoff extract failed"
    rm -rf "$work"
    exit 2
fi

# Compare the committed table with the reference bench
"$root/.venv/bin/python" "$here/compare.py" "$work" "$here/.."
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: the energy table subtracts the output's still-flowing charging current as leakage over the whole window"
elif [ $status -eq 0 ]; then
    echo "internal energy agrees with the long-window bench within 10 %"
fi
rm -rf "$work"
exit $status
