#!/bin/bash
# Unwired block checks case
set -u
echo "unwired block checks: the tests behind calm block's own checks, under breaks that switch a check off"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review5_unwired.XXXXXX)
tests="tests/test_block_flow.py tests/test_block_sim.py"

finish() {
    rm -rf "$work"
    exit "$1"
}

# Copy the project, so that each break stays out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1

# Name every test that imports the block package
users=$(grep -lE "calm\.block" tests/*.py | sort | tr '\n' ' ')
echo "tests that import calm.block: $users"
[ "$users" = "$(echo $tests) " ] || echo "note: other tests import calm.block too, and only $tests are run"

# Run the tests once unbroken
"$root/.venv/bin/python" -m pytest -q -p no:cacheprovider $tests > clean.log 2>&1 || {
    tail -n 20 clean.log; echo "cannot judge: the block tests fail unbroken"; finish 2; }
echo "unbroken: $(tail -n 1 clean.log)"

# Break each check in turn and run the tests again
green=""
for mutation in supply_pins reach_units merge_refusal; do
    rsync -a "$root/calm/" calm/ && rsync -a "$root/flow/" flow/
    "$root/.venv/bin/python" "$here/mutate.py" "$work" "$mutation" || { echo "cannot judge: the break does not apply"; finish 2; }
    if "$root/.venv/bin/python" -m pytest -q -p no:cacheprovider $tests > "$mutation.log" 2>&1; then
        echo "  $mutation: every test passes ($(tail -n 1 "$mutation.log"))"
        green="$green $mutation"
    else
        echo "  $mutation: $(grep -E '^FAILED' "$mutation.log" | head -n 3 | tr '\n' ' ')"
    fi
done
echo
if [ -n "$green" ]; then
    echo "FAULT PRESENT: no test fails when calm block's own check is switched off:$green"
    finish 1
fi
echo "a test fails under every break"
finish 0
