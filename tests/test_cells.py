"""Cell generators, views and command line"""

import copy

import gdstk
import pytest

import calm.cells
import calm.rules
from calm import views
from calm.cells import CellError, build, builders, frame, place, signal_pin
from calm.cells import inv
from calm.cells.common import expect, only
from calm.cli import main
from calm.geometry import Rect, Shapes, nm
from calm.rules import load_rules
from calm.schematic import Device, SchematicError, parse
from calm.template import full_name, pulldown_length, template

NAMES = ("inv_1", "mux2_1", "einvp_1", "conb_1", "tapvpwrvgnd_1")

INVERTER = """* inverter
.subckt calm_sc12t__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l={length}
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
{extra}.ends
"""


def inverter(length=None, extra=""):
    length = pulldown_length() / 1000 if length is None else length
    return INVERTER.format(length=f"{length:g}", extra=extra)


def r(name):
    return nm(load_rules()[name])


@pytest.fixture(scope="module")
def cells():
    return {name: build(name) for name in NAMES}


@pytest.fixture
def fresh_template():
    template.cache_clear()
    yield
    template.cache_clear()


def pin_tracks_covered(rects):
    """Routing tracks at which an mcon square fits inside one of rects."""
    size = r("mcon.1")
    half = size // 2
    return sorted({y for y in template().pin_tracks for rect in rects
                   if rect.width >= size and rect.y0 <= y - half and y + half <= rect.y1})


# Cell drawings

@pytest.mark.parametrize("name", NAMES)
def test_cell_builds_on_whole_sites(cells, name):
    cell = cells[name]
    print(f"{cell.name}: {cell.width} nm, {len(cell.shapes.items)} shapes")
    assert cell.name == full_name(name)
    assert cell.width > 0
    assert cell.width % template().site_width == 0


@pytest.mark.parametrize("name", NAMES)
def test_cell_on_grid(cells, name):
    assert views.off_grid(cells[name]) == []


@pytest.mark.parametrize("name", ["inv_1", "mux2_1", "einvp_1", "conb_1"])
def test_signal_pins_span_two_tracks(cells, name):
    cell = cells[name]
    signals = [pin for pin in cell.pins.values() if pin.use == "SIGNAL"]
    assert signals
    for pin in signals:
        rects = [rect for layer, rect in pin.shapes if layer == "li"]
        tracks = pin_tracks_covered(rects)
        print(f"{name} {pin.name}: tracks {tracks}")
        assert len(tracks) >= 2
        for rect in rects:
            assert any(shape.rect == rect and shape.net == pin.name for shape in cell.shapes.on("li"))


def test_pin_track_check_just_past_limit():
    tracks = template().pin_tracks
    half = r("mcon.1") // 2
    exact = Rect(100, tracks[1] - half, 100 + r("mcon.1"), tracks[2] + half)
    assert pin_tracks_covered([exact]) == [tracks[1], tracks[2]]
    assert pin_tracks_covered([Rect(exact.x0, exact.y0 + 5, exact.x1, exact.y1)]) == [tracks[2]]
    assert pin_tracks_covered([Rect(exact.x0, exact.y0, exact.x1 - 5, exact.y1)]) == []


@pytest.mark.parametrize("name", NAMES)
def test_wells_and_implants_reach_cell_edges(cells, name):
    cell = cells[name]
    over = template().implant_overhang
    for layer in ("nsdm", "psdm", "hvtp", "nwell"):
        rects = [shape.rect for shape in cell.shapes.on(layer)]
        left, right = min(rect.x0 for rect in rects), max(rect.x1 for rect in rects)
        print(f"{name} {layer}: {left} to {right}")
        if layer == "nwell":
            assert (left, right) == (-over, cell.width + over)
        else:
            assert left <= 0 and right >= cell.width


def test_tap_cell_implants_reversed(cells):
    tap_cell, inverter_cell = cells["tapvpwrvgnd_1"], cells["inv_1"]

    # Check the normal split first
    nsdm = [shape.rect for shape in inverter_cell.shapes.on("nsdm")]
    psdm = [shape.rect for shape in inverter_cell.shapes.on("psdm")]
    assert max(rect.y1 for rect in nsdm) <= min(rect.y0 for rect in psdm)

    nsdm = [shape.rect for shape in tap_cell.shapes.on("nsdm")]
    psdm = [shape.rect for shape in tap_cell.shapes.on("psdm")]
    assert max(rect.y1 for rect in psdm) < min(rect.y0 for rect in nsdm)
    assert max(rect.y1 for rect in psdm) < template().nwell_bottom <= min(rect.y0 for rect in nsdm)
    (lower, upper) = sorted((shape.rect for shape in tap_cell.shapes.on("tap")), key=lambda rect: rect.y0)
    assert any(rect.contains(lower) for rect in psdm)
    assert any(rect.contains(upper) for rect in nsdm)


def test_frame_refuses_part_site():
    with pytest.raises(CellError, match="whole number of sites"):
        frame(template().site_width + 5)


@pytest.mark.parametrize("span", [300, 590, 600, 810, 1000])
def test_place_centres_span(span):
    width, x0 = place(span)
    half_space = (r("diff/tap.3") + 1) // 2
    print(f"span {span}: width {width}, x0 {x0}")
    assert width % template().site_width == 0
    assert x0 % 5 == 0
    assert x0 >= half_space and width - x0 - span >= half_space


def device(kind, length):
    model = "sky130_fd_pr__nfet_01v8" if kind == "nfet" else "sky130_fd_pr__pfet_01v8_hvt"
    return Device("M" + kind, "Y", "A", "VGND", "VNB", model, 650, length)


@pytest.mark.parametrize("lengths", [(180, 150), (150, 180)])
def test_inverter_gate_join_takes_narrower_gate(lengths):
    shapes = Shapes()
    pull_down, pull_up = device("nfet", lengths[0]), device("pfet", lengths[1])
    inv.draw(shapes, 275, (0, 1380), pull_down, pull_up)
    tpl = template()
    joins = [shape.rect for shape in shapes.on("poly")
             if shape.rect.y0 <= tpl.channel[0] and shape.rect.y1 >= tpl.channel[1]]
    print(f"gate lengths {lengths}: join {joins}")
    assert [rect.width for rect in joins] == [min(lengths)]


@pytest.mark.parametrize("lengths", [(180, 150), (150, 200)])
def test_inverter_span_takes_wider_fet(lengths):
    from calm.devices import fet_span
    pull_down, pull_up = device("nfet", lengths[0]), device("pfet", lengths[1])
    spans = (fet_span("nfet", [lengths[0]], ["VGND", "Y"]), fet_span("pfet", [lengths[1]], ["VPWR", "Y"]))
    assert spans[0] != spans[1]
    assert inv.span(pull_down, pull_up) == max(spans)


@pytest.mark.parametrize("order", [0, 1])
def test_signal_pin_label_on_tallest_shape(order):
    short, tall = Rect(0, 0, 400, 170), Rect(100, 0, 270, 1000)
    shapes = Shapes()
    rects = (short, tall) if order == 0 else (tall, short)
    pin = signal_pin(shapes, "A", "INPUT", *rects)
    (label,) = shapes.labels
    assert (label.x, label.y) == (185, 500)
    assert [rect for _, rect in pin.shapes] == list(rects)


# Schematic checks

def test_expect_accepts_library_length():
    schematic = parse(inverter())
    found = expect(schematic, "nfet", "A", "Y", "VGND")
    assert found.length == pulldown_length()


@pytest.mark.parametrize("step", [-30, 5])
def test_expect_refuses_other_pulldown_length(step):
    length = (pulldown_length() + step) / 1000
    schematic = parse(inverter(length=length))
    print(f"nfet at L = {length} um")
    with pytest.raises(CellError, match="pull-down length"):
        expect(schematic, "nfet", "A", "Y", "VGND")


def test_expect_refuses_wrong_bulk():
    schematic = parse(inverter().replace("VGND VNB sky130", "VGND VPB sky130"))
    with pytest.raises(CellError, match="found 0"):
        expect(schematic, "nfet", "A", "Y", "VGND")


def write_schematic(monkeypatch, tmp_path, text):
    monkeypatch.setattr(calm.cells, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / f"{full_name('inv_1')}.spice").write_text(text)


def test_build_from_written_schematic(monkeypatch, tmp_path):
    write_schematic(monkeypatch, tmp_path, inverter())
    assert build("inv_1").width > 0


def test_build_refuses_other_pulldown_length(monkeypatch, tmp_path):
    write_schematic(monkeypatch, tmp_path, inverter(length=0.15))
    with pytest.raises(CellError, match="pull-down length"):
        build("inv_1")


@pytest.mark.parametrize("extra, message", [
    ("XMX Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18\n", "found 2"),
    ("XMX Y Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n", "not drawn"),
])
def test_build_refuses_extra_device(monkeypatch, tmp_path, extra, message):
    write_schematic(monkeypatch, tmp_path, inverter(extra=extra))
    with pytest.raises(CellError, match=message):
        build("inv_1")


def test_only_names_extra_devices():
    schematic = parse(inverter(extra="XMX Y Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"))
    with pytest.raises(CellError, match="XMX"):
        only(schematic, schematic.devices[:2])


# Levels with the tie pair wrong
WRONG_STATE = {"HI": 0, "LO": 1, "VGND": 0, "VPWR": 1}


def devices_on(netlist, levels):
    return [device.name for device in netlist.devices if levels[device.gate] == (device.kind == "nfet")]


def test_conb_1_wrong_state_turns_both_devices_off():
    netlist = calm.cells.schematic("conb_1")
    print(f"{netlist.name}: {[(device.name, device.gate) for device in netlist.devices]}")
    assert devices_on(netlist, WRONG_STATE) == []
    keeper = netlist.text.replace(".ends", "XMK HI VPWR VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18\n.ends")
    assert devices_on(parse(keeper), WRONG_STATE) == ["XMK"]


def test_build_refuses_missing_schematic(monkeypatch, tmp_path):
    monkeypatch.setattr(calm.cells, "ROOT", tmp_path)
    with pytest.raises(SchematicError, match="missing"):
        build("inv_1")


def test_tap_cell_refuses_devices(monkeypatch, tmp_path):
    monkeypatch.setattr(calm.cells, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    text = inverter().replace("calm_sc12t__inv_1", full_name("tapvpwrvgnd_1"))
    (tmp_path / "cells" / f"{full_name('tapvpwrvgnd_1')}.spice").write_text(text)
    with pytest.raises(CellError, match="no devices"):
        build("tapvpwrvgnd_1")


def test_unknown_cell():
    with pytest.raises(CellError, match="conb_1, einvp_1, inv_1, mux2_1, tapvpwrvgnd_1"):
        build("nand_9")


# Views

def test_off_grid_finds_shape_and_label(cells):
    cell = copy.deepcopy(cells["inv_1"])
    cell.shapes.add("met1", Rect(5, 5, 200, 200), "A")
    assert views.off_grid(cell) == []
    cell.shapes.add("met1", Rect(5, 5, 201, 200), "A")
    cell.shapes.label("li.label", "A", 102, 100)
    found = views.off_grid(cell)
    print(f"off grid: {found}")
    assert len(found) == 2


def test_gds_writer_refuses_off_grid(cells, tmp_path):
    cell = copy.deepcopy(cells["inv_1"])
    cell.shapes.add("li", Rect(0, 0, 171, 170), "A")
    with pytest.raises(ValueError, match="grid"):
        views.write_gds(cell, tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


# Command line

def test_cli_build_writes_views(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["build", "inv_1"]) == 0
    print(capsys.readouterr().out)
    name = full_name("inv_1")
    gds = tmp_path / "build" / "gds" / f"{name}.gds"

    # Check the 1 nm database unit and the boundary
    unit, precision = gdstk.gds_units(str(gds))
    assert unit == pytest.approx(1e-6)
    assert precision == pytest.approx(1e-9)
    assert set(gdstk.read_rawcells(str(gds))) == {name}
    (top,) = gdstk.read_gds(str(gds)).top_level()
    boundary = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (81, 4)]
    corners = [tuple(nm(value) for point in polygon.bounding_box() for value in point) for polygon in boundary]
    assert corners == [(0, 0, 1380, 4080)]
    assert (tmp_path / "build" / "gds" / f"{full_name('tapvpwrvgnd_1')}.gds").is_file()

    views_folder = tmp_path / "build" / "views"
    lef = (views_folder / "lef" / f"{name}.lef").read_text()
    assert f"MACRO {name}" in lef and "SIZE 1.380 BY 4.080 ;" in lef
    assert "SIZE 0.460 BY 4.080 ;" in (views_folder / "lef" / "calm12t.lef").read_text()
    assert "assign Y = ~A;" in (views_folder / "verilog" / f"{name}.v").read_text()
    cdl = (views_folder / "cdl" / f"{name}.cdl").read_text()
    assert f".SUBCKT {name} A VGND VNB VPB VPWR Y" in cdl
    assert "nfet_01v8 w=0.65 l=0.18" in cdl


def test_cli_unknown_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["build", "nand_9"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "nand_9" in error
    assert all(name in error for name in builders())
    assert main(["check", "nand_9"]) == 2


def test_cli_unknown_kit(monkeypatch, tmp_path, capsys, fresh_template):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setattr(calm.rules, "_cache", {})
    assert main(["build", "inv_1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "nokit" in error
    assert not (tmp_path / "build" / "gds" / f"{full_name('inv_1')}.gds").exists()


def test_cli_empty_kit_root(monkeypatch, tmp_path, capsys, fresh_template):
    kit_root = tmp_path / "kits"
    kit_root.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit_root))
    monkeypatch.setattr(calm.rules, "_cache", {})
    assert main(["build", "inv_1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "kit folder" in error


def test_cli_check_needs_built_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["check", "inv_1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"build/gds/{full_name('inv_1')}.gds is missing" in error


def test_cli_check_needs_tap_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["build", "inv_1"]) == 0
    (tmp_path / "build" / "gds" / f"{full_name('tapvpwrvgnd_1')}.gds").unlink()
    assert main(["check", "inv_1"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"build/gds/{full_name('tapvpwrvgnd_1')}.gds is missing" in error


def test_cli_check_runs_signoff_from_the_project_root(monkeypatch, tmp_path):
    import calm.cli

    monkeypatch.chdir(tmp_path)
    assert main(["build", "inv_1"]) == 0
    calls = []

    class Finished:
        returncode = 0

    def record(arguments, cwd=None):
        calls.append((arguments, cwd))
        return Finished()

    monkeypatch.setattr(calm.cli.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(calm.cli.subprocess, "run", record)
    assert main(["check", "inv_1"]) == 0
    arguments, cwd = calls[0]
    assert cwd == calm.cells.ROOT
    config = (tmp_path / "build" / "check" / "inv_1.toml").read_text()
    print(config)
    assert f'layout = "{tmp_path.resolve()}/build/gds/{{cell}}.gds"' in config
    assert 'schematic = "cells/{cell}.spice"' in config
