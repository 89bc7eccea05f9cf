#!/usr/bin/env bash
# Stacked rows case
set -u
cd "$(dirname "$0")/../../../.."

# Draw six rows and run both DRC decks on them
.venv/bin/python tests/cases/review/row_stack/draw.py build/review/row_stack
signoff run tests/cases/review/row_stack/case.toml --only drc | grep -E "^(PASS|FAIL)|SIGNOFF"
