#!/bin/bash
# Block outside the root case
set -u
echo "block outside root: calm block alu8_sel run from a folder other than the project root, with a routed block already in the root"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review5_outside.XXXXXX)
export CALM_JOBS=${CALM_JOBS:-3}

finish() {
    rm -rf "$work"
    exit "$1"
}

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1

# Route a clean block in the root
echo "building the cells and routing a clean alu8_sel in the root"
"$bin/calm" build all > build.log 2>&1 || { tail -n 20 build.log; echo "cannot judge: calm build failed"; finish 2; }
"$bin/calm" block alu8_sel --no-signoff > clean.log 2>&1 || { tail -n 20 clean.log; echo "cannot judge: the clean flow failed"; finish 2; }
clean_fill=$(grep -c "^ *- FILLER" build/block/alu8_sel/final.def)
echo "root block: $clean_fill tap cells placed as fill"

# Plant the unfilled rows, then run the whole command from another folder
echo "planting tests/faults/alu8_sel_no_fill.patch and running calm block alu8_sel from elsewhere/"
patch -s -p1 < tests/faults/alu8_sel_no_fill.patch || { echo "cannot judge: the patch does not apply"; finish 2; }
mkdir elsewhere
(cd elsewhere && "$bin/calm" build all > build.log 2>&1) || { echo "cannot judge: calm build failed in elsewhere/"; finish 2; }
(cd elsewhere && "$bin/calm" block alu8_sel > block.log 2>&1)
status=$?
grep -E "^calm block: (tap distance|KLayout merge took)|^(PASS|FAIL)  routed|^SIGNOFF" elsewhere/block.log
echo "calm block exited $status"
if [ "$status" -ne 0 ]; then
    echo
    echo "calm block refused the planted block from elsewhere/"
    finish 0
fi

# Find the block that was just routed, by its unfilled rows
routed=""
for folder in elsewhere/build/block/alu8_sel build/block/alu8_sel; do
    if [ -f "$folder/final.def" ] && [ "$(grep -c "^ *- FILLER" "$folder/final.def")" -eq 0 ]; then
        routed=$folder
    fi
done
[ -n "$routed" ] || { tail -n 20 elsewhere/block.log; echo "cannot judge: no block without fill was routed"; finish 2; }
echo "the block routed with the fault is in $routed, with no tap cell placed as fill"

# Judge that block in the root's place
echo "judging it with signoff's routed check"
if [ "$routed" != build/block/alu8_sel ]; then
    cp "$routed/final.odb" "$routed/final.gds" build/block/alu8_sel/
fi
signoff run signoff/calm.toml --only routed -j "$CALM_JOBS" > routed.log 2>&1
verdict=$(tail -n 1 routed.log)
echo "$verdict"
case "$verdict" in
    "SIGNOFF FAIL"*) ;;
    *) echo "cannot judge: the planted block did not fail routed on its own"; finish 2 ;;
esac
echo
echo "FAULT PRESENT: calm block alu8_sel passed from elsewhere/, because its routed check judged the root's older block while the block it routed fails routed"
finish 1
