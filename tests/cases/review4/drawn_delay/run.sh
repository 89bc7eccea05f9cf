#!/bin/bash
# Drawn delay case
set -u
echo "drawn delay: the study's delay bench and bound on the drawn mux2_1 and einvp_1, beside the schematic it chose on"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review4_drawn_delay.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1 PYTHONDONTWRITEBYTECODE=1

# Build and extract both cells and their kit counterparts
echo "building and extracting mux2_1, einvp_1 and the kit cells"
"$root/.venv/bin/calm" build mux2_1 einvp_1 | tail -n 1
if ! signoff extract signoff/calm.toml calm_sc12t__mux2_1 calm_sc12t__einvp_1 sky130_fd_sc_hd__mux2_1 \
        sky130_fd_sc_hd__einvp_1 --to "$work/extracted" --out "$work/extract_work" > extract.log 2>&1; then
    tail -n 20 extract.log
    echo "cannot judge: signoff extract failed"
    rm -rf "$work"
    exit 2
fi

# Run the study's bench with the drawn cells added
"$root/.venv/bin/python" "$here/delays.py" "$work" "$work/extracted"
status=$?
echo
if [ $status -eq 1 ]; then
    echo "FAULT PRESENT: a chosen cell as drawn is slower than the study's delay bound, which the study judged on a schematic without wiring against the extracted kit cell"
elif [ $status -eq 0 ]; then
    echo "both drawn cells stay within the study's delay bound"
fi
rm -rf "$work"
exit $status
