"""Schematic reader"""

import pytest

from calm.schematic import SchematicError, load, parse

GOOD = """* test cell
.subckt t A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0
+ l=0.15
.ends
"""


def test_reads_devices_and_sizes():
    schematic = parse(GOOD)
    assert schematic.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(d.kind, d.width, d.length) for d in schematic.devices] == [("nfet", 650, 180), ("pfet", 1000, 150)]


@pytest.mark.parametrize("broken, message", [
    (GOOD.replace(" l=0.18", ""), "has no l"),
    (GOOD.replace("w=0.65", "w=big"), "not a size"),
    (GOOD.replace("w=0.65", "w=."), "line 3: w=. is not a size"),
    (GOOD.replace("w=0.65", "w=0.6.5"), "line 3: w=0.6.5 is not a size"),
    (GOOD.replace("+ l=0.15", "+ l=.e-1"), "line 4: l=.e-1 is not a size"),
    (GOOD.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"), "not a library device"),
    (GOOD.replace(".ends\n", ""), "no .ends"),
    (GOOD.replace("XMN Y A", "XMN Y"), "d g s b"),
    (GOOD + "garbage here\n", "cannot read"),
    (GOOD + "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "device outside"),
    (GOOD.replace("* test cell\n", "* test cell\n.param x=1\n"), "not read"),
    (GOOD.replace("w=0.65", "w=0.65 m=2"), "only w and l"),
])
def test_refuses_broken_schematics(broken, message):
    with pytest.raises(SchematicError, match=message):
        parse(broken)


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match="missing"):
        load(tmp_path / "none.spice")


def test_refuses_a_plain_pull_up():
    with pytest.raises(SchematicError, match="not a library device"):
        parse(GOOD.replace("pfet_01v8_hvt", "pfet_01v8"))


@pytest.mark.parametrize("size", [".65", "650e-3", "0.65u"])
def test_reads_other_spellings_of_a_size(size):
    assert parse(GOOD.replace("w=0.65", f"w={size}")).devices[0].width == 650


@pytest.mark.parametrize("size", ["0.4196", "0.651"])
def test_refuses_sizes_off_the_drawing_grid(size):
    with pytest.raises(SchematicError, match="5 nm drawing grid"):
        parse(GOOD.replace("w=0.65", f"w={size}"))
