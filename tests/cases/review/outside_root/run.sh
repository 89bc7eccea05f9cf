#!/usr/bin/env bash
# calm from outside the project root
set -u
cd "$(dirname "$0")/../../../.."
bin=$(cd "${BIN:-.venv/bin}" && pwd)
out=build/review/outside
rm -rf "$out" && mkdir -p "$out" && cd "$out"

# Build and check from a folder that is not the root
"$bin/calm" build inv_1
build=$?
report=$("$bin/calm" check inv_1)
check=$?
echo "$report" | grep -E "^(FAIL|PASS)|SIGNOFF"
echo "outside_root: build exit $build, check exit $check"

# Fail unless every drawn check ran and passed
[ "$build" -eq 0 ] && [ "$check" -eq 0 ] || exit 1
for name in drc abutment lvs pex lef original; do
  echo "$report" | grep -q "^PASS  $name " || { echo "outside_root: $name did not pass"; exit 1; }
done
echo "$report" | tail -n 1 | grep -q "^SIGNOFF PARTIAL" || exit 1
echo "outside_root: every drawn check passed from $out"
