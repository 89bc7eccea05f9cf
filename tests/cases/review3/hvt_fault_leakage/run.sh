#!/bin/bash
# Leakage half of the hvt fault case
set -u
echo "hvt fault leakage: the mux2_1_hvt_arcs fault under signoff's arcs check, and which of its items fail"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review3_hvt_leakage.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1

# Find the patch of the arcs entry
patch_file=$("$root/.venv/bin/python" - <<'PY'
import tomllib
faults = tomllib.load(open("signoff/calm.toml", "rb")).get("fault", [])
found = [entry["patch"] for entry in faults if entry.get("fails") == "arcs" and "hvt" in entry["patch"]]
print(found[0] if len(found) == 1 else "")
PY
)
if [ -z "$patch_file" ]; then
    echo "cannot judge: no single [[fault]] with fails = \"arcs\" on an hvt patch"
    rm -rf "$work"
    exit 2
fi
echo "applying $patch_file"
if ! patch -s -p1 < "$patch_file"; then
    echo "cannot judge: the patch does not apply"
    rm -rf "$work"
    exit 2
fi

# Build the patched cells and run the arcs check on them
echo "building every cell with the fault"
"$root/.venv/bin/calm" build inv_1 mux2_1 einvp_1 conb_1 tapvpwrvgnd_1 | tail -n 1
echo "running signoff's arcs check"
signoff run signoff/calm.toml --only arcs -v -j "${CALM_JOBS:-$(nproc)}" > arcs.log 2>&1
grep -E "^(PASS|FAIL|ERROR) +arcs" arcs.log
echo "mux2_1 leakage items:"
grep -E "calm_sc12t__mux2_1/[^ ]*/leakage/" arcs.log | sed 's/^ *//' | cut -c1-200
caught=$(grep -cE "^ *fail calm_sc12t__mux2_1/[^ ]*/(delay|slew)/" arcs.log)
leakage=$(grep -cE "^ *fail calm_sc12t__mux2_1/[^ ]*/leakage/" arcs.log)
echo "failing mux2_1 items: $caught delay or slew, $leakage leakage"

echo
if [ "$leakage" -eq 0 ]; then
    echo "FAULT PRESENT: the arcs entry of the hvt fault is caught only through $caught delay and slew items; every leakage item passes, so the entry shows no leakage caught against the Liberty"
    status=1
else
    echo "the fault moves a leakage state past signoff's bound"
    status=0
fi
rm -rf "$work"
exit $status
