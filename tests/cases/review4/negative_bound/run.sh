#!/bin/bash
# Wrong-sign bound case
set -u
echo "negative bound: mux2_1's 25 C figures with the sign of the supply's power turned, through calm's leakage code"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
cd "$root"
export PYTHONPATH="$root" PYTHONDONTWRITEBYTECODE=1

# Feed both signs to the code that calm char and calm leak use
"$root/.venv/bin/python" "$here/check.py"
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: a refused figure below zero by more than the floor is written as a positive bound, so on a cell whose states are all bounds (mux2_1 at 25 C) a wrong sign passes resolved() and the Liberty would hold the same positive figures"
elif [ $status -eq 0 ]; then
    echo "a figure below zero by more than the floor stops the run, refused or not"
else
    echo "cannot judge: the check did not run"
    status=2
fi
exit $status
