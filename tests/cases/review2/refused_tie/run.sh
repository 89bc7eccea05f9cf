#!/bin/bash
# Refused figure in the tie-break
set -u
echo "refused tie: the study's own choice on the committed calm/data/leakage.csv"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
cd "$root"

# Run the project's choice and look for dominating rivals
"$root/.venv/bin/python" "$here/dominated.py"
status=$?
echo
if [ $status -ne 0 ]; then
    echo "FAULT PRESENT: the choice passes over a candidate that is lower at 25 C at both gmin values and tied at 125 C"
else
    echo "no chosen candidate is dominated by a refused one"
fi
exit $status
