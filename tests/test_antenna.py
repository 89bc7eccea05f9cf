"""Pin antenna areas"""

import re
from dataclasses import replace

import pytest

from calm.antenna import AntennaError, PinArea, areas, lef_lines, netlist_areas
from calm.cells import Cell, Pin, build
from calm.geometry import Rect, Shapes
from calm.views import write_lef
from conftest import built_and_extracted

# The smallest gate of mux2_1 is 12 % of S's area and of einvp_1 17 % of TE's, so 2 % catches a missed gate
TOLERANCE = 0.02
ANTENNA = re.compile(r"^  PIN (\S+)$(.*?)^  END \1$", re.MULTILINE | re.DOTALL)


def report(message):
    print(f"antenna: {message}", flush=True)


def lef_figures(text):
    """Gate and diffusion area of each pin of a written LEF."""
    figures = {}
    for pin, body in ANTENNA.findall(text):
        gate = re.search(r"ANTENNAGATEAREA (\S+) ;", body)
        diff = re.search(r"ANTENNADIFFAREA (\S+) ;", body)
        figures[pin] = PinArea(float(gate.group(1)) if gate else 0.0, float(diff.group(1)) if diff else 0.0)
    return figures


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """mux2_1 and einvp_1 as built and as signoff extracts them, in folders of this module's own."""
    shorts = ("mux2_1", "einvp_1")
    paths = built_and_extracted([f"calm_sc12t__{short}" for short in shorts], tmp_path_factory, "antenna")
    report(f"extracted {', '.join(shorts)}")
    return {short: paths[f"calm_sc12t__{short}"].read_text() for short in shorts}


# Written figures against the extraction

@pytest.mark.parametrize("short", ["mux2_1", "einvp_1"])
def test_lef_areas_match_the_extracted_devices(short, extracted, tmp_path):
    cell = build(short)
    path = tmp_path / f"{cell.name}.lef"
    write_lef(cell, path)
    written = lef_figures(path.read_text())
    signals = [name for name, pin in cell.pins.items() if pin.use == "SIGNAL"]
    second = netlist_areas(extracted[short], signals)
    for name in signals:
        ours, theirs = written[name], second[name]
        report(f"{short} {name}: LEF gate {ours.gate:.4f} diff {ours.diff:.4f},"
               f" extracted gate {theirs.gate:.4f} diff {theirs.diff:.4f} um2")
        assert theirs.gate or theirs.diff, f"{name} reaches no device in the extraction"
        assert ours.gate == pytest.approx(theirs.gate, rel=TOLERANCE, abs=1e-4), name
        assert ours.diff == pytest.approx(theirs.diff, rel=TOLERANCE, abs=1e-4), name


def test_written_figures_take_the_kit_form(tmp_path):
    cell = build("einvp_1")
    path = tmp_path / f"{cell.name}.lef"
    write_lef(cell, path)
    text = path.read_text()
    assert re.search(r"  PIN TE\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA \d+\.\d{6} ;\n    PORT",
                     text), text
    assert re.search(r"  PIN Z\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA \d+\.\d{6} ;\n    PORT",
                     text), text
    assert "ANTENNA" not in text.split("PIN VGND", 1)[1].split("END VPWR", 1)[0]


def test_outputs_carry_diffusion_alone(tmp_path):
    # conb_1's HI and LO each reach a gate of the other device too
    cell = build("conb_1")
    assert areas(cell)["HI"].gate > 0
    path = tmp_path / f"{cell.name}.lef"
    write_lef(cell, path)
    assert lef_figures(path.read_text())["HI"] == PinArea(0.0, 0.1113)
    assert "ANTENNAGATEAREA" not in path.read_text()


def test_pass_gate_inputs_carry_diffusion_alone():
    found = areas(build("mux2_1"))
    report(f"mux2_1 A0 {found['A0']}, A1 {found['A1']}")
    assert found["A0"].gate == 0 and found["A0"].diff > 0
    assert lef_lines("INPUT", found["A0"]) == [f"    ANTENNADIFFAREA {found['A0'].diff:.6f} ;"]


# Hand-drawn cases

def one_device(gate_net="A", extra=(), pins=None, direction="INPUT"):
    """One nfet 1.0 um wide and 0.15 um long, its gate and both sides wired to li."""
    shapes = Shapes()
    shapes.add("diff", Rect(0, 0, 1000, 1000))
    shapes.add("poly", Rect(400, -130, 550, 1500))
    shapes.add("poly", Rect(300, 1200, 650, 1500))
    shapes.add("licon", Rect(390, 1265, 560, 1435))
    shapes.add("li", Rect(310, 1200, 640, 1500))
    shapes.add("licon", Rect(100, 400, 270, 570))
    shapes.add("li", Rect(100, 300, 270, 700))
    shapes.add("licon", Rect(700, 400, 870, 570))
    shapes.add("li", Rect(700, 300, 870, 700))
    for layer, rect in extra:
        shapes.add(layer, rect)
    pins = pins or {gate_net: Pin(gate_net, direction, shapes=[("li", Rect(310, 1200, 640, 1500))]),
                    "Y": Pin("Y", "OUTPUT", shapes=[("li", Rect(700, 300, 870, 700))])}
    return Cell("case", 1380, shapes, pins, list(pins), {})


def test_hand_case_areas():
    found = areas(one_device())
    report(f"one device: {found}")

    # Gate W x L, and the drain side 0.45 um by 1.0 um
    assert found["A"] == PinArea(gate=0.15, diff=0.0)
    assert found["Y"] == PinArea(gate=0.0, diff=0.45)


def test_met1_pin_reaches_through_mcon():
    met1 = Rect(700, 300, 870, 700)
    pins = {"A": Pin("A", "INPUT", shapes=[("li", Rect(310, 1200, 640, 1500))]),
            "Y": Pin("Y", "OUTPUT", shapes=[("met1", met1)])}
    found = areas(one_device(extra=[("met1", met1), ("mcon", Rect(700, 415, 870, 585))], pins=pins))
    assert found["Y"] == PinArea(gate=0.0, diff=0.45)


def test_overlapping_poly_is_counted_once():
    found = areas(one_device(extra=[("poly", Rect(400, -130, 550, 1000)), ("poly", Rect(450, 0, 550, 1000))]))
    assert found["A"].gate == pytest.approx(0.15)


def test_split_diffusion_is_summed():
    # Add a second strip that touches the first along an edge
    found = areas(one_device(extra=[("diff", Rect(550, 1000, 1000, 1100))]))
    assert found["Y"].diff == pytest.approx(0.45 + 0.045)


def test_diffusion_touching_at_a_corner_stays_apart():
    found = areas(one_device(extra=[("diff", Rect(1000, 1000, 1200, 1200))]))
    assert found["Y"].diff == pytest.approx(0.45)


def test_input_that_reaches_no_gate_fails(tmp_path):
    cell = one_device()
    cell.shapes.items = [shape for shape in cell.shapes.items
                         if not (shape.layer == "licon" and shape.rect == Rect(390, 1265, 560, 1435))]
    with pytest.raises(AntennaError, match="input A reaches no gate and no diffusion"):
        areas(cell)
    with pytest.raises(AntennaError):
        write_lef(cell, tmp_path / "case.lef")
    assert not (tmp_path / "case.lef").exists()


def test_built_cell_with_a_cut_gate_contact_fails():
    cell = build("inv_1")
    poly = [shape.rect for shape in cell.shapes.items if shape.layer == "poly"]
    cell.shapes.items = [shape for shape in cell.shapes.items
                         if not (shape.layer == "licon" and any(rect.overlaps(shape.rect) for rect in poly))]
    with pytest.raises(AntennaError, match="input A reaches no gate"):
        areas(cell)


def test_output_that_reaches_no_diffusion_fails():
    cell = one_device()
    cell.shapes.items = [shape for shape in cell.shapes.items
                         if not (shape.layer == "licon" and shape.rect == Rect(700, 400, 870, 570))]
    with pytest.raises(AntennaError, match="output Y reaches no diffusion"):
        areas(cell)


def test_li_touching_at_a_corner_stays_apart():
    # Meet A's li at one corner and Y's at another
    found = areas(one_device(extra=[("li", Rect(640, 700, 700, 1200))]))
    assert found["A"] == PinArea(gate=0.15, diff=0.0)


def test_two_pins_on_one_net_fail():
    cell = one_device(extra=[("li", Rect(600, 650, 760, 1300))])
    with pytest.raises(AntennaError, match="one drawn net"):
        areas(cell)


def test_pin_off_every_shape_fails():
    cell = one_device()
    cell.pins["A"] = replace(cell.pins["A"], shapes=[("li", Rect(2000, 2000, 2100, 2100))])
    with pytest.raises(AntennaError, match="lies on 0 drawn nets"):
        areas(cell)


# Extracted netlist reading

NETLIST = """* case
.subckt case A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.5 as=0.2 ps=1.4 w=0.5 l=0.18
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.05 ps=1.4 w=1 l=0.15
Cw0 A Y 1e-17
.ends case
"""


def test_netlist_areas_by_hand():
    found = netlist_areas(NETLIST, ["A", "Y"])
    assert found["A"] == PinArea(pytest.approx(0.5 * 0.18 + 1 * 0.15), 0.0)
    assert found["Y"] == PinArea(0.0, pytest.approx(0.3 + 0.05))


@pytest.mark.parametrize("line, message", [
    ("X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 as=0.2 l=0.18", "without w"),
    ("X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.3 as=0.2 w=x l=0.18", "unread value"),
    ("Y2 Y A VGND", "not a device"),
])
def test_netlist_areas_refuse_a_garbled_line(line, message):
    with pytest.raises(AntennaError, match=message):
        netlist_areas(NETLIST.replace(".ends", f"{line}\n.ends"), ["A", "Y"])


def test_netlist_areas_refuse_an_empty_netlist():
    with pytest.raises(AntennaError, match="no device"):
        netlist_areas("* nothing\n.subckt case A\n.ends\n", ["A"])
