#!/bin/bash
# einvp_1 enable order case
set -u
echo "einvp enable order: einvp_1 at its committed sizing, with the enable devices next to Z as the leakage study"
echo "offers it, must draw with calm build and pass calm check, as it did before the shared-diffusion redraw"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review16_enable.XXXXXX)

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

# Rewrite the schematic into the other stack order
"$bin/python" "$here/order.py" "$work/project" || { echo "cannot judge: no schematic in the other order"; finish 2; }

# Draw it
"$bin/calm" build einvp_1 > build.log 2>&1
built=$?
tail -n 3 build.log
if [ "$built" -ne 0 ]; then
    grep -qE "overflows|no route for|no routing" build.log || { echo "cannot judge: calm build failed otherwise"; finish 2; }
    echo
    echo "FAULT PRESENT: the row planner accepts the stack order with the enable devices next to Z, and the leakage"
    echo "study ranks its candidates on the planner's diffusion, but the channel of the one island does not route"
    echo "without met1, which einvp_1 may not use"
    finish 1
fi

# Check it
"$bin/calm" check einvp_1 > check.log 2>&1
checked=$?
grep -E "^(PASS|FAIL|ERROR)|^SIGNOFF" check.log
grep -q "^SIGNOFF" check.log || { echo "cannot judge: calm check gave no verdict"; finish 2; }
echo
if [ "$checked" -ne 0 ]; then
    echo "FAULT PRESENT: einvp_1 with the enable devices next to Z draws but fails calm check"
    finish 1
fi
echo "einvp_1 with the enable devices next to Z draws and passes calm check"
finish 0
