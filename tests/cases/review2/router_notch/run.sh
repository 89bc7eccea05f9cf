#!/bin/bash
# Router notch case
set -u
echo "router notch: each case routes clean by the router tests' checker; drc is then run on the built cell"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review2_notch.XXXXXX)
status=0

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1

# Run one case: cell, order, schematic edit
run_case() {
    local cell=$1 order=$2 pattern=$3 replacement=$4 sed_edit=$5
    echo
    echo "== $cell, order $order, edit: $pattern -> $replacement"
    "$root/.venv/bin/python" "$here/notch.py" "$cell" "$order" "$pattern" "$replacement" || status=1

    # Build that sizing in that order and run the drawn checks
    echo "building $cell and running calm check (about 15 s)"
    git -C "$root" show HEAD:cells/calm_sc12t__$cell.spice > cells/calm_sc12t__$cell.spice
    git -C "$root" show HEAD:calm/cells/mux.py > calm/cells/mux.py
    sed -i -E "$sed_edit" cells/calm_sc12t__$cell.spice
    if [ "$cell" = mux2_1 ]; then
        sed -i "s/def build(short=\"mux2_1\", order=None):/def build(short=\"mux2_1\", order=\"$order\"):/" calm/cells/mux.py
        grep -q "order=\"$order\"):" calm/cells/mux.py || { echo "cannot judge: the mux build takes no order"; exit 2; }
    fi
    if ! "$root/.venv/bin/calm" build "$cell" tapvpwrvgnd_1 > "build_$cell.log" 2>&1; then
        tail -n 1 "build_$cell.log"
        if grep -q "no route for\|overflows" "build_$cell.log"; then
            echo "calm build $cell: refused by the router, no layout to check"
        else
            echo "calm build $cell: FAIL"
            status=1
        fi
        return
    fi
    tail -n 2 "build_$cell.log"
    if "$root/.venv/bin/calm" check "$cell" > "check_$cell.log" 2>&1; then
        echo "calm check $cell: pass"
    else
        status=1
        echo "calm check $cell: FAIL"
        grep -E "^FAIL|fail .*poly" "check_$cell.log" | head -n 6
    fi
}

# Check mux2_1 at its committed sizing in an order the router tests pass
run_case mux2_1 select-right-0 'XSN' 'XSN' 's/^$//'

# Check mux2_1 in its drawn order with 0.9 um pull-downs
run_case mux2_1 select-right-0 'nfet_01v8 w=0.42' 'nfet_01v8 w=0.9' 's/nfet_01v8 w=0.42 /nfet_01v8 w=0.9 /'

# Check einvp_1 in its drawn order with 0.9 um pull-downs
run_case einvp_1 stack-enable 'nfet_01v8 w=0.42' 'nfet_01v8 w=0.9' 's/nfet_01v8 w=0.42 /nfet_01v8 w=0.9 /'

echo
if [ $status -ne 0 ]; then
    echo "FAULT PRESENT: routed channels leave same-net poly notches that fail poly.2"
else
    echo "no same-net notch, drc clean"
fi
rm -rf "$work"
exit $status
