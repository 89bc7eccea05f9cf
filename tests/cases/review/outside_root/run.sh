#!/usr/bin/env bash
# calm from outside the project root
set -u
cd "$(dirname "$0")/../../../.."
root=$PWD
out=build/review/outside
rm -rf "$out" && mkdir -p "$out" && cd "$out"

# Build and check from a folder that is not the root
"$root/.venv/bin/calm" build inv_1; echo "build exit $?"
"$root/.venv/bin/calm" check inv_1 | grep -E "^(FAIL|PASS)|SIGNOFF"; echo "check exit ${PIPESTATUS[0]}"
grep -h '"text"' build/signoff/check_inv_1/report.json | grep -m1 "no file"
