#!/bin/bash
# Supply pins by name case
set -u
echo "supply pins by name: alu8_sel without its met4 and met5 straps, a supply pin on every met1 rail, judged by signoff's routed check"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review5_supply_pins.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1

# Take the straps out and put the pins on the rails
echo "dropping the straps from flow/alu8_sel.tcl"
"$root/.venv/bin/python" "$here/strip.py" flow/alu8_sel.tcl || { echo "cannot judge: the grid lines were not found"; rm -rf "$work"; exit 2; }

# Build the cells and route the block without the project's own pin check
echo "building the cells and routing alu8_sel"
"$root/.venv/bin/calm" build all > build.log 2>&1 || { tail -n 20 build.log; echo "cannot judge: calm build failed"; rm -rf "$work"; exit 2; }
"$root/.venv/bin/python" -c "
from calm.block import flow
flow.check_supply_pins = lambda text: None
flow.run('flow/alu8_sel.v', 'build/block/alu8_sel')
" > flow.log 2>&1 || { tail -n 20 flow.log; echo "cannot judge: the flow failed"; rm -rf "$work"; exit 2; }
grep -c "LAYER met1" build/block/alu8_sel/final.def > /dev/null || { echo "cannot judge: no met1 pin in the DEF"; rm -rf "$work"; exit 2; }

# Judge the block
signoff run signoff/calm.toml --only routed -v -j "${CALM_JOBS:-$(nproc)}" > routed.log 2>&1
verdict=$(tail -n 1 routed.log)
grep -E "lvs|drc" routed.log
echo "$verdict"
echo
case "$verdict" in
    "SIGNOFF FAIL"*)
        echo "signoff's routed check refuses rails that only their pin names join"
        status=0 ;;
    "SIGNOFF PARTIAL"*)
        echo "FAULT PRESENT: signoff's routed check passes a block whose supply rails are joined only by pins of one name"
        status=1 ;;
    *)
        echo "cannot judge: no verdict"
        status=2 ;;
esac
rm -rf "$work"
exit $status
