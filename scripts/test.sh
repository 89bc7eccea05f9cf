#!/usr/bin/env bash
# CALM test sequence
set -uo pipefail
cd "$(dirname "$0")/.."
BIN=${BIN:-.venv/bin}
status=0

stage() {
  local name=$1; shift
  local start=$SECONDS
  echo "== stage: $name"
  "$@"
  local code=$?
  echo "== stage: $name took $((SECONDS - start)) s (exit $code)"
  return $code
}

# Install the package
stage "install" make --no-print-directory install || exit 1

# Check one cell before any other is built
rm -rf build
stage "one-cell check" bash -c "$BIN/calm build inv_1 && $BIN/calm check inv_1" || status=1

# Run unit tests
stage "unit tests" "$BIN/python" -m pytest -q -p no:cacheprovider -k "not review_finding" || status=1

# Run the review cases, one after another, because some build in the checkout
stage "review cases" "$BIN/python" -m pytest -q -p no:cacheprovider -k review_finding_stays_fixed \
  tests/test_review_cases.py || status=1

# Run the listed misses, one process per case, which report but never fail
misses() {
  "$BIN/python" -m pytest -q -p no:cacheprovider -m miss --collect-only tests/test_router.py tests/test_review_cases.py \
    | grep '::' | xargs -P "$(nproc)" -I{} "$BIN/python" -m pytest -q -p no:cacheprovider -m miss -rxX {}
}
stage "listed misses" misses || status=1

# Build every cell from source
stage "build cells" make --no-print-directory cells || exit 1

# Characterise every cell at tt
stage "characterise at tt" make --no-print-directory char || exit 1

# Check, place, route and merge the proving block
stage "block" "$BIN/calm" block alu8_sel --no-signoff || status=1

# Sign off the library
stage "signoff run" signoff run signoff/calm.toml || status=1

echo "== pending items (signoff/pending)"
cat signoff/pending
exit $status
