#!/bin/bash
# einvp_1 study sizing case
set -u
echo "einvp sizing draws: einvp_1 at the committed sizing with XAP 1.0/0.30 um in place of 1.0/0.25 um, one of the"
echo "leakage study's own candidates, must draw with calm build and pass calm check, as it did before the redraw"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review16_sizing.XXXXXX)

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

# Rewrite the schematic at the neighbouring sizing
"$bin/python" "$here/sizing.py" "$work/project" || { echo "cannot judge: no schematic at that sizing"; finish 2; }

# Draw it
"$bin/calm" build einvp_1 > build.log 2>&1
built=$?
tail -n 3 build.log
if [ "$built" -ne 0 ]; then
    grep -qE "overflows|no route for|no routing" build.log || { echo "cannot judge: calm build failed otherwise"; finish 2; }
    echo
    echo "FAULT PRESENT: the leakage study ranks this sizing on the planner's diffusion, but the one-island einvp_1"
    echo "does not route without met1 at it, which the two-island drawing before the redraw did in 6 sites"
    finish 1
fi

# Check it
"$bin/calm" check einvp_1 > check.log 2>&1
checked=$?
grep -E "^(PASS|FAIL|ERROR)|^SIGNOFF" check.log
grep -q "^SIGNOFF" check.log || { echo "cannot judge: calm check gave no verdict"; finish 2; }
echo
if [ "$checked" -ne 0 ]; then
    echo "FAULT PRESENT: einvp_1 at this sizing draws but fails calm check"
    finish 1
fi
echo "einvp_1 at this sizing draws and passes calm check"
finish 0
