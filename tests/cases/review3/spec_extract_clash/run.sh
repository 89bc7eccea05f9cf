#!/bin/bash
# Spec bench extraction clash case
set -u
echo "spec extract clash: signoff's spec check runs each leak bench at 25 C and 125 C at once, and each extracts the kit cell"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review3_spec_clash.XXXXXX)
runs=3
clashes=0
missing=0

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
ln -s "$root/.venv" "$work/.venv"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1

# Build the cells for signoff's extraction
echo "building every cell"
"$root/.venv/bin/calm" build inv_1 mux2_1 einvp_1 conb_1 tapvpwrvgnd_1 | tail -n 1

# Run the spec check a few times, because the clash is a race
for run in $(seq $runs); do
    echo
    echo "== spec run $run of $runs"
    signoff run signoff/calm.toml --only spec -v -j "${CALM_JOBS:-$(nproc)}" > "spec_$run.log" 2>&1
    grep -E "^(PASS|FAIL|ERROR|OPEN) +spec" "spec_$run.log"
    grep -oE "at tt_025C_1v80( temp=125)?, the command of bench leak_[a-z0-9_]+ exited with [0-9]+: SIGNOFF ERROR: another run is using [^;]+" \
        "spec_$run.log" | sort -u > "clash_$run.txt"
    sed 's/^/  /' "clash_$run.txt"
    found=$(wc -l < "clash_$run.txt")
    lost=$(grep -cE "error (mux2_1|einvp_1)_leakage: .*another run is using" "spec_$run.log")
    echo "run $run: $found bench runs refused by signoff extract, $lost locked rows without a value"
    clashes=$((clashes + found))
    missing=$((missing + lost))

    # Count a locked row with no passing value as lost too
    for row in mux2_1_leakage einvp_1_leakage; do
        if ! grep -qE "pass $row: " "spec_$run.log"; then
            echo "run $run: $row has no passing value"
            missing=$((missing + 1))
        fi
    done
done

echo
if [ $clashes -ne 0 ] || [ $missing -ne 0 ]; then
    echo "FAULT PRESENT: $clashes of $((runs * 4)) leak bench runs failed on signoff extract's shared work folder ($missing locked rows without a value)"
    status=1
else
    echo "every leak bench run extracted its kit cell"
    status=0
fi
rm -rf "$work"
exit $status
