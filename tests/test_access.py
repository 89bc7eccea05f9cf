"""Pin access tests"""

import json
import os
import time
from pathlib import Path

import pytest

from calm import access, cells, views
from calm.access import AccessError, Macro
from calm.cli import build_cell, main
from calm.template import SITE, full_name

CASES = Path(__file__).parent / "cases" / "access"
PIN = [["li1", 510, 1105, 680, 1615]]
CELL = Macro("calm_case__open", 1380, 4080, ("A",))


def site_lef(folder):
    path = Path(folder) / f"{SITE}.lef"
    views.write_site_lef(path)
    return path


def report(orientation, points, shapes=PIN, cell="calm_case__open", pin="A"):
    return {"orientation": orientation, "openroad": "test",
            "cells": {cell: {"orient": orientation, "pins": {pin: {"shapes": shapes, "points": points,
                                                                   "preferred": []}}}}}


def point(x, y, access_=("UP",), layer="li1"):
    return {"layer": layer, "x": x, "y": y, "access": list(access_)}


def judged(tmp_path, data, orientation="R0"):
    path = tmp_path / "access.json"
    path.write_text(json.dumps(data))
    results = access.judge(access.read(path, orientation), orientation, [CELL])
    for item in results:
        print(item, item.failure)
    return results


# Every cell of the library

def test_every_cell_has_access_on_its_pins(tmp_path):
    names = sorted(cells.builders())
    for name in names:
        build_cell(name, tmp_path)
    lefs = tmp_path / "views" / "lef"
    results = access.check(lefs / f"{SITE}.lef", sorted(lefs.glob("calm_sc12t__*.lef")), tmp_path / "access")
    print(access.table(results))
    judged_cells = {item.cell for item in results}
    assert {f"calm_sc12t__{name}" for name in names if name != "tapvpwrvgnd_1"} <= judged_cells
    assert {item.orientation for item in results} == {"R0", "MX"}
    assert [item.failure for item in results if item.failure] == []


# Case cells through OpenROAD

def test_open_pin_has_access_on_it(tmp_path):
    results = access.check(site_lef(tmp_path), [CASES / "calm_case__open.lef"], tmp_path / "access")
    print(access.table(results))
    assert [(item.orientation, item.failure) for item in results] == [("R0", None), ("MX", None)]
    assert all(item.on for item in results)


def test_pin_beside_a_jumper_has_access_only_off_it(tmp_path):
    results = access.check(site_lef(tmp_path), [CASES / "calm_case__offpin.lef"], tmp_path / "access")
    print(access.table(results))
    assert [item.orientation for item in results] == ["R0", "MX"]
    assert all(item.on == 0 and item.off > 0 for item in results)
    assert all("none on the pin" in item.failure for item in results)


def test_pin_under_met1_obstruction_has_no_access(tmp_path):
    with pytest.raises(AccessError, match="No access point for .*calm_case__covered") as error:
        access.check(site_lef(tmp_path), [CASES / "calm_case__covered.lef"], tmp_path / "access")
    print(error.value)


# Judging one report

@pytest.mark.parametrize("x, y, on", [
    (510, 1105, 1), (680, 1615, 1), (595, 1360, 1),
    (505, 1360, 0), (685, 1360, 0), (595, 1100, 0), (595, 1620, 0), (595, 1020, 0),
])
def test_point_must_lie_on_the_pin(tmp_path, x, y, on):
    [result] = judged(tmp_path, report("R0", [point(x, y)]))
    assert (result.on, result.off) == (on, 1 - on)


def test_planar_access_on_li1_is_off_the_pin(tmp_path):
    [result] = judged(tmp_path, report("R0", [point(595, 1360, ("EAST", "NORTH"))]))
    assert (result.on, result.off) == (0, 1)
    assert "none on the pin" in result.failure


def test_planar_access_on_a_met1_pin_is_on_it(tmp_path):
    shapes = [["met1", 400, 1380, 1200, 1520]]
    [result] = judged(tmp_path, report("R0", [point(600, 1450, ("EAST",), "met1")], shapes))
    assert (result.on, result.off) == (1, 0)


def test_point_on_another_layer_is_off_the_pin(tmp_path):
    [result] = judged(tmp_path, report("R0", [point(595, 1360, ("UP",), "met1")]))
    assert (result.on, result.off) == (0, 1)


def test_pin_without_points_fails(tmp_path):
    [result] = judged(tmp_path, report("R0", []))
    assert result.failure == "calm_case__open A in R0: no access point"


def test_one_point_on_the_pin_is_enough(tmp_path):
    [result] = judged(tmp_path, report("R0", [point(595, 1020), point(595, 1190)]))
    assert (result.on, result.off, result.failure) == (1, 1, None)


def test_preferred_point_is_counted_where_it_lies(tmp_path):
    data = report("R0", [point(595, 1020), point(595, 1190)])
    data["cells"]["calm_case__open"]["pins"]["A"]["preferred"] = [[595, 1020]]
    [result] = judged(tmp_path, data)
    assert (result.preferred_on, result.preferred_off) == (0, 1)


# Both orientations

@pytest.mark.parametrize("bad", ["R0", "MX"])
def test_both_orientations_are_judged(tmp_path, monkeypatch, bad):
    def fake_run(site, lefs, folder, orientation):
        folder = Path(folder) / orientation
        folder.mkdir(parents=True)
        path = folder / "access.json"
        points = [point(595, 1020)] if orientation == bad else [point(595, 1190)]
        path.write_text(json.dumps(report(orientation, points)))
        return path, [CELL]

    monkeypatch.setattr(access, "run", fake_run)
    results = access.check(None, [], tmp_path)
    failures = [item.failure for item in results if item.failure]
    print(failures)
    assert failures == [f"calm_case__open A in {bad}: 1 access points, none on the pin"]


# Missing and garbled reports

def test_missing_report_fails(tmp_path):
    with pytest.raises(AccessError, match="is missing"):
        access.read(tmp_path / "access.json", "R0")


@pytest.mark.parametrize("text, message", [
    ("{\"orientation\": \"R0\", ", "does not read as JSON"),
    ("[]", "has no cells"),
    (json.dumps({"orientation": "R0"}), "has no cells"),
    (json.dumps(report("MX", [])), "for orientation 'MX', not R0"),
    (json.dumps({"orientation": "R0", "cells": {"calm_case__open": {}}}), "has no pins"),
    (json.dumps(report("R0", [{"layer": "li1", "x": 1, "y": 2}])), "lacks layer, x, y or access"),
    (json.dumps(report("R0", [point("595", 1190)])), "is not a whole number"),
    (json.dumps(report("R0", [point(595.5, 1190)])), "is not a whole number"),
    (json.dumps(report("R0", [{"layer": "li1", "x": 1, "y": 2, "access": "UP"}])), "not a list of directions"),
    (json.dumps(report("R0", [], shapes=[])), "has no shapes"),
    (json.dumps(report("R0", [], shapes=[["li1", 510, 1105, 510, 1615]])), "is empty"),
    (json.dumps(report("R0", [], shapes=[[510, 1105, 680, 1615]])), "is not \\[layer"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "access.json"
    path.write_text(text)
    with pytest.raises(AccessError, match=message) as error:
        access.read(path, "R0")
    print(error.value)


def test_report_without_the_cell_fails(tmp_path):
    path = tmp_path / "access.json"
    path.write_text(json.dumps(report("R0", [], cell="calm_case__other")))
    with pytest.raises(AccessError, match="calm_case__open is missing from the R0 report"):
        access.judge(access.read(path, "R0"), "R0", [CELL])


def test_report_without_a_pin_fails(tmp_path):
    path = tmp_path / "access.json"
    path.write_text(json.dumps(report("R0", [point(595, 1190)])))
    with pytest.raises(AccessError, match="lacks pins B"):
        access.judge(access.read(path, "R0"), "R0", [Macro("calm_case__open", 1380, 4080, ("A", "B"))])


# Running OpenROAD

def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AccessError, match="openroad is not on PATH"):
        access.run(site_lef(tmp_path), [CASES / "calm_case__open.lef"], tmp_path / "access", "R0")


def test_missing_platform_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(AccessError, match="FLOW_HOME is not set"):
        access.run(site_lef(tmp_path), [CASES / "calm_case__open.lef"], tmp_path / "access", "R0")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(AccessError, match="sky130_fd_sc_hd.tlef is missing"):
        access.run(site_lef(tmp_path), [CASES / "calm_case__open.lef"], tmp_path / "access", "R0")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AccessError, match="calm_case__none.lef is missing: run calm build first"):
        access.run(site_lef(tmp_path), [CASES / "calm_case__none.lef"], tmp_path / "access", "R0")


def test_openroad_error_fails(tmp_path):
    lef = tmp_path / "calm_case__broken.lef"
    lef.write_text((CASES / "calm_case__open.lef").read_text().replace("RECT 0.510 1.105 0.680 1.615", "RECT 0.510"))
    with pytest.raises(AccessError, match="exited with 1 .*LEF data .* is discarded") as error:
        access.run(site_lef(tmp_path), [lef], tmp_path / "access", "R0")
    print(error.value)


def test_openroad_time_out_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "openroad").write_text("#!/bin/sh\nexec sleep 30\n")
    (tools / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(access, "FLOOR_S", 0.5)
    monkeypatch.setattr(access, "PIN_S", 0.25)
    started = time.monotonic()
    with pytest.raises(AccessError) as error:
        access.run(site_lef(tmp_path), [CASES / "calm_case__open.lef"], tmp_path / "access", "R0")
    print(error.value)
    log = tmp_path / "access" / "R0" / "openroad.log"
    assert str(error.value) == (f"openroad pin access in R0 ran past 0.75 s (0.5 s and 0.25 s for each of"
                                f" 1 signal pins), see {log}")
    assert time.monotonic() - started < 20


def test_time_limit_grows_with_the_pins():
    one, reckoned_one = access.time_limit([CELL])
    more, reckoned_more = access.time_limit([CELL, Macro("calm_case__wide", 2760, 4080, ("A0", "A1", "S", "X"))])
    print(reckoned_one, "|", reckoned_more)
    assert one == access.FLOOR_S + access.PIN_S
    assert more == access.FLOOR_S + 5 * access.PIN_S
    assert reckoned_more.endswith("for each of 5 signal pins")


# Command line

def test_access_command_needs_a_build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["access", "inv_1"]) == 2


def test_access_command_fails_on_a_pin_without_access_on_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    lefs = tmp_path / "build" / "views" / "lef"
    site_lef(lefs)
    text = (CASES / "calm_case__offpin.lef").read_text().replace("calm_case__offpin", full_name("inv_1"))
    (lefs / f"{full_name('inv_1')}.lef").write_text(text)
    assert main(["access", "inv_1"]) == 1


# Block and LEF reading

def test_lef_reader_lists_signal_pins():
    [macro] = access.macros((CASES / "calm_case__open.lef").read_text())
    assert macro == Macro("calm_case__open", 1380, 4080, ("A",))


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO"),
    ("MACRO calm_case__x\n  CLASS CORE ;\nEND calm_case__x\n", "has no SIZE"),
])
def test_lef_reader_refuses_a_garbled_lef(text, message):
    with pytest.raises(AccessError, match=message):
        access.macros(text)


def test_block_places_each_cell_once_in_the_orientation():
    text = access.block_def([CELL, Macro("calm_case__two", 2760, 4080, ("A",))], "MX")
    print(text)
    assert "- cell0 calm_case__open + PLACED ( 1840 0 ) FS ;" in text
    assert "- cell1 calm_case__two + PLACED ( 5060 0 ) FS ;" in text
    assert "ROW row0 calm12t 0 0 FS DO 21 BY 1 STEP 460 0 ;" in text


@pytest.mark.parametrize("cells_, orientation, message", [
    ([Macro("calm_case__odd", 1000, 4080, ())], "R0", "not a whole number of calm12t sites"),
    ([CELL], "R90", "orientation R90"),
])
def test_block_refuses_a_bad_placement(cells_, orientation, message):
    with pytest.raises(AccessError, match=message):
        access.block_def(cells_, orientation)
