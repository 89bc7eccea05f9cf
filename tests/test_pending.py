"""Pending rows for parts not built yet"""

import re
from pathlib import Path

import pytest

from calm import cells
from calm.study import leakage

ROOT = Path(__file__).resolve().parents[1]

# Cells of the plan, release 1 and 2
PLANNED = ("inv_1", "mux2_1", "einvp_1", "conb_1", "tapvpwrvgnd_1", "inv_2", "buf_2", "mux2i_1", "mux4_1",
           "ebufn_2", "fill_1", "fill_2")


def keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def bus_drivers(netlist):
    """Cell kinds that drive alu8_sel's result bus R."""
    drivers = set()
    for kind, body in re.findall(r"^\s*calm_sc12t__(\w+)\s+\w+\s*\((.*?)\);", netlist, re.M | re.S):
        if re.search(r"\.(Z|X|Y)\(\s*R\[", body):
            drivers.add(kind)
    return drivers


def missing_rows(pending, built, drivers):
    """Rows the pending list lacks, and rows it keeps for parts now built."""
    rows = keys(pending)
    lacking, stale = [], []
    for name in PLANNED:
        key = f"plan:cell:{name}"
        if name not in built and key not in rows:
            lacking.append(key)
        if name in built and key in rows:
            stale.append(key)
    bus = "plan:block:ebufn_bus"
    if drivers != {"ebufn_2"} and bus not in rows:
        lacking.append(bus)
    if drivers == {"ebufn_2"} and bus in rows:
        stale.append(bus)
    return lacking, stale


def test_pending_lists_every_part_not_built():
    pending = (ROOT / "signoff" / "pending").read_text()
    drivers = bus_drivers((ROOT / "flow" / "alu8_sel.v").read_text())
    print(f"bus drivers: {sorted(drivers)}, built cells: {sorted(cells.builders())}")
    assert drivers, "no driver of R found in flow/alu8_sel.v"
    assert missing_rows(pending, set(cells.builders()), drivers) == ([], [])


@pytest.mark.parametrize("drivers, pending, expected", [
    ({"einvp_1"}, "plan:cell:ebufn_2  x\n", (["plan:block:ebufn_bus"], [])),
    ({"einvp_1"}, "plan:cell:ebufn_2  x\nplan:block:ebufn_bus  x\n", ([], [])),
    ({"ebufn_2"}, "plan:block:ebufn_bus  x\n", ([], ["plan:block:ebufn_bus"])),
    ({"ebufn_2", "einvp_1"}, "", (["plan:block:ebufn_bus"], [])),
])
def test_bus_row_follows_the_drivers(drivers, pending, expected):
    built = set(PLANNED) - {"ebufn_2"} if "ebufn_2" not in drivers else set(PLANNED)
    print(drivers, repr(pending))
    assert missing_rows(pending, built, drivers) == expected


def test_cell_rows_follow_the_builders():
    rows = "".join(f"plan:cell:{name}  x\n" for name in PLANNED if name != "mux4_1")
    lacking, stale = missing_rows(rows + "plan:block:ebufn_bus x\n", {"inv_1", "mux4_1"}, {"einvp_1"})
    print(lacking, stale)
    assert lacking == []
    assert stale == ["plan:cell:inv_1"]
    lacking, _ = missing_rows("plan:block:ebufn_bus x\n", {"inv_1"}, {"einvp_1"})
    assert "plan:cell:mux2_1" in lacking and "plan:cell:inv_1" not in lacking


def test_bus_drivers_read_the_netlist():
    netlist = """
  calm_sc12t__einvp_1 drv_sum0 (.A(n1), .TE(en0), .Z(R[0]));
  calm_sc12t__inv_1 inv_sum0 (.A(SUM[0]), .Y(n1));
  calm_sc12t__ebufn_2 drv_and0 (
    .A(AND[0]), .TE_B(en1), .Z(R[0]));
"""
    assert bus_drivers(netlist) == {"einvp_1", "ebufn_2"}
    assert bus_drivers("") == set()


def test_inverter_study_row_follows_the_study():
    studied = {plan.short for plan in leakage.CELLS}
    rows = keys((ROOT / "signoff" / "pending").read_text())
    print(f"cells in the leakage study: {sorted(studied)}")
    assert ("plan:study:inverters" in rows) == (not {"inv_1", "inv_2", "buf_2"} <= studied)
