#!/bin/bash
# Antenna result record case
set -u
echo "antenna run record: the block guide's antenna row must name the run that made it"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
guide="$root/doc/block.rst"
[ -f "$guide" ] || { echo "cannot judge: the block guide is missing"; exit 2; }

# Show the antenna row and the sentence that names its run
row=$(grep -A1 "^Antenna violations" "$guide" | tr -s ' ' | tr '\n' ' ')
[ -n "$row" ] || { echo "cannot judge: the block guide has no antenna row"; exit 2; }
echo "results row: $row"
sentence=$(tr '\n' ' ' < "$guide" | tr -s ' ' | grep -oE "The antenna row comes from .*? cores\." | sed -E 's/ cores\..*/ cores./')
[ -n "$sentence" ] || { echo "cannot judge: no sentence names the antenna row's run"; exit 2; }
echo "its record: $sentence"

# Take the commit the sentence names and look it up
commit=$(echo "$sentence" | grep -oE "commit [^ ,]+" | head -n 1 | cut -d' ' -f2)
echo "named commit: '$commit'"
if ! echo "$commit" | grep -qE '^[0-9a-f]{7,40}$'; then
    echo
    echo "FAULT PRESENT: the antenna row's run names '$commit', which is not a commit, so no run is recorded for it"
    exit 1
fi
if git -C "$root" rev-parse --git-dir > /dev/null 2>&1; then
    git -C "$root" cat-file -e "$commit^{commit}" 2>/dev/null || {
        echo; echo "FAULT PRESENT: commit $commit is not in this repository's history"; exit 1; }
    echo "commit $commit is in the history"
else
    echo "note: no git history here, so the commit's existence is not looked up"
fi
echo "the antenna row names a real run"
exit 0
