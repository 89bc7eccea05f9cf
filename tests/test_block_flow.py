"""Block flow helpers"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from calm.block import flow, taps
from calm.block.flow import FlowError
from calm.block.taps import TapError

TAP = "calm_sc12t__tapvpwrvgnd_1"

# Two flipped rows with tapcell taps and one filler tap
TWO_ROWS = """VERSION 5.8 ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10000 ) ;
ROW ROW_0 calm12t 1000 1000 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 calm12t 1000 5080 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 11120 1000 ) N ;
    - TAP_TAPCELL_ROW_1_1 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 2840 5080 ) FS ;
    - TAP_TAPCELL_ROW_1_2 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 20320 5080 ) FS ;
    - FILLER_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 1000 1000 ) N ;
END COMPONENTS
END DESIGN
"""

# Two rows of a routed block, tapped at 14.72 um, with supply pins on met5
ROUTED = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN alu8_sel ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10000 ) ;
ROW ROW_0 calm12t 1000 1000 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 calm12t 1000 5080 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - TAP_TAPCELL_ROW_0_0 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15720 1000 ) N ;
    - TAP_TAPCELL_ROW_1_1 calm_sc12t__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15720 5080 ) FS ;
    - u0 calm_sc12t__inv_1 + PLACED ( 2000 1000 ) N ;
END COMPONENTS
PINS 3 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -12000 -800 ) ( 12000 800 )
        + FIXED ( 15000 3000 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -12000 -800 ) ( 12000 800 )
        + FIXED ( 15000 7000 ) N ;
    - R[0] + NET R[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 29600 2000 ) N ;
END PINS
NETS 2 ;
    - R[0] ( PIN R[0] ) ( u0 Y ) + USE SIGNAL ;
    - n0 ( u0 A ) + USE SIGNAL ;
END NETS
END DESIGN
"""

# The antenna report of that block
ANTENNA_REPORT = """Net: R[0]
Net: n0
  Pin:   u0/A (calm_sc12t__inv_1)
    Layer: met1
      Partial area ratio:  @RATIO@
      Required ratio:  400.00 (Side area) @FLAG@
"""


def test_tap_distance_by_hand():
    # (15000 - 230) / 460 = 32.1 sites, and 32 sites put the row start 14950 nm from the contact
    assert taps.distance_sites(15000, 460) == 32
    assert taps.tap_distance_um() == pytest.approx(14.72)


def test_tap_distance_just_past_the_reach():
    assert taps.distance_sites(14951, 460) == 32
    assert taps.distance_sites(14950, 460) == 31


def test_tap_distance_refuses_bad_input():
    for reach, site, width in ((0, 460, 1), (15000, 0, 1), (15000, 460, 0), (400, 460, 1)):
        with pytest.raises(TapError):
            taps.distance_sites(reach, site, width)


def test_farthest_point_by_hand():
    # Contacts: ROW_0 at 11.35, ROW_1 at 3.07 and 20.55; rows run 1.0 to 28.6
    text = TWO_ROWS
    distance, row, band = taps.farthest_point(text, TAP, 0.46)

    # ROW_0's own p band has one contact: 28.6 - 11.35 is its farthest
    assert (distance, row, band) == (pytest.approx(17.25), "ROW_0", "p")


def test_farthest_point_takes_the_other_row_in_either_order():
    text = TWO_ROWS
    swapped = text.replace("ROW ROW_0 calm12t 1000 1000 N", "ROW ROW_X calm12t 1000 1000 N")
    lines = swapped.splitlines()
    rows = [line for line in lines if line.startswith("ROW")]
    reordered = "\n".join(line for line in lines if not line.startswith("ROW") or line == rows[1])
    reordered = reordered.replace(rows[1], rows[1] + "\n" + rows[0])
    assert taps.farthest_point(reordered, TAP, 0.46) == (pytest.approx(17.25), "ROW_X", "p")

    # Drop ROW_1's second tap, so its own p band is worst at 28.6 - 3.07
    dropped = "\n".join(line for line in text.splitlines() if "TAP_TAPCELL_ROW_1_2" not in line)
    assert taps.farthest_point(dropped, TAP, 0.46) == (pytest.approx(25.53), "ROW_1", "p")


def test_farthest_point_leaves_out_fillers():
    text = TWO_ROWS.replace("FILLER_0_0", "TAP_FILLER_0_0")
    distance, _, _ = taps.farthest_point(text, TAP, 0.46)
    assert distance == pytest.approx(17.25)
    no_taps = "\n".join(line for line in TWO_ROWS.splitlines() if "TAP_" not in line)
    with pytest.raises(TapError, match="placed by tapcell"):
        taps.farthest_point(no_taps, TAP, 0.46)


@pytest.mark.parametrize("old, new, message", [
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("ROW ROW_0", "RWO ROW_0", "sits on no row"),
    ("N DO 60 BY 1", "N DO 60 BY 2", "unread ROW line"),
    ("( 2840 5080 ) FS", "( 2840 5090 ) FS", "sits on no row"),
    ("1000 5080 FS DO", "1000 5080 S DO", "only N and FS"),
])
def test_farthest_point_refuses_a_garbled_def(old, new, message):
    text = TWO_ROWS
    assert old in text
    with pytest.raises(TapError, match=message):
        taps.farthest_point(text.replace(old, new), TAP, 0.46)


def test_router_violations_reads_the_last_pass():
    log = "[INFO DRT-0199]   Number of violations = 21.\n[INFO DRT-0199]   Number of violations = 1.\n"
    assert flow.router_violations(log) == 1
    assert flow.router_violations(log + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_router_violations_refuses_a_log_without_a_pass():
    with pytest.raises(FlowError, match="no detailed routing pass"):
        flow.router_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_platform_needs_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME is not set"):
        flow.make_platform(tmp_path / "platform")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="make_tracks.tcl is missing"):
        flow.make_platform(tmp_path / "platform")


def test_platform_points_klayout_at_the_kit_platform(tmp_path, monkeypatch):
    source = tmp_path / "flow" / "platforms" / "sky130hd"
    source.mkdir(parents=True)
    for name in ("make_tracks.tcl", "setRC.tcl"):
        (source / name).write_text(f"# {name}\n")
    (source / "sky130hd.lyt").write_text("<technology><base-path>./platforms/sky130hd/</base-path></technology>")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    folder = flow.make_platform(tmp_path / "platform")
    assert f"<base-path>{source}/</base-path>" in (folder / "calm.lyt").read_text()
    assert "LAYER met1" in (folder / "tech.lef").read_text()

    (source / "sky130hd.lyt").write_text("<technology></technology>")
    with pytest.raises(FlowError, match="no base-path"):
        flow.make_platform(tmp_path / "other")


PINS = """PINS 3 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -31280 -800 ) ( 31280 800 )
        + FIXED ( 37720 48960 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -31280 -800 ) ( 31280 800 )
        + LAYER met1 ( -31280 -240 ) ( 31280 240 )
        + FIXED ( 37720 62560 ) N ;
    - R[0] + NET R[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 75005 24820 ) N ;
END PINS
"""


def test_supply_pin_layers_by_net():
    assert flow.supply_pin_layers(PINS) == {"VGND": {"met5"}, "VPWR": {"met1", "met5"}}


@pytest.mark.parametrize("old, new, message", [
    ("PINS 3 ;", "PINZ 3 ;", "no PINS section"),
    ("+ LAYER met5 ( -31280 -800 ) ( 31280 800 )\n        + FIXED ( 37720 48960 )", "+ FIXED ( 37720 48960 )",
     "VGND has no LAYER"),
    ("    - R[0]", "    R[0]", "unread DEF pin"),
])
def test_supply_pin_layers_refuses_a_garbled_def(old, new, message):
    assert old in PINS
    with pytest.raises(FlowError, match=message):
        flow.supply_pin_layers(PINS.replace(old, new))


def test_supply_pin_layers_needs_a_supply_pin():
    signal_only = PINS.replace("USE GROUND", "USE SIGNAL").replace("USE POWER", "USE SIGNAL")
    with pytest.raises(FlowError, match="no supply pin"):
        flow.supply_pin_layers(signal_only)


def test_supply_pins_stay_on_the_straps():
    with pytest.raises(FlowError, match="VPWR lies on met1, met5"):
        flow.check_supply_pins(PINS)
    flow.check_supply_pins(PINS.replace("+ LAYER met1 ( -31280 -240 ) ( 31280 240 )\n", ""))


def test_tapcell_pattern_matches_the_derivation(tmp_path):
    """tapcell puts the first tap D from the row start, one every 2D, and shifts every second row."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    root = Path(__file__).resolve().parents[1]
    platform = flow.make_platform(tmp_path / "platform")
    (tmp_path / "one.v").write_text("module one (A, Y);\n  input A;\n  output Y;\n"
                                    "  calm_sc12t__inv_1 u (.A(A), .Y(Y));\nendmodule\n")
    distance = taps.tap_distance_um()
    lefs = " ".join(str(path) for path in flow.lef_files())
    (tmp_path / "taps.tcl").write_text(f"""
read_lef {platform / 'tech.lef'}
foreach lef {{{lefs}}} {{ read_lef $lef }}
read_verilog {tmp_path / 'one.v'}
link_design one
initialize_floorplan -site calm12t -die_area {{0 0 120 50}} -core_area {{4.6 4.08 115.0 45.88}}
tapcell -distance {distance:.2f} -tapcell_master {TAP} -tap_prefix TAP_
write_def {tmp_path / 'taps.def'}
""")
    print(f"running tapcell at {distance:.2f} um")
    subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tmp_path / "taps.tcl")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    text = (tmp_path / "taps.def").read_text()

    # Read the taps of each row
    rows = {}
    for name, master, x, y, orientation in taps.DEF_COMPONENT.findall(text):
        if name.startswith("TAP_"):
            rows.setdefault(int(y), []).append(int(x))
    ys = sorted(rows)
    step = round(distance * 1000)
    start = 4600
    for index, y in enumerate(ys):
        xs = sorted(rows[y])
        pitch = step if index in (0, len(ys) - 1) else 2 * step
        first = start + step if index % 2 == 0 or pitch == step else start + 2 * step
        assert xs[0] == first, f"row at y {y}"
        assert {b - a for a, b in zip(xs, xs[1:])} == {pitch}, f"row at y {y}"

    # Row start is the farthest point
    farthest, row, band = taps.farthest_point(text, TAP, 0.46)
    assert farthest == pytest.approx(distance + 0.23)


NETLIST = """module alu8_sel (A, Y);
  input A;
  output Y;
  wire n0, n1;

  calm_sc12t__inv_1 u0 (.A(A), .Y(n0));

  calm_sc12t__inv_1 u1 (.A(n0), .Y(n1));

  calm_sc12t__mux2_1 u2 (.A0(n0), .A1(n1), .S(A), .X(Y));
endmodule
"""
CLEAN_LOG = ("[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO ANT-0002] Found 0 net violations.\n")
CLEAN_ANTENNAS = ANTENNA_REPORT.replace("@RATIO@", "13.10").replace("@FLAG@", "")
BAD_ANTENNAS = ANTENNA_REPORT.replace("@RATIO@", "525.51").replace("@FLAG@", "(VIOLATED)")


def canned_flow(monkeypatch, tmp_path, def_text=ROUTED, log=CLEAN_LOG, merge_log="merge.py: wrote final.gds\n",
                antenna=CLEAN_ANTENNAS):
    """Stand in for OpenROAD and KLayout with canned outputs, keeping the time limit each was given."""
    def fake(command, log_path, what, limit, env=None, cwd=None):
        limits[what] = limit
        out = log_path.parent
        if what == "OpenROAD":
            (out / "final.def").write_text(def_text)
            (out / "final.odb").write_text("odb")
            if antenna is not None:
                (out / "antenna.rpt").write_text(antenna)
            text = log
        else:
            (out / "final.gds").write_text("gds")
            text = merge_log
        log_path.write_text(text)
        return text
    limits = {}
    monkeypatch.setattr(flow, "_run", fake)
    monkeypatch.setattr(flow, "gds_files", lambda: [tmp_path / "cell.gds"])
    netlist = tmp_path / "alu8_sel.v"
    netlist.write_text(NETLIST)
    return netlist, limits


def test_run_passes_a_canned_clean_block(tmp_path, monkeypatch):
    netlist, limits = canned_flow(monkeypatch, tmp_path)
    assert flow.run(netlist, tmp_path / "out", threads=1) == (tmp_path / "out").resolve()

    # Give each tool the limit of the netlist's three instances
    print(limits)
    assert limits == {"OpenROAD": flow.time_limit(NETLIST), "KLayout merge": flow.time_limit(NETLIST)}
    assert limits["OpenROAD"][0] == flow.FLOOR_S + 3 * flow.INSTANCE_S


@pytest.mark.parametrize("change, message", [
    ({"def_text": ROUTED.replace("+ LAYER met5 ( -12000 -800 ) ( 12000 800 )\n        + FIXED ( 15000 7000 )",
                                 "+ LAYER met1 ( -12000 -240 ) ( 12000 240 )\n        + FIXED ( 15000 7000 )")},
     "VPWR lies on met1; only met5"),
    ({"def_text": ROUTED.replace("( 15720 1000 )", "( 16180 1000 )")}, "ROW_0 has a point 15.41 um .* past the reach"),
    ({"log": CLEAN_LOG + "[INFO DRT-0199]   Number of violations = 2.\n"}, "left 2 violations"),
    ({"merge_log": "Warning: Invalid via name 'M1M2_PR' (line=12)\nmerge.py: wrote final.gds\n"},
     "KLayout warned 1 times"),
    ({"antenna": None}, "OpenROAD wrote no antenna.rpt"),
    ({"antenna": CLEAN_ANTENNAS.replace("Partial area ratio:  13.10", "Partial area ratio:  -")},
     "antennas: line 5: unread antenna report line"),
    ({"antenna": BAD_ANTENNAS, "log": CLEAN_LOG.replace("Found 0", "Found 1")},
     "antennas: 1 nets break .* first n0: Side area ratio 525.51"),
])
def test_run_stops_on_each_own_check(change, message, tmp_path, monkeypatch):
    netlist, _ = canned_flow(monkeypatch, tmp_path, **change)
    with pytest.raises(FlowError, match=message):
        flow.run(netlist, tmp_path / "out", threads=1)


def test_run_passes_an_antenna_violation_that_pending_lists(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("gap:antenna:n0   met1 side area ratio 525.51 against 400; needs a diode\n")
    monkeypatch.setattr(flow, "PENDING", pending)
    netlist, _ = canned_flow(monkeypatch, tmp_path, antenna=BAD_ANTENNAS, log=CLEAN_LOG.replace("Found 0", "Found 1"))
    flow.run(netlist, tmp_path / "out", threads=1)

    # Refuse the row once the net passes
    netlist, _ = canned_flow(monkeypatch, tmp_path)
    with pytest.raises(FlowError, match="no longer fail: n0"):
        flow.run(netlist, tmp_path / "out", threads=1)


def test_run_takes_the_reach_in_um(tmp_path, monkeypatch):
    # 14.95 um is inside a 15.0 um reach, and one site more is not
    netlist, _ = canned_flow(monkeypatch, tmp_path)
    flow.run(netlist, tmp_path / "out", threads=1)
    monkeypatch.setattr(flow, "reach_nm", lambda: 14950)
    with pytest.raises(FlowError, match="14.95 um .* past the reach of 14.95 um"):
        flow.run(netlist, tmp_path / "out", threads=1)


# Tool runs

def test_tool_run_prints_its_own_duration(tmp_path, capsys):
    started = time.monotonic()
    flow._run([sys.executable, "-c", "import time; time.sleep(1.2)"], tmp_path / "sleep.log", "Sleeper",
              (60, "a test's limit"))
    wall = time.monotonic() - started
    printed = capsys.readouterr().out
    print(printed)
    took = int(re.search(r"Sleeper took (\d+) s", printed).group(1))
    print(f"printed {took} s against {wall:.2f} s of wall time")
    assert 1 <= took <= wall + 0.5


def test_tool_run_past_its_limit_fails_naming_the_limit_and_log(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOOR_S", 0.2)
    monkeypatch.setattr(flow, "INSTANCE_S", 0.1)
    log = tmp_path / "openroad.log"
    started = time.monotonic()
    with pytest.raises(FlowError) as error:
        flow._run(["sleep", "30"], log, "OpenROAD", flow.time_limit(NETLIST))
    print(error.value)
    assert str(error.value) == f"OpenROAD ran past 0.5 s (0.2 s and 0.1 s for each of 3 instances), see {log}"
    assert time.monotonic() - started < 20


def test_time_limit_grows_with_the_instances():
    two = NETLIST.replace("  calm_sc12t__inv_1 u1 (.A(n0), .Y(n1));\n", "")
    print(flow.time_limit(two), flow.time_limit(NETLIST))
    assert flow.time_limit(two)[0] == flow.FLOOR_S + 2 * flow.INSTANCE_S
    assert flow.time_limit(NETLIST)[0] == flow.FLOOR_S + 3 * flow.INSTANCE_S
    assert flow.time_limit("module alu8_sel; endmodule\n")[0] == flow.FLOOR_S


def test_merge_log_passes_a_clean_merge():
    flow.check_merge_log("merge.py: wrote final.gds with 12 cell kinds under alu8_sel\n")
    with pytest.raises(FlowError, match="first: ERROR: no such file"):
        flow.check_merge_log("ERROR: no such file\n")


@pytest.fixture(scope="module")
def merge_inputs(tmp_path_factory):
    """Cell GDS of inv_1 and the tap cell, and a platform for KLayout."""
    from calm import cells, views
    folder = tmp_path_factory.mktemp("merge")
    gds = []
    for short in ("inv_1", "tapvpwrvgnd_1"):
        cell = cells.build(short)
        path = folder / f"{cell.name}.gds"
        views.write_gds(cell, path)
        gds.append(path)
    platform = flow.make_platform(folder / "platform")
    return folder, platform, gds


def merge(folder, platform, gds, lefs=None):
    lefs = lefs or [platform / "tech.lef", *flow.lef_files()]
    (folder / "block.def").write_text(ROUTED)
    out = folder / "final.gds"
    if out.exists():
        out.unlink()
    command = ["klayout", "-zz", "-rd", f"tech={platform / 'calm.lyt'}", "-rd", f"lefs={' '.join(map(str, lefs))}",
               "-rd", f"gds_files={' '.join(map(str, gds))}", "-rd", f"def_file={folder / 'block.def'}",
               "-rd", "top=alu8_sel", "-rd", f"out={out}", "-r", str(flow.FLOW / "merge.py")]
    print("running", " ".join(command[:2]), "merge.py")
    return subprocess.run(command, capture_output=True, text=True, timeout=120), out


def test_merge_places_the_cells_gds(merge_inputs):
    import gdstk
    folder, platform, gds = merge_inputs
    result, out = merge(folder, platform, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
    assert any((polygon.layer, polygon.datatype) == (65, 20) for polygon in cells["calm_sc12t__inv_1"].polygons)
    assert {reference.cell.name for reference in cells["alu8_sel"].references} >= {
        "calm_sc12t__inv_1", "calm_sc12t__tapvpwrvgnd_1"}


def test_merge_refuses_a_cell_without_gds(merge_inputs):
    folder, platform, gds = merge_inputs
    result, out = merge(folder, platform, [path for path in gds if "inv_1" not in path.name])
    assert result.returncode == 1
    assert "no GDS for calm_sc12t__inv_1" in result.stderr
    assert not out.exists()


def test_merge_refuses_a_missing_lef(merge_inputs):
    folder, platform, gds = merge_inputs
    result, out = merge(folder, platform, gds, lefs=[folder / "absent.lef", *flow.lef_files()])
    assert result.returncode == 1
    assert "absent.lef is missing" in result.stderr


def test_merge_gives_the_same_bytes_twice(merge_inputs):
    folder, platform, gds = merge_inputs
    result, out = merge(folder, platform, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    first = out.read_bytes()

    # Cross a second, which a GDS timestamp would record
    time.sleep(1.1)
    result, out = merge(folder, platform, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"final.gds: {len(first)} bytes")
    assert out.read_bytes() == first
