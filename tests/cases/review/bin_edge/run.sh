#!/usr/bin/env bash
# Bin edge case
set -u
cd "$(dirname "$0")/../../../.."
"${BIN:-.venv/bin}/python" tests/cases/review/bin_edge/check.py build/review/bin_edge
