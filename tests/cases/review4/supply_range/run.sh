#!/bin/bash
# Supply range case
set -u
echo "supply range: calm char on inv_1 at corners whose supply no kit corner has (0 V and 9.99 V), beside the temperature it refuses"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review4_supply.XXXXXX)
accepted=0

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

# Build inv_1
echo "building inv_1"
"$root/.venv/bin/calm" build inv_1 | tail -n 1

# Show the temperature refusal first, then try each supply
for corner in tt_126C_1v80 tt_025C_9v99 tt_025C_0v00; do
    echo
    echo "== calm char --corner $corner inv_1"
    timeout 170 "$root/.venv/bin/calm" char --corner "$corner" --jobs 2 inv_1 > "char_$corner.log" 2>&1
    code=$?
    tail -n 3 "char_$corner.log"
    echo "exit $code"
    if [ "$corner" = tt_126C_1v80 ] && [ $code -ne 2 ]; then
        echo "cannot judge: the temperature refusal did not happen"
        rm -rf "$work"
        exit 2
    fi
    if [ "$corner" != tt_126C_1v80 ]; then
        if [ $code -eq 124 ]; then
            echo "cannot judge: calm char ran past the case's time"
            rm -rf "$work"
            exit 2
        fi

        # Count a corner that is not refused by name before any simulation
        if ! grep -q "$corner" "char_$corner.log" || grep -q "sessions on" "char_$corner.log"; then
            accepted=$((accepted + 1))
            echo "calm char simulated inv_1 at this supply instead of refusing the corner"
        fi
    fi
done

echo
if [ $accepted -ne 0 ]; then
    echo "FAULT PRESENT: calm char checks a corner's temperature but not its supply, so $accepted of 2 supplies outside every kit corner (1.28 V to 1.95 V) were simulated"
    status=1
else
    echo "calm char refuses a supply outside the stated range by name"
    status=0
fi
rm -rf "$work"
exit $status
