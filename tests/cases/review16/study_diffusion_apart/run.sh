#!/bin/bash
# einvp_1 apart diffusion case
set -u
echo "study diffusion apart: at a sizing where calm build draws einvp_1's stack and enable inverter apart, the"
echo "leakage study's drain and source figures for that candidate must be the ones signoff extract gives, within 1 %"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review16_apart.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

command -v signoff > /dev/null || { echo "cannot judge: signoff is not on PATH"; finish 2; }

# Copy the project, so that the schematic change and the build stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/project/"
cd "$work/project"
export PYTHONPATH="$work/project" PYTHONDONTWRITEBYTECODE=1

# Rewrite the schematic with XAP at 1.0/0.30 um
"$bin/python" "$here/apart.py" rewrite "$work/project" || { echo "cannot judge: no schematic at that sizing"; finish 2; }

# Draw and extract it
"$bin/calm" build einvp_1 > build.log 2>&1 || { tail -n 3 build.log; echo "cannot judge: calm build failed"; finish 2; }
tail -n 2 build.log
signoff extract signoff/calm.toml calm_sc12t__einvp_1 > extract.log 2>&1 \
    || { tail -n 3 extract.log; echo "cannot judge: signoff extract failed"; finish 2; }

# Compare
"$bin/python" "$here/apart.py" compare "$work/project"
status=$?
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: the study annotates the candidate with the one island's shared rail regions, but calm build"
    echo "draws it with the stack and the enable inverter apart, each with its own rail contact, so the study's"
    echo "junction areas, and its 125 C figures, are not those of the cell it would draw"
    finish 1
fi
[ "$status" -eq 0 ] || { echo "cannot judge: the figures were not compared"; finish 2; }
echo "the study's diffusion for this candidate is the drawn cell's"
finish 0
