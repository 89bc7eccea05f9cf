#!/bin/bash
# Pending antenna rows that hold no ratio case
set -u
echo "pending ratio unheld: a gap:antenna:NET row lets its net pass at any ratio, or with no ratio at all"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review15_pending.XXXXXX)
export CALM_JOBS=${CALM_JOBS:-3}

finish() {
    rm -rf "$work"
    exit "$1"
}

# Copy the project, so that builds and breaks stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1
out="$work/build/block/alu8_sel"
cp signoff/pending pending.clean
"$bin/calm" build all > build.log 2>&1 || { tail -n 20 build.log; echo "cannot judge: calm build failed"; finish 2; }

# Plant the inv_1 gate area a thousand times too small, as the alu8_sel_antenna fault does
patch -s -p1 < tests/faults/alu8_sel_antenna.patch || { echo "cannot judge: the fault patch does not apply"; finish 2; }
echo "routing alu8_sel with inv_1's gate area at 0.000267 um2"
if "$bin/calm" block alu8_sel --no-signoff > first.log 2>&1; then
    echo "cannot judge: calm block passed the planted violations"; finish 2
fi
grep -q "nets break an antenna rule" first.log || { tail -n 5 first.log; echo "cannot judge: the flow failed elsewhere"; finish 2; }
echo "  $(grep -o '[0-9]* nets break an antenna rule.*at [^;]*' first.log)"

# List every violation with its layer, ratio and limit, as doc/block.rst asks
"$bin/python" "$here/rows.py" "$out/antenna.rpt" signoff/pending ratio || { echo "cannot judge: no rows"; finish 2; }
listed=$("$bin/python" "$here/worst.py" "$out/antenna.rpt")
echo "  worst listed entry: $listed"
"$bin/calm" block alu8_sel --no-signoff > second.log 2>&1 || {
    tail -n 3 second.log; echo "cannot judge: calm block refused the listed violations"; finish 2; }
echo "  with the rows, calm block passes: $(grep -o 'antennas on .* in signoff/pending' second.log)"

# Make the gate area ten times smaller again, so that every ratio grows tenfold
sed -i 's/ANTENNAGATEAREA 0.000267 ;/ANTENNAGATEAREA 0.0000267 ;/' lef/calm_sc12t__inv_1.lef
grep -q "ANTENNAGATEAREA 0.0000267 ;" lef/calm_sc12t__inv_1.lef || { echo "cannot judge: the LEF edit failed"; finish 2; }
echo "routing alu8_sel again with inv_1's gate area at 0.0000267 um2, rows unchanged"
"$bin/calm" block alu8_sel --no-signoff > third.log 2>&1
grown=$?
now=$("$bin/python" "$here/worst.py" "$out/antenna.rpt")
echo "  worst entry now: $now"
echo "  calm block exited $grown: $(grep -o 'antennas.*' third.log | head -n 1 | cut -c 1-200)"

# Put rows without a ratio or a reason in place of the full rows
cp pending.clean signoff/pending
"$bin/python" "$here/rows.py" "$out/antenna.rpt" signoff/pending bare > /dev/null || { echo "cannot judge: no rows"; finish 2; }
echo "listing the same nets as bare gap:antenna:NET rows"
"$bin/calm" block alu8_sel --no-signoff > bare.log 2>&1
bare=$?
echo "  calm block exited $bare: $(grep -o 'antennas.*' bare.log | head -n 1 | cut -c 1-200)"
echo
if [ "$grown" -eq 0 ] || [ "$bare" -eq 0 ]; then
    echo "FAULT PRESENT: calm block holds a gap:antenna row to its net's name only; the net passed at ten times the"
    echo "listed ratio (exit $grown), and rows with no ratio or reason passed too (exit $bare)"
    finish 1
fi
echo "calm block refused a ratio past its row and a row without a ratio"
finish 0
