#!/usr/bin/env bash
# Plain pfet schematic case
set -u
cd "$(dirname "$0")/../../../.."
out=build/review/plain_pfet
rm -rf "$out" && mkdir -p "$out"

# Copy the tracked tree and swap in the schematic
git archive HEAD | tar -x -C "$out"
cp tests/cases/review/plain_pfet/calm_sc12t__inv_1.spice "$out/cells/"
cd "$out"

# Build and check with this tree's package
echo "== calm build inv_1"
PYTHONPATH=$PWD ../../../.venv/bin/python -m calm.cli build inv_1; echo "exit $?"
echo "== calm check inv_1"
PYTHONPATH=$PWD ../../../.venv/bin/python -m calm.cli check inv_1 | grep -E "^(PASS|FAIL)|SIGNOFF"; echo "exit ${PIPESTATUS[0]}"
