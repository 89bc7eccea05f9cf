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

# Run the review cases side by side, one process per case, each in its own copy of the project.
# As many cases run at once as there are cores. CALM_JOBS=1 holds each case's calm char, OpenROAD
# and its own signoff runs (-j) to one worker, so the cases share the cores rather than each
# taking all. The signoff run inside calm check is not held and may start a few tools at once.
review_cases() {
  local cases
  cases=$("$BIN/python" -m pytest -q -p no:cacheprovider --collect-only -k review_finding_stays_fixed \
    tests/test_review_cases.py | grep '::') || return 1
  echo "$(echo "$cases" | wc -l) review cases, $(nproc) at a time, CALM_JOBS=1"
  echo "$cases" | CALM_JOBS=1 xargs -P "$(nproc)" -I{} \
    "$BIN/python" -m pytest -q -p no:cacheprovider --durations=1 {}
}
stage "review cases" review_cases || status=1

# Run the listed misses, one process per case, which report but never fail
misses() {
  "$BIN/python" -m pytest -q -p no:cacheprovider -m miss --collect-only tests/test_router.py tests/test_paths.py \
    tests/test_review_cases.py \
    | grep '::' | xargs -P "$(nproc)" -I{} "$BIN/python" -m pytest -q -p no:cacheprovider -m miss -rxX {}
}
stage "listed misses" misses || status=1

# Build every cell from source
stage "build cells" make --no-print-directory cells || exit 1

# Characterise every cell at tt
stage "characterise at tt" make --no-print-directory char || exit 1

# Rebuild, check and characterise one cell, as a user would after make library
user_sequence() {
  local log=build/user_sequence.log
  { "$BIN/calm" build mux2_1 && "$BIN/calm" check mux2_1 && "$BIN/calm" char --corner tt_025C_1v80 mux2_1; } \
    > "$log" 2>&1
  local code=$?
  grep -E "^calm build|^SIGNOFF|^calm char: (wrote|Liberty)|no longer has|characterised on another" "$log"
  [ "$code" -eq 0 ] || { tail -n 5 "$log"; echo "user sequence: exit $code"; return 1; }
  grep -q "^calm char: wrote build/views/lib/calm_sc12t__tt_025C_1v80.lib" "$log" \
    || { echo "user sequence: no Liberty written"; return 1; }
  ! grep -q "no longer has specify delays" "$log" || { echo "user sequence: a rebuild dropped the delays"; return 1; }
}
stage "user sequence" user_sequence || status=1

# Check, place, route and merge the proving block
stage "block" "$BIN/calm" block alu8_sel --no-signoff || status=1

# Sign off the library
stage "signoff run" signoff run signoff/calm.toml || status=1

echo "== pending items (signoff/pending)"
cat signoff/pending
exit $status
