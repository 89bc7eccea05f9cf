#!/bin/bash
# Block run record case
set -u
echo "block run record: the proving block's wall time and the run behind the routed figures, in doc/block.rst and doc/template.rst"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
cd "$root"
for page in doc/block.rst doc/template.rst calm/template_doc.py; do
    [ -f "$page" ] || { echo "cannot judge: $page is missing"; exit 2; }
done

# Look for the run that the pages cite
status=0
hits=$(grep -nE "RUN_(COMMIT|TIME)" doc/block.rst doc/template.rst calm/template_doc.py)
if [ -n "$hits" ]; then
    echo "$hits"
    status=1
fi

# Read the wall time row
row=$(grep -E "^Block stage wall time" doc/block.rst)
echo "wall time row: ${row:-none}"
if ! echo "$row" | grep -qE "[0-9]+(\.[0-9]+)? *(s|min)\b"; then
    echo "the wall time row gives no time"
    status=1
fi
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: the pages cite a run of .ci/run by a placeholder commit and give no block stage wall time"
else
    echo "the pages name the run and give the block stage wall time"
fi
exit "$status"
