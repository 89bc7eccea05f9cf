"""Rule table tests"""

import re

import pytest

from calm import pdk
from calm.rules import REQUIRED, RuleError, load_rules


@pytest.fixture(scope="module")
def kit_files():
    return pdk.magic_tech(), pdk.klayout_deck()


@pytest.fixture(scope="module")
def rules(kit_files):
    return load_rules()


def garbled(tmp_path, kit_files, tech_edit=None, deck_edit=None):
    """Copies of the kit files with one edit each, loaded."""
    paths = []
    for source, edit in zip(kit_files, (tech_edit, deck_edit)):
        lines = source.read_text().splitlines(keepends=True)
        if edit:
            edit(lines)
        path = tmp_path / source.name
        path.write_text("".join(lines))
        paths.append(path)
    return load_rules(tech=paths[0], deck=paths[1])


def find(lines, pattern, start=0):
    for index in range(start, len(lines)):
        if re.search(pattern, lines[index]):
            return index
    raise AssertionError(f"no line matches {pattern!r}")


def set_value(pattern, old, new):
    def edit(lines):
        index = find(lines, pattern)
        assert old in lines[index]
        lines[index] = lines[index].replace(old, new, 1)
    return edit


def set_after(anchor, pattern, old, new):
    def edit(lines):
        index = find(lines, pattern, find(lines, anchor))
        lines[index] = lines[index].replace(old, new, 1)
    return edit


def delete(pattern):
    def edit(lines):
        del lines[find(lines, pattern)]
    return edit


NWELL_WIDTH = r"\(nwell\.1\)"


def test_required_rules_present(rules):
    print(f"checking {len(REQUIRED)} required rules")
    for name in REQUIRED:
        assert name in rules, name
        assert all(entry.amount > 0 for entry in rules.entries(name)), name


def test_values_and_units(rules):
    print("checking units and exact values")
    assert rules["poly.1a"] == 0.15
    assert rules["poly.2"] == 0.21
    assert rules["licon.14"] == 0.19
    assert rules["li.6"] == 0.0561
    assert rules.kind("li.6") == "area"
    assert rules["licon.9"] == 0.11
    assert all(entry.derived for entry in rules.entries("licon.9"))


def test_source_names_line(rules, kit_files):
    print("checking where nwell.1 was read")
    line = find(kit_files[0].read_text().splitlines(), NWELL_WIDTH) + 1
    assert rules.source("nwell.1") == f"{kit_files[0].name} DRC section line {line}"


@pytest.mark.parametrize("name, value", [("hvtp.2", 0.38), ("npc.2", 0.27)])
def test_rule_from_two_sources(rules, name, value):
    print(f"checking {name} in the deck and the GDS output")
    entries = rules.entries(name)
    assert {entry.section for entry in entries} == {"KLayout deck", "GDS output"}
    assert all(entry.value == value for entry in entries)
    assert rules[name] == value


def test_latchup_reach(rules):
    print(f"LU.2 {rules.latchup_reach_um('LU.2')} um, LU.3 {rules.latchup_reach_um('LU.3')} um")
    assert rules.latchup_reach_um("LU.2") == pytest.approx(15.0, abs=1e-9)
    assert rules.latchup_reach_um("LU.3") == pytest.approx(15.0, abs=1e-9)
    with pytest.raises(RuleError):
        rules.latchup_reach_um("LU.9")


def test_unknown_rule(rules):
    print("looking up a rule that is nowhere")
    with pytest.raises(RuleError, match="is in none of"):
        rules["poly.99"]
    with pytest.raises(RuleError):
        rules.source("poly.99")


def test_several_values_need_a_type(rules):
    print("checking licon.11, which differs by device")
    with pytest.raises(RuleError, match="several values"):
        rules["licon.11"]
    assert rules.value("licon.11", of="nfet") == 0.055
    assert rules.value("licon.11", of="pfethvt") == 0.055
    assert rules.value("licon.11", of="scnfet") == 0.05
    with pytest.raises(RuleError, match="presence"):
        rules["LU.2"]


@pytest.mark.parametrize("offset", [0, 1])
def test_second_statement_either_order(tmp_path, kit_files, offset):
    print(f"adding a second poly.1a at offset {offset}")

    def edit(lines):
        index = find(lines, r"\(poly\.1a\)")
        lines.insert(index + offset, ' width allpoly 160 "poly width < %d (poly.1a)"\n')

    rules = garbled(tmp_path, kit_files, tech_edit=edit)
    with pytest.raises(RuleError, match="poly.1a"):
        rules["poly.1a"]


@pytest.mark.parametrize("edit, name", [
    (delete(NWELL_WIDTH), "nwell.1"),
    (delete(r"\(poly\.1a\)"), "poly.1a"),
    (set_value(NWELL_WIDTH, " 840 ", " 0 "), "nwell.1"),
    (set_value(NWELL_WIDTH, " 840 ", " -1 "), "nwell.1"),
])
def test_broken_required_rule(tmp_path, kit_files, edit, name):
    print(f"breaking {name} in the Magic deck")
    with pytest.raises(RuleError, match=re.escape(name)):
        garbled(tmp_path, kit_files, tech_edit=edit)


def test_deck_rule_deleted(tmp_path, kit_files):
    print("deleting hvtp.1 from the KLayout deck")
    with pytest.raises(RuleError, match=r"hvtp\.1"):
        garbled(tmp_path, kit_files, deck_edit=delete(r'output\("hvtp\.1"'))


def test_smallest_positive_value_loads(tmp_path, kit_files):
    print("setting nwell.1 to 1 nm")
    rules = garbled(tmp_path, kit_files, tech_edit=set_value(NWELL_WIDTH, " 840 ", " 1 "))
    assert rules["nwell.1"] == 0.001


def test_garbage_value_names_line(tmp_path, kit_files):
    print("writing text in place of the nwell.1 value")
    line = find(kit_files[0].read_text().splitlines(), NWELL_WIDTH) + 1
    with pytest.raises(RuleError, match=rf"line {line}\b"):
        garbled(tmp_path, kit_files, tech_edit=set_value(NWELL_WIDTH, " 840 ", " eight "))


def test_garbage_deck_value_names_line(tmp_path, kit_files):
    print("writing text in place of the hvtp.1 value in the deck")
    line = find(kit_files[1].read_text().splitlines(), r'output\("hvtp\.1"') + 1
    edit = set_value(r'output\("hvtp\.1"', "0.38,", "wide,")
    with pytest.raises(RuleError, match=rf"line {line}\b"):
        garbled(tmp_path, kit_files, deck_edit=edit)


def test_unknown_statement_names_line(tmp_path, kit_files):
    print("adding a statement Magic does not have")
    line = find(kit_files[0].read_text().splitlines(), NWELL_WIDTH) + 1

    def edit(lines):
        index = find(lines, NWELL_WIDTH)
        lines[index] = ' widths allnwell 840 "N-well width < %d (nwell.1)"\n'

    with pytest.raises(RuleError, match=rf"line {line}\b.*widths"):
        garbled(tmp_path, kit_files, tech_edit=edit)


@pytest.mark.parametrize("bridge", ["260", "269"])
def test_npc_sources_disagree(tmp_path, kit_files, bridge):
    print(f"npc bridge {bridge} against the deck's 0.27")
    edit = set_after(r"^\s*layer NPC pc\s*$", r"^\s*bridge\b", "270", bridge)
    with pytest.raises(RuleError, match=r"npc\.2") as caught:
        garbled(tmp_path, kit_files, tech_edit=edit)
    assert "GDS output" in str(caught.value) and "sky130A_mr.drc" in str(caught.value)


def test_npc_deck_disagrees(tmp_path, kit_files):
    print("deck npc.2 0.26 against the bridge of 270")
    edit = set_value(r'output\("npc\.2"', "0.27,", "0.26,")
    with pytest.raises(RuleError, match=r"npc\.2"):
        garbled(tmp_path, kit_files, deck_edit=edit)


def test_shorter_reach_chain(tmp_path, kit_files):
    print("dropping one grow step from ptap_reach")

    def edit(lines):
        index = find(lines, r"^\s*grow 840\s*$", find(lines, r"templayer ptap_reach"))
        del lines[index:index + 2]

    rules = garbled(tmp_path, kit_files, tech_edit=edit)
    reach = rules.latchup_reach_um("LU.2")
    print(f"LU.2 reach {reach} um")
    assert reach == pytest.approx(15.0 - 0.84, abs=1e-9)


def test_missing_section(tmp_path, kit_files):
    print("cutting the Magic file before its DRC section")

    def edit(lines):
        del lines[find(lines, r"^drc\s*$"):]

    with pytest.raises(RuleError, match="drc"):
        garbled(tmp_path, kit_files, tech_edit=edit)


def test_missing_file(tmp_path, kit_files):
    print("naming a Magic file that does not exist")
    with pytest.raises(RuleError, match="cannot read"):
        load_rules(tech=tmp_path / "absent.tech", deck=kit_files[1])


def test_empty_pdk_root(tmp_path, monkeypatch):
    print("pointing PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="PDK_ROOT"):
        load_rules()


def test_unknown_kit(monkeypatch):
    print("asking for kit nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.PdkError, match="nokit"):
        load_rules()
