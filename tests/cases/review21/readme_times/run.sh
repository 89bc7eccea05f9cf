#!/bin/bash
# README test times case
set -u
echo "readme times: the README's table of build and test times must count the tests, review cases, planted"
echo "faults and stages that scripts/test.sh runs now, with a 2-core and an 8-core run"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"

"$bin/python" "$here/check.py" "$root"
judged=$?
[ "$judged" -le 1 ] || { echo "cannot judge: the counts were not read"; exit 2; }
echo
if [ "$judged" -ne 0 ]; then
    echo "FAULT PRESENT: the README's times table still describes an earlier run, so its counts and the way it"
    echo "says the review cases run are not the ones of scripts/test.sh now"
    exit 1
fi
echo "the README's table counts what scripts/test.sh runs"
exit 0
