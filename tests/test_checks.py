"""Own psdm clearance check"""

import importlib.util
from pathlib import Path

import pytest

import calm.cells
from calm import cells, checks
from calm.cells import Cell, tap
from calm.cli import main
from calm.geometry import Rect, Shapes, nm
from calm.rules import load_rules
from calm.template import full_name

LIMIT = nm(load_rules()["licon.9"])
CASE = Path(__file__).parent / "cases" / "psdm_contact" / "draw.py"


def contact_cell(licon_top, psdm_bottom, width=1380, on_diffusion=False):
    shapes = Shapes()
    licon = Rect(400, licon_top - 170, 570, licon_top)
    shapes.add("licon", licon)
    shapes.add("diff" if on_diffusion else "poly", licon.grow(80, 50))
    shapes.add("psdm", Rect(0, psdm_bottom, width, 4270))
    return Cell("probe", width, shapes, {}, [], {})


@pytest.mark.parametrize("gap, misses", [(LIMIT, 0), (LIMIT - 5, 1), (LIMIT + 5, 0), (-100, 1)])
def test_contact_to_psdm_limit(gap, misses):
    cell = contact_cell(2215, 2215 + gap)
    print(f"gap {gap} nm gives {len(checks.psdm_clearance(cell, []))} misses")
    assert len(checks.psdm_clearance(cell, [])) == misses


def test_diffusion_contact_is_not_a_poly_contact():
    cell = contact_cell(2215, 2215, on_diffusion=True)
    assert checks.poly_contacts(cell) == []


@pytest.mark.parametrize("x0", [0, 1380 - 170])
def test_neighbour_psdm_counts_on_both_sides(x0):
    shapes = Shapes()
    licon = Rect(x0, 1365, x0 + 170, 1535)
    shapes.add("licon", licon)
    shapes.add("poly", licon.grow(80, 50))
    cell = Cell("probe", 1380, shapes, {}, [], {})

    # Place a neighbour whose psdm ends just under the contact's limit
    neighbour_shapes = Shapes()
    neighbour_shapes.add("psdm", Rect(0, 190, 460, 1365 - LIMIT + 5))
    neighbour = Cell("side", 460, neighbour_shapes, {}, [], {})
    assert len(checks.psdm_clearance(cell, [neighbour])) == 1

    neighbour_shapes.items[0].rect = Rect(0, 190, 460, 1365 - LIMIT)
    assert checks.psdm_clearance(cell, [neighbour]) == []


@pytest.mark.parametrize("short", ["inv_1", "conb_1"])
def test_library_cells_keep_clear(short):
    cell = cells.build(short)
    assert checks.poly_contacts(cell)
    assert checks.psdm_clearance(cell, [cell, cells.build("tapvpwrvgnd_1")]) == []


def test_mirrored_neighbour_is_placed_too():
    shapes = Shapes()
    licon = Rect(1380 - 170, 1365, 1380, 1535)
    shapes.add("licon", licon)
    shapes.add("poly", licon.grow(80, 50))
    cell = Cell("probe", 1380, shapes, {}, [], {})

    # Give the neighbour psdm on its right half only, which faces the cell once mirrored
    neighbour_shapes = Shapes()
    neighbour_shapes.add("psdm", Rect(230, 190, 460, 1300))
    neighbour = Cell("side", 460, neighbour_shapes, {}, [], {})
    assert len(checks.psdm_clearance(cell, [neighbour])) == 1


@pytest.mark.parametrize("gap, builds", [(LIMIT - 5, False), (LIMIT, True)])
def test_build_command_holds_contacts_off_psdm(monkeypatch, tmp_path, capsys, gap, builds):
    spec = importlib.util.spec_from_file_location("psdm_contact", CASE)
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    monkeypatch.setattr(calm.cells, "builders", lambda: {"inv_1": lambda: case.build(gap),
                                                         "tapvpwrvgnd_1": tap.build})
    monkeypatch.chdir(tmp_path)

    # Build it as calm build inv_1 would
    status = main(["build", "inv_1"])
    error = capsys.readouterr().err
    print(f"gap {gap} nm: exit {status} {error}")
    gds = tmp_path / "build" / "gds" / f"{full_name('inv_1')}.gds"
    if builds:
        assert status == 0 and gds.is_file()
    else:
        assert status != 0
        assert "licon.9" in error
        assert not gds.exists()
