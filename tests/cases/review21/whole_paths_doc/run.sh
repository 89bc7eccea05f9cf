#!/bin/bash
# Whole path figures in the guide case
set -u
echo "whole paths doc: the characterisation guide must give the whole-path test's per-stage figures and the"
echo "effective capacitance of a transmission-gate input, naming the run, in the section design review row P4-3 names"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
guide="$root/doc/characterisation.rst"
review="$root/doc/design_review.rst"
[ -f "$guide" ] && [ -f "$review" ] || { echo "cannot judge: doc/characterisation.rst or doc/design_review.rst is missing"; exit 2; }

# Take the section that the review table names for P4-3
title=$(grep -E "^\| P4-3 " "$review" | grep -oE "stated in the [A-Za-z -]+ section of" | head -n 1 \
    | sed -E 's/^stated in the (.*) section of$/\1/')
title=${title:-Whole paths}
echo "design review P4-3 names the section '$title'"

# Find the section and what it holds
section=$(awk -v title="$title" '
    $0 == title { inside = 1; print; next }
    inside && /^[A-Z][^ ].*$/ { getline underline; if (underline ~ /^[-=~]+$/) exit; print; print underline; next }
    inside { print }
' "$guide")
if [ -z "$section" ]; then
    echo "doc/characterisation.rst has no section '$title'; its sections are:"
    grep -B1 -E "^-{4,}$" "$guide" | grep -vE "^-{4,}$|^--$" | sed 's/^/  /'
    echo
    echo "FAULT PRESENT: the guide gives no per-stage figures and no effective capacitance of a transmission-gate"
    echo "input, which design review row P4-3 says it states"
    exit 1
fi
lines=$(echo "$section" | wc -l)
femtofarads=$(echo "$section" | grep -cE "[0-9.]+ ?fF")
picoseconds=$(echo "$section" | grep -cE "[0-9.]+ ?ps")
effective=$(echo "$section" | grep -ciE "effective")
named=$(echo "$section" | grep -cE "test_paths|commit [0-9a-f]{7,40}")
echo "section '$title': $lines lines, $picoseconds with ps figures, $femtofarads with fF figures,"\
     "$effective naming an effective capacitance, $named naming the run"
echo
if [ "$picoseconds" -eq 0 ] || [ "$femtofarads" -eq 0 ] || [ "$effective" -eq 0 ] || [ "$named" -eq 0 ]; then
    echo "FAULT PRESENT: the section lacks the per-stage figures, the effective capacitance or the run"
    exit 1
fi
echo "the guide gives the whole-path figures and names their run"
exit 0
