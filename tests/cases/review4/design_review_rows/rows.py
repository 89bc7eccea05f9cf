"""Design review rows for the repairs of the landed cells"""

import re
import sys
from pathlib import Path

root = Path(sys.argv[1])
PAGE = root / "doc" / "design_review.rst"

# List each finding with the tests added for it
FINDINGS = {
    "choice at 25 C": ("test_choice_takes_the_lower_cold_figure", "test_hot_figure_just_past_the_kit_cells_is_not_eligible"),
    "leakage split by device": ("test_split_by_device_sums_to_the_bench_total",),
    "Liberty read back by when": ("test_leakage_reads_back_by_when",),
    "turn-off in both orders": ("test_specify_paths_turn_off_at_the_greatest_disable_edge",),
    "pin strips in the router tests": ("test_misses_finds_a_port_without_a_strip", "test_every_port_keeps_via_room"),
    "pin access of mux2_1's S": ("test_every_cell_has_access_on_its_pins",),
    "temperature range and bounds in calm leak": ("test_cli_leak_refuses_a_temperature_outside_the_range",
                                                   "test_leak_prints_conb_as_bounds"),
}

# Check that every named test exists, so the case cannot pass on a renamed one
tests = "\n".join(path.read_text() for path in (root / "tests").glob("test_*.py"))
for finding, names in FINDINGS.items():
    for name in names:
        if not re.search(rf"^def {name}\(", tests, re.M):
            print(f"cannot judge: {name} is not a test any more")
            sys.exit(2)

# Look for each finding's tests on the design review page
text = PAGE.read_text()
missing = []
for finding, names in FINDINGS.items():
    named = [name for name in names if name in text]
    print(f"{finding}: {'named ' + ', '.join(named) if named else 'no row names ' + ' or '.join(names)}")
    if not named:
        missing.append(finding)
print(f"{len(missing)} of {len(FINDINGS)} findings have no row on the design review page")
sys.exit(1 if missing else 0)
