#!/bin/bash
# mux2_1 jumper reason case
set -u
echo "jumper reason: the reason doc/cells.rst and gap:mux2_1:jumpers give for mux2_1's met1 jumpers, that no poly"
echo "contact fits inside the pass-gate pair's island at the minimum gate pitch, must hold for the built cell"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"

PYTHONPATH="$root" "$bin/python" "$here/reason.py" "$root"
status=$?
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: the pair is drawn with pad room at M, so it is not at the minimum gate pitch and a poly"
    echo "contact fits between its gates; the page gives a reason for the jumpers that the built cell does not have"
    exit 1
fi
[ "$status" -eq 0 ] || { echo "cannot judge: the page or the plan was not read"; exit 2; }
echo "the jumpers' reason agrees with the built cell, or the page no longer gives it"
exit 0
