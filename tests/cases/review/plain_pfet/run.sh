#!/usr/bin/env bash
# Plain pfet schematic case
set -u
cd "$(dirname "$0")/../../../.."
out=build/review/plain_pfet
python=$(cd "${BIN:-.venv/bin}" && pwd)/python
rm -rf "$out" && mkdir -p "$out"

# Copy the package and schematics, and swap in the plain pull-up
cp -r calm cells "$out/"
cp tests/cases/review/plain_pfet/calm_sc12t__inv_1.spice "$out/cells/"
cd "$out"

# Build with this tree's package, which must refuse it
echo "== calm build inv_1"
message=$(PYTHONPATH=$PWD "$python" -m calm.cli build inv_1 2>&1)
status=$?
echo "$message"
echo "plain_pfet: build exit $status"
[ "$status" -ne 0 ] || exit 1
echo "$message" | grep -q "pfet_01v8 is not a library device" || exit 1
[ ! -e build/gds/calm_sc12t__inv_1.gds ] || { echo "plain_pfet: GDS was written"; exit 1; }
echo "plain_pfet: calm build refuses the plain pull-up and writes no GDS"
