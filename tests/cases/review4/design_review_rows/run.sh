#!/bin/bash
# Design review rows case
set -u
echo "design review rows: doc/design_review.rst against the findings that the leakage and access change repairs"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)

# Look for a row naming each finding's test
"$root/.venv/bin/python" "$here/rows.py" "$root"
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: the design review page has no section for this review, so its findings have no row naming the test that covers them"
elif [ $status -eq 0 ]; then
    echo "every finding has a row that names its test"
fi
exit $status
