#!/usr/bin/env bash
# Stacked rows case
set -u
cd "$(dirname "$0")/../../../.."

# Draw six rows and run both DRC decks on them
"${BIN:-.venv/bin}/python" tests/cases/review/row_stack/draw.py build/review/row_stack || exit 1
report=$(signoff run tests/cases/review/row_stack/case.toml --only drc -j "${CALM_JOBS:-$(nproc)}")
status=$?
echo "$report" | grep -E "^(PASS|FAIL)|SIGNOFF"
[ "$status" -eq 0 ] && echo "$report" | grep -q "^PASS  drc " || { echo "row_stack: drc did not pass"; exit 1; }
echo "row_stack: six stacked rows pass signoff's drc"
