#!/bin/bash
# Stale leakage table case
set -u
echo "doc leak table: the worst states in the characterisation guide's results against calm leak on the committed cells"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review4_doc_leak.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

# Build the two cells
echo "building mux2_1 and einvp_1"
"$root/.venv/bin/calm" build mux2_1 einvp_1 | tail -n 1

# Run calm leak beside each row of the guide
"$root/.venv/bin/python" "$here/compare.py" "$work" "$root/.venv/bin/calm"
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: doc/characterisation.rst gives the worst states of the old sizing, which calm leak no longer prints"
elif [ $status -eq 0 ]; then
    echo "the guide's leakage table agrees with calm leak within 2 %"
fi
rm -rf "$work"
exit $status
