#!/bin/bash
# Built order diffusion test case
set -u
echo "built order diffusion: tests/test_cell_figures.py must still compare einvp_1's extracted drain and source"
echo "sums with the generator's own for the order calm build draws, now that einvp.build takes no default order"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review16_order.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

command -v signoff > /dev/null || { echo "cannot judge: signoff is not on PATH"; finish 2; }

# Show where the test takes its order from
PYTHONPATH="$root" "$bin/python" - "$root" <<'PY'
import inspect
import sys

sys.path.insert(0, sys.argv[1])
from calm.cells import einvp

print(f"einvp.ORDER: {getattr(einvp, 'ORDER', 'not defined')}, "
      f"einvp.build's default order: {inspect.signature(einvp.build).parameters['order'].default!r}")
PY

# Run the einvp_1 test alone, its build in a temporary folder
cd "$root"
export PYTHONDONTWRITEBYTECODE=1
"$bin/python" -m pytest -q -p no:cacheprovider --basetemp "$work/pytest" \
    "tests/test_cell_figures.py::test_extracted_diffusion_is_the_generators_own[einvp_1-calm.cells.einvp]" \
    > "$work/pytest.log" 2>&1
status=$?
grep -E "CellError|Error:|passed|failed|error" "$work/pytest.log" | tail -n 4
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: the test reads the built order from einvp.build's default, which is now None, so it asks"
    echo "einvp.arrange for order None and fails before it compares anything"
    finish 1
fi
[ "$status" -eq 0 ] || { echo "cannot judge: pytest did not run the test (exit $status)"; finish 2; }
echo "the test compares einvp_1's extraction with the generator's figures and passes"
finish 0
