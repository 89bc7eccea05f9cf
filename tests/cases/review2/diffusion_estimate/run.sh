#!/bin/bash
# Diffusion estimate case
set -u
echo "diffusion estimate: the chosen candidates as the study sizes them, as drawn and extracted, and the kit cell"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
work=$(mktemp -d -t review2_diffusion.XXXXXX)

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" OMP_NUM_THREADS=1

# Build and extract the drawn cells and the kit cells
echo "building and extracting mux2_1, einvp_1 and their kit cells"
"$root/.venv/bin/calm" build inv_1 mux2_1 einvp_1 conb_1 tapvpwrvgnd_1 | tail -n 5
signoff extract signoff/calm.toml calm_sc12t__mux2_1 calm_sc12t__einvp_1 \
    sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__einvp_1 || exit 2

# Compare the worst-state totals
"$root/.venv/bin/python" "$here/compare.py" "$work" "$work/run"
status=$?
echo
if [ $status -ne 0 ]; then
    echo "FAULT PRESENT: the drawn cells leak more than 5 % above the study's figures for them"
else
    echo "study estimates agree with the drawn cells within 5 %"
fi
rm -rf "$work"
exit $status
