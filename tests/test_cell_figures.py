"""Figures of the redrawn cells"""

import subprocess
import sys
import time

import pytest

from calm import cli
from calm.cells import einvp, figures, mux, rows, schematic
from calm.cells.figures import FigureError
from calm.char import liberty
from calm.pdk import kit_file
from calm.template import full_name

FIRST = [1.0, 2.0, 4.0]
SECOND = [10.0, 20.0, 40.0]
# Rising then falling along both indices, so that each interval has neighbours in either order
VALUES = [[1.0, 3.0, 2.0],
          [5.0, 9.0, 4.0],
          [2.0, 6.0, 0.0]]

SITE_LEF = """SITE calm12t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END calm12t
"""

NETLIST = """* cellx, extracted by Magic
.subckt cellx A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.1 w=0.65 l=0.18
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4
+ ps=2.5 w=1 l=0.25
Cw0 A Y 1.5e-17
.ends cellx
"""
SECOND_DEVICE = ("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4\n"
                 "+ ps=2.5 w=1 l=0.25")

LEAK_LINES = [
    "state at tt, 25 C, 1.80 V   calm_sc12t__mux2_1 supply, total pW   sky130_fd_sc_hd__mux2_1 supply, total pW",
    "A0&A1&S                                     <0.09419    <0.1117                           12.37      12.37",
    "worst state: !A0&!A1&S at <0.1867 pW; kit A0&A1&S at 12.37 pW; ratio <0.0151",
    "< marks an upper bound: the figure moves with gmin",
]


def report(message):
    print(f"cell figures: {message}", flush=True)


# Interpolation

def test_bilinear_on_grid_points():
    for row, x in enumerate(FIRST):
        for column, y in enumerate(SECOND):
            assert figures.bilinear(FIRST, SECOND, VALUES, x, y) == pytest.approx(VALUES[row][column])


@pytest.mark.parametrize("x, y, expected", [
    # Rising neighbours: (1 + 3 + 5 + 9) / 4
    (1.5, 15.0, 4.5),
    # Falling neighbours: (9 + 6 + 4 + 0) / 4
    (3.0, 30.0, 4.75),
    # Weights 0.75 x 0.25, 0.25 x 0.25, 0.75 x 0.75 and 0.25 x 0.75 on 3, 9, 2 and 4
    (1.25, 35.0, 0.5625 + 0.5625 + 1.125 + 0.75),
    # Weights 0.5 x 0.75, 0.5 x 0.75, 0.5 x 0.25 and 0.5 x 0.25 on 9, 6, 4 and 0
    (3.0, 25.0, 3.375 + 2.25 + 0.5 + 0.0),
])
def test_bilinear_between_points_by_hand(x, y, expected):
    found = figures.bilinear(FIRST, SECOND, VALUES, x, y)
    report(f"({x}, {y}): {found}, by hand {expected}")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [(0.999, 15.0), (4.001, 15.0), (1.5, 9.999), (1.5, 40.001), (float("nan"), 15.0)])
def test_bilinear_refuses_a_point_outside_the_indices(x, y):
    with pytest.raises(FigureError, match="outside index_"):
        figures.bilinear(FIRST, SECOND, VALUES, x, y)


def test_bilinear_refuses_a_misshapen_table():
    with pytest.raises(FigureError, match="does not rise"):
        figures.bilinear([1.0, 1.0, 4.0], SECOND, VALUES, 1.5, 15.0)
    with pytest.raises(FigureError, match="3 x 3"):
        figures.bilinear(FIRST, SECOND, VALUES[:2], 1.5, 15.0)


# Liberty arcs

def library_text(pin_lines, variables=("input_net_transition", "total_output_net_capacitance"),
                 time_unit="1ns", rise=('"0.1, 0.25"', '"0.2, 0.5"')):
    index_1, index_2 = '"0.05, 0.2"', '"0.005, 0.02"'
    if variables[0] != "input_net_transition":
        index_1, index_2 = index_2, index_1
        rise = tuple(f'"{", ".join(column)}"' for column in zip(*(row.strip('"').split(", ") for row in rise)))
    table = f"index_1 ({index_1}); index_2 ({index_2}); values ({', '.join(rise)});"
    return f"""library (units) {{
  time_unit : "{time_unit}";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
  }}
  cell (cellx) {{
    area : 1;
    pin (A) {{ direction : input; capacitance : 0.001; }}
    pin (Z) {{
      direction : output;
      function : "!A";
      {pin_lines}
      timing () {{
        related_pin : A;
        timing_type : combinational;
        cell_rise (delay_2x2) {{ {table} }}
        cell_fall (delay_2x2) {{ {table} }}
      }}
    }}
  }}
}}
"""


# At 0.1 ns and 12 fF: weights 2/3 x 8/15, 1/3 x 8/15, 2/3 x 7/15 and 1/3 x 7/15 on 0.1, 0.2, 0.25, 0.5 ns
WITH_PIN_PS = 1000 * (16 / 45 * 0.1 + 8 / 45 * 0.2 + 14 / 45 * 0.25 + 7 / 45 * 0.5)
# At 0.1 ns and 10 fF: weights 4/9, 2/9, 2/9 and 1/9 on the same values
WITHOUT_PIN_PS = 1000 * (4 / 9 * 0.1 + 2 / 9 * 0.2 + 2 / 9 * 0.25 + 1 / 9 * 0.5)


def test_three_state_load_index_adds_the_pin():
    library = liberty.read(library_text('three_state : "!TE"; capacitance : 0.002;'))
    rise, fall, index = figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.010)
    report(f"three-state: rise {rise} ps at {index} pF, by hand {WITH_PIN_PS} ps")
    assert index == pytest.approx(0.012)
    assert rise == pytest.approx(WITH_PIN_PS) and fall == pytest.approx(WITH_PIN_PS)


def test_other_outputs_keep_the_external_load():
    library = liberty.read(library_text("capacitance : 0.002;"))
    rise, _, index = figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.010)
    assert index == pytest.approx(0.010)
    assert rise == pytest.approx(WITHOUT_PIN_PS)


def test_three_state_output_needs_its_capacitance():
    library = liberty.read(library_text('three_state : "!TE";'))
    with pytest.raises(FigureError, match="has no capacitance"):
        figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.010)


def test_template_variables_set_the_index_order():
    library = liberty.read(library_text('three_state : "!TE"; capacitance : 0.002;',
                                        variables=("total_output_net_capacitance", "input_net_transition")))
    rise, _, _ = figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.010)
    assert rise == pytest.approx(WITH_PIN_PS)


def test_time_unit_scales_the_delay():
    library = liberty.read(library_text("capacitance : 0.002;", time_unit="1ps",
                                        rise=('"100, 250"', '"200, 500"')))
    # Read 0.1 ns as 100 ps, which lies past an index that stops at 0.2 ps
    with pytest.raises(FigureError, match="outside index_1"):
        figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.010)
    rise, _, _ = figures.arc_delays(library, "cellx", "A", "Z", 0.0001, 0.010)
    # Values 1000 times larger in a unit 1000 times smaller give the same delay
    assert rise == pytest.approx(WITHOUT_PIN_PS)


def test_load_past_the_table_is_refused():
    library = liberty.read(library_text('three_state : "!TE"; capacitance : 0.002;'))
    figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.018)
    with pytest.raises(FigureError, match="outside index_2"):
        figures.arc_delays(library, "cellx", "A", "Z", 0.1, 0.01801)


def test_kit_three_state_index_starts_at_its_pin():
    # The kit's first Z load index is 0.5 fF plus Z's 1.926 fF, so 0.5 fF reads the first column exactly
    library = liberty.read(kit_file(figures.KIT_LIBERTY).read_text())
    pin = library.find("cell", "sky130_fd_sc_hd__einvp_1")[0].find("pin", "Z")[0]
    timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == "A"][0]
    table = timing.find("cell_rise")[0]
    slews = [float(item) for item in table.complex["index_1"][0][0].split(",")]
    rise, _, index = figures.arc_delays(library, "sky130_fd_sc_hd__einvp_1", "A", "Z", slews[2], 0.0005)
    report(f"kit einvp_1: rise {rise} ps at {index} pF")
    assert index == pytest.approx(0.0005 + 0.001926)
    assert rise == pytest.approx(liberty.values(table)[2][0] * 1000, rel=1e-3)


# Sites and area

def macro(size, site="calm12t"):
    return f"MACRO cellx\n  CLASS CORE ;\n  SIZE {size} ;\n  SITE {site} ;\n  PIN A\n  END A\nEND cellx\n"


def test_area_is_sites_by_the_site():
    sites, area = figures.sites_and_area(macro("5.980 BY 4.080"), "cellx", SITE_LEF)
    assert sites == 13
    assert area == pytest.approx(13 * 0.46 * 4.08)


@pytest.mark.parametrize("size, site, message", [
    ("5.990 BY 4.080", "calm12t", "not a row"),
    ("5.980 BY 2.720", "calm12t", "not a row"),
    ("5.980 BY 4.080", "unithd", "0 SITE unithd blocks"),
    ("5.98O BY 4.080", "calm12t", "not a pair of numbers"),
])
def test_size_off_the_site_is_refused(size, site, message):
    with pytest.raises(FigureError, match=message):
        figures.sites_and_area(macro(size, site), "cellx", SITE_LEF)


@pytest.mark.parametrize("lef, lib", [(24.3984, 24.3995), (24.3995, 24.3984)])
def test_liberty_of_another_layout_is_refused(lef, lib):
    with pytest.raises(FigureError, match="another layout"):
        figures.same_area(lef, lib, "cellx")


@pytest.mark.parametrize("lef, lib", [(24.3984, 24.3993), (24.3993, 24.3984)])
def test_liberty_within_its_print_matches(lef, lib):
    figures.same_area(lef, lib, "cellx")


# Diffusion

def test_diffusion_sums_by_hand():
    count, area, perimeter = figures.diffusion_sums(NETLIST, "cellx")
    assert count == 2
    assert area == pytest.approx(0.1 + 0.2 + 0.3 + 0.4)
    assert perimeter == pytest.approx(1.2 + 2.1 + 1.5 + 2.5)


@pytest.mark.parametrize("line", [
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 w=1 l=0.25",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 ps=2.5 w=1 l=0.25 m=2",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 ps=2.5 w=1 l=0.25 ad=0.3",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 ps=2,5 w=1 l=0.25",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 ps=nan w=1 l=0.25",
    "X1 Y A VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.5 as=0.4 ps=2.5 w=1 l=0.25",
    "R0 Y A 100",
    "Cw1 A Y",
    "Y A VPWR VPB",
])
def test_unparsed_extracted_line_is_refused(line):
    with pytest.raises(FigureError, match="line"):
        figures.diffusion_sums(NETLIST.replace(SECOND_DEVICE, line), "cellx")


@pytest.mark.parametrize("text, name", [
    (NETLIST, "celly"),
    (NETLIST.replace(".ends cellx\n", ""), "cellx"),
    (NETLIST + ".subckt celly A\n.ends celly\n", "cellx"),
    ("", "cellx"),
])
def test_netlist_without_one_whole_subcircuit_is_refused(text, name):
    with pytest.raises(FigureError):
        figures.diffusion_sums(text, name)


def drawn_and_extracted(short, out):
    """One cell drawn from this tree's source and extracted in a folder of the caller's own."""
    started = time.monotonic()
    for name in (short, cli.TAP):
        cli.build_cell(name, out)
    config = cli.check_config(short, out)
    process = subprocess.run(["signoff", "extract", str(config), full_name(short), "-j", "1",
                              "--out", str(out / "work"), "--to", str(out / "extracted")],
                             cwd=figures.ROOT, capture_output=True, text=True)
    assert process.returncode == 0, f"signoff extract failed:\n{process.stdout}{process.stderr}"
    report(f"drew and extracted {short} in {time.monotonic() - started:.1f} s")
    return out / "extracted" / f"{full_name(short)}.spice"


@pytest.mark.parametrize("short, module", [("mux2_1", mux), ("einvp_1", einvp)])
def test_extracted_diffusion_is_the_generators_own(tmp_path, short, module):
    extracted = drawn_and_extracted(short, tmp_path)
    count, area, perimeter = figures.diffusion_sums(extracted.read_text(), full_name(short))

    # Sum the generator's own figures for the order the cell is built in
    order = module.ORDER
    netlist = schematic(short)
    drawn = rows.diffusion(module.arrange(netlist, order))
    own_area = sum(device["ad"] + device["as"] for device in drawn.values())
    own_perimeter = sum(device["pd"] + device["ps"] for device in drawn.values())
    report(f"{short}: extracted {count} devices, {area:.5f} um2, {perimeter:.4f} um; "
           f"generator {len(drawn)} devices, {own_area:.5f} um2, {own_perimeter:.4f} um")
    assert count == len(netlist.devices) == len(drawn)
    assert area == pytest.approx(own_area, abs=1e-4)
    assert perimeter == pytest.approx(own_perimeter, abs=1e-4)


# Leakage

def test_worst_leakage_keeps_a_bound_marked():
    ours, kit = figures.worst_leakage(LEAK_LINES)
    assert ours == ("!A0&!A1&S", "<0.1867")
    assert kit == ("A0&A1&S", "12.37")


@pytest.mark.parametrize("lines", [
    LEAK_LINES[:2],
    LEAK_LINES + [LEAK_LINES[2]],
    [line.replace("<0.1867", "<0.18x7") for line in LEAK_LINES],
    [line.replace("12.37 pW; ratio", "12.37pW; ratio") for line in LEAK_LINES],
])
def test_unreadable_leak_report_is_refused(lines):
    with pytest.raises(FigureError):
        figures.worst_leakage(lines)


# Provenance

def test_changes_leave_out_the_modules_own_outputs():
    status = (" M calm/data/cell_figures_before.toml\n?? calm/data/cell_figures_after.toml\n"
              " M doc/cell_figures.rst\n M calm/cells/mux.py\n?? calm/cells/figures.py\n"
              "R  doc/old.rst -> doc/cell_figures.rst\nR  calm/old.py -> calm/new.py\n")
    assert figures.changes_of(status) == [" M calm/cells/mux.py", "?? calm/cells/figures.py",
                                          "R  calm/old.py -> calm/new.py"]
    assert figures.made_on("cf04379", []) == "commit cf04379"
    assert figures.made_on("cf04379", ["?? calm/cells/figures.py"]) == \
        "commit cf04379 with uncommitted changes in calm/cells/figures.py"


# Files and page

def entry(cell, sites, leakage="<0.1867", area=None):
    return {
        "cell": cell, "sites": sites, "area_um2": area or sites * 0.46 * 4.08, "size_source": "x.lef",
        "transistors": 10, "diffusion_area_um2": 5.0957, "diffusion_perimeter_um": 40.2,
        "netlist": "build/extracted/x.spice", "leakage_25C_pw": leakage, "worst_state_25C": "!A0&!A1&S",
        "leakage_125C_pw": "147.4", "worst_state_125C": "!A0&!A1&S", "arc": "A0 to X",
        "rise_ps": 310.6426, "fall_ps": 271.7238, "load_index_pf": 0.01, "liberty": "x.lib",
    }


def run_figures(label, commit, ours_sites, kit_area=None, changes=()):
    cells = {short: {"ours": entry(full_name(short), ours_sites),
                     "kit": entry(f"sky130_fd_sc_hd__{short}", 9, "12.37", kit_area)} for short in figures.ARCS}
    return {"label": label, "commit": commit, "changes": list(changes), "runs": ["calm build mux2_1 einvp_1"],
            "slew_ns": 0.1, "load_pf": 0.01, "cells": cells}


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "calm" / "data").mkdir(parents=True)
    (tmp_path / "doc").mkdir()
    return tmp_path


def write(tree, figures_of_run):
    path = figures.data_path(figures_of_run["label"], tree)
    path.write_text(figures.toml_text(figures_of_run))
    return path


def test_page_has_before_after_and_kit(tree):
    write(tree, run_figures("before", "cf04379", 13, changes=["?? calm/cells/figures.py"]))
    write(tree, run_figures("after", "abc1234", 11))
    figures.write_table(tree)
    text = (tree / figures.PAGE).read_text()
    print(text)
    assert text.startswith(".. Generated by python -m calm.cells.figures --table")
    for expected in ("Before, cf04379", "After, abc1234", "Kit, sky130_fd_sc_hd__mux2_1",
                     "Kit, sky130_fd_sc_hd__einvp_1", "with uncommitted changes in calm/cells/figures.py"):
        assert expected in text
    sites = [line.split() for line in text.splitlines() if line.startswith("Sites ")]
    assert sites == [["Sites", "13", "11", "9"]] * 2
    leakage = [line.split()[-3:] for line in text.splitlines() if line.startswith("Worst-state leakage at 25 C")]
    assert leakage == [["<0.1867", "<0.1867", "12.37"]] * 2


def test_file_header_names_command_and_commit(tree):
    path = write(tree, run_figures("before", "cf04379", 13, changes=["?? calm/cells/figures.py"]))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by python -m calm.cells.figures --label before")
    assert lines[1] == "# Made on the layout of commit cf04379 with uncommitted changes in calm/cells/figures.py"
    assert figures.read_figures(path)["mux2_1"]["ours"]["leakage_25C_pw"] == "<0.1867"


@pytest.mark.parametrize("garble", [
    lambda text: None,
    lambda text: text.replace('label = "before"', "label = "),
    lambda text: text.replace("rise_ps = 310.6426\n", "", 1),
    lambda text: text.replace('leakage_25C_pw = "<0.1867"', "leakage_25C_pw = 0.1867", 1),
    lambda text: text.replace('leakage_25C_pw = "<0.1867"', 'leakage_25C_pw = "small"', 1),
    lambda text: text.replace("sites = 13", 'sites = "13"', 1),
    lambda text: text.replace("[einvp_1.kit]", "[einvp_1.kitx]"),
    lambda text: text.replace("rise_ps = 310.6426", "rise_ps = nan", 1),
])
def test_table_refuses_a_missing_or_garbled_file(tree, garble):
    path = write(tree, run_figures("before", "cf04379", 13))
    write(tree, run_figures("after", "abc1234", 11))
    changed = garble(path.read_text())
    if changed is None:
        path.unlink()
    else:
        path.write_text(changed)
    with pytest.raises(FigureError):
        figures.write_table(tree)
    assert not (tree / figures.PAGE).exists()


@pytest.mark.parametrize("before_area, after_area", [(11.2608, 11.2609), (11.2609, 11.2608)])
def test_table_refuses_runs_that_read_the_kit_apart(tree, before_area, after_area):
    write(tree, run_figures("before", "cf04379", 13, kit_area=before_area))
    write(tree, run_figures("after", "abc1234", 11, kit_area=after_area))
    with pytest.raises(FigureError, match="area_um2"):
        figures.write_table(tree)


def test_command_refuses_a_bad_label_and_a_missing_file(tmp_path, monkeypatch):
    assert figures.main(["--label", "Before!"]) == 2
    monkeypatch.setattr(figures, "ROOT", tmp_path)
    assert figures.main(["--table"]) == 2


def test_command_runs_from_the_root_only(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    process = subprocess.run([sys.executable, "-m", "calm.cells.figures", "--label", "before"],
                             capture_output=True, text=True)
    print(process.stderr)
    assert process.returncode == 2
    assert "from the tree's root" in process.stderr
