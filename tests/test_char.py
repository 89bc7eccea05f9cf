"""Characterisation unit tests"""

import math
import os
import stat
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from calm.char import decks, leak, liberty, run
from calm.char.decks import (LOADS_PF, SETTLED_SHARE, SLEWS_NS, BenchError, Copy, Corner, Edge,
                             checked_temperature, corner, current_name, grid, kit_processes)
from calm.char.liberty import MAX_TRANSITION_NS, LibertyError, library_text, max_capacitance
from calm.char.logic import Arc, Expression, LogicError, arcs
from calm.char.measure import (CAP_POINT, EdgeFigures, Leakage, MeasureError, copy_figures,
                               edge_figures, floor_of, input_power_groups, output_capacitance, pin_capacitances,
                               power_groups, resolved, slowest, state_leakage, table_of, timing_groups,
                               worst)
from calm.char.run import SPECIFY_POINT, CharError, specify_paths
from calm.pdk import PdkError
from calm.spice import SpiceError, run_deck

CASES = Path(__file__).parent / "cases" / "char_units"
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
ROWS, COLUMNS = len(SLEWS_NS), len(LOADS_PF)


def grid_of(value):
    return [[value(row, column) for column in range(COLUMNS)] for row in range(ROWS)]


def larger(first, second):
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


# Cross the tables, FIRST slower at high slew and SECOND at high load
FIRST = grid_of(lambda row, column: round(0.1 + 0.01 * row + 0.001 * column, 6))
SECOND = grid_of(lambda row, column: round(0.1001 + 0.001 * row + 0.01 * column, 6))


def figure(point, input_rises, output_rises, value, kind="driven", pin_pf=0.002):
    """Figures of one edge of a kind, with slew twice the value and energy a tenth of it."""
    delay = value if kind in ("driven", "disable") else None
    slew = 2 * value if kind == "driven" else None
    energy = value / 10 if kind in ("driven", "release") else None
    pin = pin_pf if kind in ("driven", "release") else None
    return EdgeFigures(point, input_rises, output_rises, delay, slew, energy, pin, kind)


def figures_of(rise, fall, positive=True, kinds=("driven", "driven")):
    """Output rise and fall edges at every grid point from two tables, either perhaps None."""
    found = []
    for row, column in grid():
        for output_rises, table, kind in ((True, rise, kinds[0]), (False, fall, kinds[1])):
            if table is not None:
                found.append(figure((row, column), output_rises == positive, output_rises,
                                    table[row][column], kind))
    return found


# Logic functions

@pytest.mark.parametrize("text, values, expected", [
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A&B'", {"A": 0, "B": 0}, 0),
    ("(A&B)'", {"A": 0, "B": 0}, 1),
    ("A''", {"A": 1}, 1),
    ("!(A|B)", {"A": 0, "B": 1}, 0),
    ("A*B+C", {"A": 1, "B": 0, "C": 0}, 0),
    ("(!S&A0) | (S&A1)", {"S": 1, "A0": 0, "A1": 1}, 1),
    ("(!S&A0) | (S&A1)", {"S": 0, "A0": 0, "A1": 1}, 0),
])
def test_expression_precedence(text, values, expected):
    print(f"{text} at {values}")
    assert Expression(text)(values) == expected


@pytest.mark.parametrize("text, expected", [("1", 1), ("0", 0), ("A&1", 1), ("A|0", 1), ("!1", 0)])
def test_expression_constants(text, expected):
    print(f"{text} with A=1")
    assert Expression(text)({"A": 1}) == expected


def test_expression_pins_in_order():
    assert Expression("(!S&A0) | (S&A1)").pins() == ["S", "A0", "A1"]
    assert Expression("1").pins() == []


@pytest.mark.parametrize("text, message", [
    ("(A&B", "unbalanced"),
    ("A&B)", "trailing"),
    ("((A)", "unbalanced"),
    ("A#B", "unexpected '#'"),
    ("A&", "expected a pin"),
    ("", "empty"),
    ("   ", "empty"),
    ("A B", "trailing"),
])
def test_expression_refuses_garbled_text(text, message):
    print(f"parsing {text!r}")
    with pytest.raises(LogicError, match=message):
        Expression(text)


def test_expression_needs_every_pin_value():
    with pytest.raises(LogicError, match="no value for pin S"):
        Expression("(!S&A0) | (S&A1)")({"A0": 1, "A1": 0})


# Timing arcs

def test_arcs_of_mux2():
    found = arcs(["A0", "A1", "S"], {"X": "(!S&A0) | (S&A1)"})
    for arc in found:
        print(arc.label, arc.sense)
    assert found == [
        Arc("combinational", "A0", "X", (("A1", 0), ("S", 0)), "positive_unate"),
        Arc("combinational", "A0", "X", (("A1", 1), ("S", 0)), "positive_unate"),
        Arc("combinational", "A1", "X", (("A0", 0), ("S", 1)), "positive_unate"),
        Arc("combinational", "A1", "X", (("A0", 1), ("S", 1)), "positive_unate"),
        Arc("combinational", "S", "X", (("A0", 0), ("A1", 1)), "positive_unate"),
        Arc("combinational", "S", "X", (("A0", 1), ("A1", 0)), "negative_unate"),
        Arc("still", "A0", "X", (("A1", 0), ("S", 1)), "none"),
        Arc("still", "A0", "X", (("A1", 1), ("S", 1)), "none"),
        Arc("still", "A1", "X", (("A0", 0), ("S", 0)), "none"),
        Arc("still", "A1", "X", (("A0", 1), ("S", 0)), "none"),
        Arc("still", "S", "X", (("A0", 0), ("A1", 0)), "none"),
        Arc("still", "S", "X", (("A0", 1), ("A1", 1)), "none"),
    ]


def test_arcs_of_einvp():
    found = arcs(["A", "TE"], {"Z": "!A"}, {"Z": "!TE"})
    for arc in found:
        print(arc.label, arc.sense, arc.level, arc.on)
    assert found == [
        Arc("combinational", "A", "Z", (("TE", 1),), "negative_unate"),
        Arc("enable", "TE", "Z", (("A", 0),), "positive_unate", 1, 1),
        Arc("disable", "TE", "Z", (("A", 0),), "negative_unate", 1, 1),
        Arc("enable", "TE", "Z", (("A", 1),), "positive_unate", 0, 1),
        Arc("disable", "TE", "Z", (("A", 1),), "negative_unate", 0, 1),
        Arc("still", "A", "Z", (("TE", 0),), "none"),
    ]


def test_arcs_of_inv():
    found = arcs(["A"], {"Y": "!A"})
    print(found)
    assert found == [Arc("combinational", "A", "Y", (), "negative_unate")]
    assert found[0].label == "combinational_A_Y_none"


@pytest.mark.parametrize("functions, three_states", [
    ({"X": "(!S&A0) | (S&B)"}, None),
    ({"Z": "!A"}, {"Z": "!OE"}),
])
def test_arcs_refuse_a_pin_that_is_no_input(functions, three_states):
    with pytest.raises(LogicError, match="not inputs"):
        arcs(["A0", "A1", "S", "A", "TE"], functions, three_states)


# Corner names

@pytest.mark.parametrize("name, process, temp_c, vdd", [
    ("tt_025C_1v80", "tt", 25, 1.8),
    ("ss_n40C_1v60", "ss", -40, 1.6),
    ("ff_n40C_1v95", "ff", -40, 1.95),
    ("sf_100C_1v60", "sf", 100, 1.6),
    ("fs_025C_1v80", "fs", 25, 1.8),
])
def test_corner_reads_good_names(name, process, temp_c, vdd):
    found = corner(name)
    print(found)
    assert (found.name, found.process, found.temp_c) == (name, process, temp_c)
    assert found.vdd == pytest.approx(vdd)


@pytest.mark.parametrize("name", ["tt_25C_1v8", "tt_025C_1v80_x", "tt_025C_1v80 ", "tt_025_1v80",
                                  "tt_\u0662\u0665C_1v80", "tt_2x5C_1v80", "tt_", "", None])
def test_corner_refuses_garbled_names(name):
    print(f"corner {name!r}")
    with pytest.raises(BenchError, match="is not PROCESS_TEMPC_VvMV"):
        corner(name)


KIT_PROCESSES = "tt, sf, ff, ss, fs, ll, hh, hl and lh"
CALM_PROCESSES = "tt, ss, ff, sf and fs"


@pytest.mark.parametrize("name, process", [("nokit_tt", "nokit"), ("xx_025C_1v80", "xx"),
                                           ("nokit_025C_1v80", "nokit"), ("TT_025C_1v80", "TT"),
                                           ("tt0_025C_1v80", "tt0"), ("nokit_25C_1v8", "nokit")])
def test_corner_names_the_kit_processes_for_an_unknown_one(name, process):
    print(f"corner {name!r}")
    with pytest.raises(BenchError) as error:
        corner(name)
    print(error.value)
    assert str(error.value) == (f"corner '{name}': process '{process}' is unknown: the kit's processes are "
                                f"{KIT_PROCESSES}, of which CALM characterises {CALM_PROCESSES}")


@pytest.mark.parametrize("name", ["ll_025C_1v80", "hh_025C_1v80", "hl_n40C_1v60", "lh_125C_1v95"])
def test_corner_refuses_a_kit_process_it_does_not_characterise(name):
    with pytest.raises(BenchError) as error:
        corner(name)
    print(error.value)
    assert str(error.value) == (f"corner '{name}': process '{name[:2]}' is the kit's, but CALM "
                                f"characterises only {CALM_PROCESSES}")


def model_library(path, sections):
    path.write_text("* nokit model library\n" + "".join(f".lib {name}\n.include nokit.spice\n.endl {name}\n"
                                                         for name in sections))
    return path


def test_kit_processes_leave_out_the_statistical_sections(tmp_path):
    library = model_library(tmp_path / "nokit.lib.spice", ["tt", "tt_mm", "ss", "ll", "ss_mm", "mc"])
    found = kit_processes(library)
    print(found)
    assert found == ["tt", "ss", "ll"]


def test_corner_takes_the_processes_from_the_kit(tmp_path, monkeypatch):
    # Leave ss out of the library, so a good name with it is refused and the message follows the file
    library = model_library(tmp_path / "nokit.lib.spice", ["tt", "ff", "fs", "sf", "ll"])
    monkeypatch.setattr(decks, "spice_lib", lambda: library)
    assert corner("ff_n40C_1v95").process == "ff"
    with pytest.raises(BenchError) as error:
        corner("ss_n40C_1v60")
    print(error.value)
    assert str(error.value) == ("corner 'ss_n40C_1v60': process 'ss' is unknown: the kit's processes are "
                                "tt, ff, fs, sf and ll, of which CALM characterises tt, ff, sf and fs")


@pytest.mark.parametrize("sections", [[], ["tt_mm", "mc"], ["ll", "hh"]])
def test_corner_refuses_a_library_without_its_processes(tmp_path, monkeypatch, sections):
    library = model_library(tmp_path / "nokit.lib.spice", sections)
    monkeypatch.setattr(decks, "spice_lib", lambda: library)
    print(f"sections {sections}")
    with pytest.raises(BenchError, match="holds none of the process sections tt, ss, ff, sf and fs"):
        corner("tt_025C_1v80")


def test_corner_refuses_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PdkError, match="sky130A is missing"):
        corner("tt_025C_1v80")


def test_corner_refuses_trailing_newline():
    with pytest.raises(BenchError):
        corner("tt_025C_1v80\n")


@pytest.mark.parametrize("name, temp_c", [("tt_n40C_1v80", -40), ("ss_125C_1v60", 125)])
def test_corner_reads_the_ends_of_the_temperature_range(name, temp_c):
    found = corner(name)
    print(found)
    assert found.temp_c == temp_c


@pytest.mark.parametrize("name, shown", [("tt_n41C_1v80", "-41"), ("ss_126C_1v60", "126")])
def test_corner_refuses_a_temperature_outside_the_range(name, shown):
    print(f"corner {name}")
    with pytest.raises(BenchError, match=f"corner '{name}': temperature {shown} C is outside the range "
                                         "-40 C to 125 C"):
        corner(name)


@pytest.mark.parametrize("name, vdd", [("ss_n40C_1v28", 1.28), ("ff_n40C_1v95", 1.95)])
def test_corner_reads_the_ends_of_the_supply_range(name, vdd):
    assert corner(name).vdd == vdd


@pytest.mark.parametrize("name, shown", [("ss_n40C_1v27", "1.27"), ("ff_n40C_1v96", "1.96"),
                                         ("tt_025C_9v99", "9.99"), ("tt_025C_0v00", "0.00")])
def test_corner_refuses_a_supply_outside_the_range(name, shown):
    print(f"corner {name}")
    with pytest.raises(BenchError, match=f"corner '{name}': supply {shown} V is outside the range "
                                         "1.28 V to 1.95 V"):
        corner(name)


@pytest.mark.parametrize("temp_c, accepted", [(-40.0, True), (125.0, True), (-40.01, False), (125.01, False),
                                              (math.nan, False), (math.inf, False)])
def test_checked_temperature_limits(temp_c, accepted):
    print(f"{temp_c} C: accepted {accepted}")
    if accepted:
        assert checked_temperature(temp_c) == temp_c
    else:
        with pytest.raises(BenchError, match="is outside the range -40 C to 125 C"):
            checked_temperature(temp_c)


# Edge figures

ARC = Arc("combinational", "A", "Y", (), "negative_unate")
ENABLE = Arc("enable", "TE", "Z", (("A", 1),), "positive_unate", 0, 1)
DISABLE = Arc("disable", "TE", "Z", (("A", 1),), "negative_unate", 0, 1)
RISE = Edge("b3_3", False, True, 0.05, 1.05, 0.01, 0.0531329, (3, 3))
FALL = Edge("a3_3", True, False, 0.05, 1.05, 0.01, 0.0531329, (3, 3))
TURN_OFF = Edge("a3_3", False, True, 0.05, 1.05, 0.01, 0.0531329, (3, 3), "disable")
RELEASE = Edge("b3_3", False, True, 0.05, 1.05, 0.01, 0.0531329, (3, 3), "release")
MEASURES = {"driven": "dtvqc", "disable": "d", "release": "qc", "still": "qc"}
LEAKAGE_W = 1.8e-9


def edge_results(edge, **changes):
    """Measures of one settled edge over 1 ns, with 20 fC from the supply."""
    rises = edge.output_rises
    results = {"d": 45e-12, "t": 60e-12, "v": VDD if rises else 0.0, "q": -2e-14,
               "c": -3.6e-15 if edge.input_rises else 3.6e-15}
    results.update(changes)
    return {f"{name}_{edge.tag}": value for name, value in results.items() if name in MEASURES[edge.kind]}


def test_edge_figures_of_a_rising_output():
    found = edge_figures(edge_results(RISE), RISE, ARC, VDD, "inv", LEAKAGE_W)
    print(found)
    assert found.delay_ns == pytest.approx(0.045)
    assert found.slew_ns == pytest.approx(0.06)
    assert found.pin_pf == pytest.approx(0.002)

    # Check energy by hand, 1.8 V x 20 fC less 1.8 nW x 1 ns and 10 fF x (1.8 V)^2
    assert found.energy_pj == pytest.approx(0.036 - 0.0000018 - 0.0324)


def test_edge_figures_take_off_a_three_state_pin_on_a_rise_only():
    rise = edge_figures(edge_results(RISE), RISE, ENABLE, VDD, "einvp", LEAKAGE_W, own_pf=0.003)
    fall = edge_figures(edge_results(FALL), FALL, ENABLE, VDD, "einvp", LEAKAGE_W, own_pf=0.003)
    release = edge_figures(edge_results(RELEASE), RELEASE, ENABLE, VDD, "einvp", LEAKAGE_W, own_pf=0.003)
    print(rise.energy_pj, fall.energy_pj, release.energy_pj)

    # Check by hand: 10 fF of load and 3 fF of pin, each times (1.8 V)^2, on the driven rise
    assert rise.energy_pj == pytest.approx(0.036 - 0.0000018 - 0.0324 - 0.00972)
    assert fall.energy_pj == pytest.approx(0.036 - 0.0000018)
    assert release.energy_pj == pytest.approx(0.036 - 0.0000018)


def test_edge_figures_of_a_falling_output_keep_the_load():
    found = edge_figures(edge_results(FALL), FALL, ARC, VDD, "inv", LEAKAGE_W)
    print(found)
    assert found.energy_pj == pytest.approx(0.036 - 0.0000018)
    assert found.pin_pf == pytest.approx(0.002)


def test_edge_figures_of_a_disable_edge_give_only_the_delay():
    found = edge_figures(edge_results(TURN_OFF), TURN_OFF, DISABLE, VDD, "einvp")
    print(found)
    assert found.delay_ns == pytest.approx(0.045)
    assert (found.slew_ns, found.energy_pj, found.pin_pf, found.kind) == (None, None, None, "disable")


def test_edge_figures_of_a_release_edge_keep_the_load():
    found = edge_figures(edge_results(RELEASE), RELEASE, ENABLE, VDD, "einvp", LEAKAGE_W)
    print(found)
    assert (found.delay_ns, found.slew_ns, found.kind) == (None, None, "release")
    assert found.energy_pj == pytest.approx(0.036 - 0.0000018)
    assert found.pin_pf == pytest.approx(0.002)


def test_edge_figures_refuse_an_unknown_edge_kind():
    edge = Edge("a3_3", False, True, 0.05, 1.05, 0.01, 0.0531329, (3, 3), "nokind")
    with pytest.raises(MeasureError, match="unknown edge kind 'nokind'"):
        edge_figures(edge_results(RISE), edge, ARC, VDD, "inv")


def test_edge_figures_keep_a_negative_delay():
    found = edge_figures(edge_results(RISE, d=-5e-12), RISE, ARC, VDD, "inv")
    assert found.delay_ns == pytest.approx(-0.005)


@pytest.mark.parametrize("edge, name", [(edge, name) for edge in (RISE, TURN_OFF, RELEASE)
                                        for name in MEASURES[edge.kind]])
def test_edge_figures_refuse_a_missing_measure(edge, name):
    results = edge_results(edge)
    del results[f"{name}_{edge.tag}"]
    print(f"{edge.kind} edge without {name}_{edge.tag}")
    with pytest.raises(MeasureError, match=f"printed no '{name}_{edge.tag}'"):
        edge_figures(results, edge, ARC, VDD, "inv")


@pytest.mark.parametrize("name, value", [("d", math.nan), ("t", math.inf), ("q", -math.inf),
                                         ("c", math.nan)])
def test_edge_figures_refuse_a_non_finite_measure(name, value):
    print(f"{name} = {value}")
    with pytest.raises(MeasureError, match=f"'{name}_{RISE.tag}' is"):
        edge_figures(edge_results(RISE, **{name: value}), RISE, ARC, VDD, "inv")


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_edge_figures_refuse_a_slew_that_is_not_positive(slew):
    with pytest.raises(MeasureError, match="not positive"):
        edge_figures(edge_results(RISE, t=slew), RISE, ARC, VDD, "inv")


LIMIT = SETTLED_SHARE * VDD


@pytest.mark.parametrize("edge, level", [
    (RISE, VDD - 0.99 * LIMIT),
    (RISE, VDD + 0.99 * LIMIT),
    (FALL, 0.99 * LIMIT),
    (FALL, -0.99 * LIMIT),
])
def test_edge_figures_accept_a_level_just_settled(edge, level):
    print(f"output at {level:.4f} V")
    edge_figures(edge_results(edge, v=level), edge, ARC, VDD, "inv")


@pytest.mark.parametrize("edge, level", [
    (RISE, VDD - 1.01 * LIMIT),
    (RISE, VDD + 1.01 * LIMIT),
    (FALL, 1.01 * LIMIT),
    (FALL, -1.01 * LIMIT),
    (RISE, 0.0),
    (FALL, VDD),
])
def test_edge_figures_refuse_a_level_not_settled(edge, level):
    print(f"output at {level:.4f} V")
    with pytest.raises(MeasureError, match="has not settled"):
        edge_figures(edge_results(edge, v=level), edge, ARC, VDD, "inv")


@pytest.mark.parametrize("edge, charge", [(FALL, 3.6e-15), (RISE, -3.6e-15), (RISE, 0.0),
                                          (RELEASE, -3.6e-15)])
def test_edge_figures_refuse_pin_charge_of_the_wrong_sign(edge, charge):
    print(f"input {'rises' if edge.input_rises else 'falls'}, pin charge {charge}")
    with pytest.raises(MeasureError, match="wrong sign"):
        edge_figures(edge_results(edge, c=charge), edge, ARC, VDD, "inv")


# Tables

def test_slowest_takes_the_greatest_at_each_point():
    expected = larger(FIRST, SECOND)
    assert expected not in (FIRST, SECOND)
    for tables in ([FIRST, SECOND], [SECOND, FIRST]):
        print(f"slowest of {len(tables)} tables, first [0][6] {tables[0][0][6]}")
        assert slowest(tables) == expected


def test_slowest_refuses_a_missing_point():
    holed = [row[:] for row in SECOND]
    holed[4][2] = None
    for tables in ([FIRST, holed], [holed, FIRST]):
        with pytest.raises(MeasureError, match=r"\(4, 2\) was not measured"):
            slowest(tables)


def test_slowest_refuses_no_table():
    with pytest.raises(MeasureError, match="no table"):
        slowest([])


def test_table_of_refuses_a_point_measured_twice():
    found = figures_of(FIRST, None)
    print(f"{len(found)} figures, one repeated")
    assert table_of(found, "delay_ns") == FIRST
    with pytest.raises(MeasureError, match="measured twice"):
        table_of(found + found[5:6], "delay_ns")


def test_table_of_refuses_a_missing_point():
    found = figures_of(FIRST, None)
    with pytest.raises(MeasureError, match="not measured"):
        table_of(found[:-1], "delay_ns")


# Timing and power groups

LOW_SIDE = Arc("combinational", "A0", "X", (("A1", 0), ("S", 0)), "positive_unate")
HIGH_SIDE = Arc("combinational", "A0", "X", (("A1", 1), ("S", 0)), "positive_unate")


def test_timing_groups_keep_the_slower_side_state():
    measured = [(LOW_SIDE, figures_of(FIRST, SECOND)), (HIGH_SIDE, figures_of(SECOND, FIRST))]
    expected = larger(FIRST, SECOND)
    for order in (measured, measured[::-1]):
        groups = timing_groups(order)
        print(f"{len(groups)} group from {[arc.label for arc, _ in order]}")
        assert len(groups) == 1
        group = groups[0]
        assert (group["output"], group["pin"], group["type"], group["sense"]) == \
            ("X", "A0", "combinational", "positive_unate")
        assert group["cell_rise"] == expected
        assert group["cell_fall"] == expected
        assert group["rise_transition"] == [[2 * value for value in row] for row in expected]


def test_timing_groups_refuse_a_group_with_no_output_rise():
    measured = [(LOW_SIDE, figures_of(None, FIRST)), (HIGH_SIDE, figures_of(None, SECOND))]
    with pytest.raises(MeasureError, match="no side state gives an output rise"):
        timing_groups(measured)


ENABLE_LOW = Arc("enable", "TE", "Z", (("A", 0),), "positive_unate", 1, 1)
ENABLE_HIGH = Arc("enable", "TE", "Z", (("A", 1),), "positive_unate", 0, 1)
DISABLE_LOW = Arc("disable", "TE", "Z", (("A", 0),), "negative_unate", 1, 1)
DISABLE_HIGH = Arc("disable", "TE", "Z", (("A", 1),), "negative_unate", 0, 1)


def enable_figures(level, driven, released):
    """Figures of an enable session, driven to level and then released."""
    if level == 1:
        return figures_of(driven, released, kinds=("driven", "release"))
    return figures_of(released, driven, kinds=("release", "driven"))


def test_timing_groups_of_enable_arcs_skip_the_release():
    measured = [(ENABLE_LOW, enable_figures(1, FIRST, SECOND)),
                (ENABLE_HIGH, enable_figures(0, SECOND, FIRST))]
    for order in (measured, measured[::-1]):
        [group] = timing_groups(order)
        print(f"{group['type']} {group['sense']}")
        assert group["type"] == "three_state_enable"
        assert group["cell_rise"] == FIRST and group["cell_fall"] == SECOND
        assert group["rise_transition"] == [[2 * value for value in row] for row in FIRST]


def test_timing_groups_refuse_an_enable_rise_from_a_release_only():
    with pytest.raises(MeasureError, match="no side state gives an output rise"):
        timing_groups([(ENABLE_HIGH, enable_figures(0, SECOND, FIRST))])


def test_timing_groups_of_disable_arcs_have_no_transition():
    measured = [(DISABLE_LOW, figures_of(None, FIRST, positive=False, kinds=(None, "disable"))),
                (DISABLE_HIGH, figures_of(SECOND, None, positive=False, kinds=("disable", None)))]
    groups = timing_groups(measured)
    print(sorted(groups[0]))
    assert groups[0]["type"] == "three_state_disable"
    assert groups[0]["cell_rise"] == SECOND and groups[0]["cell_fall"] == FIRST
    assert "rise_transition" not in groups[0]


def test_power_groups_keep_each_side_state():
    measured = [(LOW_SIDE, figures_of(FIRST, SECOND)), (HIGH_SIDE, figures_of(SECOND, FIRST))]
    for order in (measured, measured[::-1]):
        groups = {group["when"]: group for group in power_groups(order, ["A0", "A1", "S"])}
        print(f"power groups when {sorted(groups)}")
        assert sorted(groups) == ["!A1&!S", "A1&!S"]
        assert groups["!A1&!S"]["rise_power"] == table_of(figures_of(FIRST, None), "energy_pj")
        assert groups["A1&!S"]["rise_power"] == table_of(figures_of(SECOND, None), "energy_pj")


def test_power_groups_take_the_release_but_not_the_disable():
    measured = [(ENABLE_LOW, enable_figures(1, FIRST, SECOND)),
                (DISABLE_LOW, figures_of(None, FIRST, positive=False, kinds=(None, "disable")))]
    for order in (measured, measured[::-1]):
        groups = power_groups(order, ["A", "TE"])
        print([group["when"] for group in groups])
        assert [group["when"] for group in groups] == ["!A"]
        assert groups[0]["rise_power"] == table_of(figures_of(FIRST, None), "energy_pj")
        assert groups[0]["fall_power"] == table_of(figures_of(None, SECOND), "energy_pj")


def test_power_groups_refuse_a_group_with_no_output_rise():
    with pytest.raises(MeasureError, match="no output rise energy"):
        power_groups([(LOW_SIDE, figures_of(None, FIRST))], ["A0", "A1", "S"])


# Pin capacitance

def capacitance_figures(rise_pf, fall_pf):
    """Both input edges at the capacitance point, and a far larger pin charge elsewhere."""
    return [figure(CAP_POINT, True, True, 0.1, pin_pf=rise_pf),
            figure(CAP_POINT, False, False, 0.1, pin_pf=fall_pf),
            figure((0, 0), True, True, 0.1, pin_pf=1.0)]


def test_pin_capacitances_take_the_larger_session():
    measured = [(LOW_SIDE, capacitance_figures(0.0020, 0.0025)),
                (HIGH_SIDE, capacitance_figures(0.0023, 0.0021))]
    for order in (measured, measured[::-1]):
        found = pin_capacitances(order)
        print(found)
        assert found == {"A0": {"rise": 0.0023, "fall": 0.0025, "capacitance": 0.0025}}


def test_pin_capacitances_refuse_a_pin_with_rise_edges_only():
    rising = [found for found in capacitance_figures(0.002, 0.002) if found.input_rises]
    with pytest.raises(MeasureError, match="pin A0: capacitance measured on rise edges only"):
        pin_capacitances([(LOW_SIDE, rising)])


def test_pin_capacitances_skip_a_disable_edge():
    enable = [found for found in enable_figures(1, FIRST, SECOND) if found.input_rises]
    disable = figures_of(None, FIRST, positive=False, kinds=(None, "disable"))
    print(f"{len(enable)} rising enable edges, {len(disable)} falling disable edges")
    with pytest.raises(MeasureError, match="pin TE: capacitance measured on rise edges only"):
        pin_capacitances([(ENABLE_LOW, enable), (DISABLE_LOW, disable)])


# Leakage

@pytest.mark.parametrize("lower_gmin, accepted", [
    (104.99e-12, True),
    (95.01e-12, True),
    (105.01e-12, False),
    (94.99e-12, False),
])
def test_leakage_gmin_limit(lower_gmin, accepted):
    reading = Leakage(100e-12, lower_gmin)
    print(f"100 pW against {lower_gmin * 1e12:.2f} pW: accepted {reading.accepted}")
    assert reading.accepted == accepted
    assert reading.figure == pytest.approx(100e-12 if accepted else max(100e-12, lower_gmin))


def test_leakage_bound_is_the_larger_magnitude():
    assert Leakage(1e-12, 3e-12).figure == 3e-12
    assert Leakage(3e-12, 1e-12).figure == 3e-12
    assert Leakage(-3e-12, 1e-12).figure == 3e-12
    assert not Leakage(0.0, 0.0).accepted


FLOOR_W = 1e-15 * VDD ** 2


def watts(value):
    """A match for a figure in W, without approx's absolute 1e-12, which would pass any leakage."""
    return pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("value, accepted", [
    (1.01 * FLOOR_W, True),
    (0.99 * FLOOR_W, False),
    (-0.99 * FLOOR_W, False),
    (-1.01 * FLOOR_W, True),
])
def test_leakage_floor_limit(value, accepted):
    reading = Leakage(value, value, floor=FLOOR_W)
    print(f"{value * 1e15:.4f} fW against a floor of {FLOOR_W * 1e15:.4f} fW: accepted {reading.accepted}")
    assert reading.accepted == accepted
    assert reading.figure == watts(value if accepted else abs(value))


HELD = Copy(0, "units__einvp_1", (("A", 1), ("TE", 0)), VDD,
            (("supply", "vpwr_0", VDD), ("input", "a_0", VDD), ("input", "te_0", 0.0),
             ("hold", "hold_0", VDD)))


def copy_results(copy, currents, scale=1.0):
    """Source currents of one copy, with those at gmin 1e-16 S scaled."""
    assert len(currents) == len(copy.sources)
    results = {}
    for tag, factor in (("15", 1.0), ("16", scale)):
        for number, current in enumerate(currents):
            results[current_name(copy, number, tag)] = current * factor
    return results


def test_copy_figures_by_hand():
    results = copy_results(HELD, (-10e-12, -1e-12, 0.0, 2e-12), scale=1.02)
    found = copy_figures(results, HELD, "einvp")
    for name, reading in found.items():
        print(f"{name}: {reading.value * 1e12:.3f} pW, {reading.lower_gmin_value * 1e12:.3f} pW")

    # Sum 18 pW from the supply, 1.8 pW from A and -3.6 pW at the hold
    assert found["supply"].value == pytest.approx(18e-12)
    assert found["cell"].value == pytest.approx(14.4e-12)
    assert found["total"].value == pytest.approx(16.2e-12)
    assert found["total"].lower_gmin_value == pytest.approx(16.2e-12 * 1.02)
    assert all(reading.accepted for reading in found.values())
    assert all(reading.floor == watts(FLOOR_W) for reading in found.values())


@pytest.mark.parametrize("supplies", [0, 2])
def test_floor_of_refuses_a_copy_without_one_supply(supplies):
    sources = tuple(("supply", f"vpwr_{number}", VDD) for number in range(supplies)) + (("input", "a_0", VDD),)
    copy = Copy(0, "units__inv_1", (("A", 1),), None, sources)
    print(f"{supplies} supplies")
    with pytest.raises(MeasureError, match=f"has {supplies} supplies, not one"):
        floor_of(copy, "inv")


def test_copy_figures_refuse_a_missing_current():
    results = copy_results(HELD, (-10e-12, -1e-12, 0.0, 2e-12))
    del results[current_name(HELD, 3, "16")]
    with pytest.raises(MeasureError, match="printed no 'i0_3_g16'"):
        copy_figures(results, HELD, "einvp")


def held_pair(state=(("A", 1), ("TE", 0)), holds=(0.0, VDD)):
    copies = []
    for index, hold in enumerate(holds):
        sources = [("supply", f"vpwr_{index}", VDD)]
        if hold is not None:
            sources.append(("hold", f"hold_{index}", hold))
        copies.append(Copy(index, "units__einvp_1", state, hold, tuple(sources)))
    return copies


def test_state_leakage_takes_the_larger_hold_at_each_gmin():
    low, high = held_pair()
    results = {}
    results.update(copy_results(low, (-20e-12, 0.0), scale=0.5))
    results.update(copy_results(high, (-15e-12, 1e-12)))
    for copies in ([low, high], [high, low]):
        states = state_leakage(results, copies, "einvp")
        entry = states[("units__einvp_1", low.state)]
        supply, cell = entry["supply"], entry["cell"]
        print(f"supply {supply.value * 1e12:.1f} pW and {supply.lower_gmin_value * 1e12:.1f} pW,"
              f" holds {entry['holds']}")
        assert (supply.value, supply.lower_gmin_value) == pytest.approx((36e-12, 27e-12))

        # Take the held copy's cell figure at 1e-16 S, less 1.8 pW into its hold
        assert (cell.value, cell.lower_gmin_value) == pytest.approx((36e-12, 25.2e-12))
        assert sorted(entry["holds"]) == [0.0, VDD]


def test_state_leakage_refuses_a_state_with_a_refused_hold():
    low, high = held_pair()

    # Give hold 0 V an accepted 10 pW and hold VDD a refused 10.6 pW, 10.0 pW at 1e-16 S
    results = {}
    results.update(copy_results(low, (-10e-12 / VDD, 0.0), scale=1.04))
    results.update(copy_results(high, (-10.6e-12 / VDD, 0.0), scale=10.0 / 10.6))
    for copies in ([low, high], [high, low]):
        entry = state_leakage(results, copies, "einvp")[("units__einvp_1", low.state)]
        supply = entry["supply"]
        print(f"supply {supply.value * 1e12:.2f} pW and {supply.lower_gmin_value * 1e12:.2f} pW,"
              f" accepted {supply.accepted}")
        assert (supply.value, supply.lower_gmin_value) == pytest.approx((10.6e-12, 10.4e-12))
        assert not supply.accepted
        assert supply.figure == pytest.approx(10.6e-12)


def test_state_leakage_takes_a_hold_below_the_floor_as_refused():
    low, high = held_pair()

    # Give hold 0 V an accepted 10 pW and hold VDD half the floor
    results = {}
    results.update(copy_results(low, (-10e-12 / VDD, 0.0)))
    results.update(copy_results(high, (-0.5 * FLOOR_W / VDD, 0.0)))
    for copies in ([low, high], [high, low]):
        entry = state_leakage(results, copies, "einvp")[("units__einvp_1", low.state)]
        supply = entry["supply"]
        print(f"supply {supply.value * 1e12:.2f} pW, floor {supply.floor * 1e15:.3f} fW, "
              f"accepted {supply.accepted}")
        assert supply.floor == watts(FLOOR_W)
        assert not supply.accepted
        assert supply.figure == watts(10e-12)


@pytest.mark.parametrize("holds", [(None, None), (0.0, None), (None, VDD)])
def test_state_leakage_refuses_a_state_simulated_twice(holds):
    copies = held_pair(holds=holds)
    results = {}
    for copy in copies:
        results.update(copy_results(copy, (-20e-12, 0.0)[:len(copy.sources)]))
    print(f"holds {holds}")
    with pytest.raises(MeasureError, match="simulated twice"):
        state_leakage(results, copies, "einvp")


def leakage_states(*readings):
    return {("units__mux2_1", (("S", index),)): {"total": reading} for index, reading in enumerate(readings)}


ACCEPTED = Leakage(10e-12, 10.1e-12)


def test_resolved_accepts_a_refused_state_below_the_worst():
    for readings in ((ACCEPTED, Leakage(2e-12, 9.99e-12)), (Leakage(2e-12, 9.99e-12), ACCEPTED)):
        states = leakage_states(*readings)
        resolved(states, "total", "mux2")
        bound = [entry["total"].figure for entry in states.values() if not entry["total"].accepted]
        print(f"bound {bound[0] * 1e12:.2f} pW")
        assert bound == [9.99e-12]


@pytest.mark.parametrize("refused", [
    Leakage(2e-12, 10e-12),
    Leakage(2e-12, 10.01e-12),
    Leakage(10.5e-12, 2e-12),
])
def test_resolved_refuses_a_refused_state_that_could_be_the_worst(refused):
    for readings in ((ACCEPTED, refused), (refused, ACCEPTED)):
        print(f"refused {refused}")
        with pytest.raises(MeasureError, match="could be the worst state"):
            resolved(leakage_states(*readings), "total", "mux2")


@pytest.mark.parametrize("refused", [
    Leakage(-11e-12, 2e-12, floor=FLOOR_W),
    Leakage(2e-12, -11e-12, floor=FLOOR_W),
    Leakage(-0.1867e-12, -0.1665e-12, floor=FLOOR_W),
    Leakage(-1.01 * FLOOR_W, 1e-15, floor=FLOOR_W),
])
def test_resolved_refuses_a_refused_figure_below_zero_by_more_than_the_floor(refused):
    # Refuse it whether or not an accepted state stands beside it
    assert not refused.accepted
    for readings in ((refused,), (ACCEPTED, refused), (refused, ACCEPTED)):
        print(f"refused {refused}")
        with pytest.raises(MeasureError, match="below zero by more than the floor"):
            resolved(leakage_states(*readings), "total", "mux2")


def test_resolved_allows_every_state_refused():
    states = leakage_states(Leakage(1e-15, 3e-15, floor=FLOOR_W), Leakage(-2e-15, 1e-15, floor=FLOOR_W),
                            Leakage(0.0, 0.0, floor=FLOOR_W))
    resolved(states, "total", "mux2")
    figures = [entry["total"].figure for entry in states.values()]
    print(f"bounds {figures}")
    assert figures == [3e-15, 2e-15, 0.0]


def test_resolved_takes_figures_below_the_floor_as_bounds():
    for value in (-0.99 * FLOOR_W, 0.99 * FLOOR_W):
        states = leakage_states(Leakage(value, value, floor=FLOOR_W))
        resolved(states, "total", "conb")
        [entry] = states.values()
        print(f"{value * 1e15:.4f} fW: bound {entry['total'].figure * 1e15:.4f} fW")
        assert not entry["total"].accepted
        assert entry["total"].figure == watts(0.99 * FLOOR_W)


def test_resolved_refuses_a_figure_below_zero_by_more_than_the_floor():
    negative = Leakage(-1.01 * FLOOR_W, -1.01 * FLOOR_W, floor=FLOOR_W)
    with pytest.raises(MeasureError, match="below zero by more than the floor"):
        resolved(leakage_states(negative), "total", "conb")


def test_resolved_refuses_a_negative_accepted_figure():
    negative = Leakage(-5e-12, -5.1e-12)
    assert negative.accepted
    with pytest.raises(MeasureError, match="below zero by more than the floor"):
        resolved(leakage_states(ACCEPTED, negative), "total", "mux2")


def test_worst_takes_the_greatest_figure():
    small, large = Leakage(4e-12, 4e-12 * 1.01), Leakage(9e-12, 9e-12 * 0.99)
    for readings, expected in (((small, large), 1), ((large, small), 0)):
        states = leakage_states(*readings)
        chosen = worst(states)
        print(f"worst S={chosen[1][0][1]}")
        assert chosen == ("units__mux2_1", (("S", expected),))


def test_worst_uses_the_bound_of_a_refused_state():
    states = leakage_states(ACCEPTED, Leakage(1e-12, 12e-12))
    assert worst(states) == ("units__mux2_1", (("S", 1),))


def test_worst_refuses_no_state():
    with pytest.raises(MeasureError, match="no leakage states"):
        worst({})


# Output capacitance

def charge_results(*pairs):
    """Charge into the output at each disabled state, from capacitances in pF."""
    results = {}
    for number, (rise_pf, fall_pf) in enumerate(pairs):
        results[f"zr_{number}"] = -rise_pf * VDD / 1e12
        results[f"zf_{number}"] = fall_pf * VDD / 1e12
    return results


def test_output_capacitance_takes_the_larger_state():
    for pairs in (((0.0010, 0.0012), (0.0015, 0.0011)), ((0.0015, 0.0011), (0.0010, 0.0012))):
        found = output_capacitance(charge_results(*pairs), 2, VDD, "einvp")
        print(f"{pairs}: {found:.5f} pF")
        assert found == pytest.approx(0.0015)


@pytest.mark.parametrize("pairs", [((-0.001, 0.001),), ((0.001, -0.001),), ((0.001, 0.001), (0.001, 0.0))])
def test_output_capacitance_refuses_the_wrong_sign(pairs):
    with pytest.raises(MeasureError, match="wrong sign"):
        output_capacitance(charge_results(*pairs), len(pairs), VDD, "einvp")


def test_output_capacitance_refuses_no_state():
    with pytest.raises(MeasureError, match="no disabled state"):
        output_capacitance({}, 0, VDD, "einvp")


def test_output_capacitance_refuses_a_missing_charge():
    results = charge_results((0.001, 0.001))
    del results["zf_0"]
    with pytest.raises(MeasureError, match="printed no 'zf_0'"):
        output_capacitance(results, 1, VDD, "einvp")


# Liberty

TT = corner("tt_025C_1v80")
SLEWS = grid_of(lambda row, column: round(0.02 + 0.05 * row + 0.01 * column, 6))


def timing_group(pin, output, kind="combinational", sense="positive_unate", rise=FIRST, fall=SECOND):
    group = {"output": output, "pin": pin, "type": kind, "sense": sense, "cell_rise": rise, "cell_fall": fall}
    if kind != "three_state_disable":
        group["rise_transition"] = SLEWS
        group["fall_transition"] = SLEWS
    return group


def cell_result(name, inputs, outputs, timing, three_state=None):
    pins = {pin: {"direction": "input", "capacitance": 0.0025, "rise": 0.0023, "fall": 0.0025}
            for pin in inputs}
    for output, function in outputs.items():
        pins[output] = {"direction": "output", "function": function}
        if three_state:
            pins[output].update(three_state=three_state, capacitance=0.0015)
    return {"cell": name, "area_um2": 4.4, "pins": pins, "timing": timing, "leakage": [
        {"when": "!A", "value_nw": 0.0123, "bound": False},
        {"when": "A", "value_nw": 0.0045, "bound": True}]}


def test_library_text_reads_back():
    result = cell_result("units__inv_1", ["A"], {"Y": "!A"},
                         [timing_group("A", "Y", sense="negative_unate")])
    result["power"] = [{"output": "Y", "pin": "A", "when": "", "rise_power": SECOND, "fall_power": FIRST}]
    text = library_text("units", TT, [result], "unit test")
    library = liberty.read(text)
    print(f"{len(text.splitlines())} lines, {len(library.groups)} groups")
    assert library.names == ["units"]
    assert library.attributes["nom_voltage"] == "1.8"
    [cell] = library.find("cell", "units__inv_1")
    assert cell.attributes["area"] == "4.4"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx((0.0123 + 0.0045) / 2)
    assert [group.attributes.get("when") for group in cell.find("leakage_power")] == ["!A", "A"]

    [pin] = cell.find("pin", "A")
    assert float(pin.attributes["capacitance"]) == 0.0025
    [output] = cell.find("pin", "Y")
    assert output.attributes["function"] == "!A"
    assert float(output.attributes["max_capacitance"]) == LOADS_PF[-1]
    [timing] = output.find("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    for table, expected in (("cell_rise", FIRST), ("cell_fall", SECOND), ("rise_transition", SLEWS)):
        assert liberty.values(timing.find(table)[0]) == expected
    [power] = output.find("internal_power")
    assert liberty.values(power.find("rise_power")[0]) == SECOND


def test_small_liberty_reads():
    library = liberty.read((CASES / "small.lib").read_text())
    [timing] = library.find("cell", "units__inv_1")[0].find("pin", "Y")[0].find("timing")
    print(liberty.values(timing.find("cell_rise")[0]))
    assert liberty.values(timing.find("cell_rise")[0]) == [[0.021, 0.052], [0.034, 0.075]]
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]


@pytest.mark.parametrize("old, new, message", [
    ("  }\n}\n", "  }\n", "ends inside a group"),
    ("}\n", "}\n}\n", "text after the library group"),
    ("area : 4.4;", "area : 4.4", "has no ';'"),
    ('"0.034, 0.075");', '"0.034, 0.075);', "cannot read"),
    ("timing () {", "timing () :", "unexpected ':' after timing"),
    ("library (char_units) {", "cell (char_units) {", "does not begin with library"),
])
def test_read_refuses_garbled_liberty(old, new, message):
    text = (CASES / "small.lib").read_text()
    assert old in text
    garbled = new.join(text.rsplit(old, 1))
    print(f"{old!r} -> {new!r}")
    with pytest.raises(LibertyError, match=message):
        liberty.read(garbled)


@pytest.mark.parametrize("old, new", [("0.052", "0.05x2"), ("0.034, 0.075", "0.034, ")])
def test_values_refuse_an_entry_that_is_not_a_number(old, new):
    library = liberty.read((CASES / "small.lib").read_text().replace(old, new))
    [timing] = library.find("cell", "units__inv_1")[0].find("pin", "Y")[0].find("timing")
    with pytest.raises(LibertyError, match="not a number"):
        liberty.values(timing.find("cell_rise")[0])


def slews_with(changes):
    table = grid_of(lambda row, column: 0.1)
    for (row, column), value in changes.items():
        table[row][column] = value
    return table


@pytest.mark.parametrize("rise, fall, expected", [
    ({(6, 6): MAX_TRANSITION_NS - 1e-4}, {}, LOADS_PF[6]),
    ({(6, 6): MAX_TRANSITION_NS}, {}, LOADS_PF[6]),
    ({(6, 6): MAX_TRANSITION_NS + 1e-4}, {}, LOADS_PF[5]),
    ({}, {(6, 3): MAX_TRANSITION_NS + 1e-4}, LOADS_PF[2]),
    ({(0, 1): MAX_TRANSITION_NS + 1e-4}, {(6, 3): MAX_TRANSITION_NS + 1e-4}, LOADS_PF[0]),
])
def test_max_capacitance_limit(rise, fall, expected):
    groups = [{"output": "Y", "rise_transition": slews_with(rise), "fall_transition": slews_with(fall)},
              {"output": "Q", "rise_transition": slews_with({(0, 0): 9.0}), "fall_transition": SLEWS}]
    found = max_capacitance(groups, "Y")
    print(f"rise {rise}, fall {fall}: {found} pF")
    assert found == expected


def test_max_capacitance_refuses_a_pin_too_slow_at_the_least_load():
    groups = [{"output": "Y", "rise_transition": SLEWS,
               "fall_transition": slews_with({(6, 0): MAX_TRANSITION_NS + 1e-4})}]
    with pytest.raises(LibertyError, match="even at the least load"):
        max_capacitance(groups, "Y")


def test_max_capacitance_refuses_a_pin_with_no_transition():
    with pytest.raises(LibertyError, match="no transition table"):
        max_capacitance([{"output": "Q", "rise_transition": SLEWS}], "Y")


# Specify paths

def read_back(result):
    return liberty.read(library_text("units", TT, [result], "unit test"))


def marked(value):
    """A delay table of 0.9 ns with value at the specify point."""
    table = grid_of(lambda row, column: 0.9)
    row, column = SPECIFY_POINT
    table[row][column] = value
    return table


def test_specify_paths_take_the_slower_group():
    positive = timing_group("S", "X", rise=marked(0.2), fall=marked(0.15))
    negative = timing_group("S", "X", sense="negative_unate", rise=marked(0.18), fall=marked(0.25))
    for timing in ([positive, negative], [negative, positive]):
        library = read_back(cell_result("units__mux2_1", ["A0", "A1", "S"], {"X": "(!S&A0) | (S&A1)"},
                                        timing))
        found = specify_paths(library, "units__mux2_1")
        print(found)
        assert found == [("S", "X", 0.2, 0.25, None)]


def test_specify_paths_turn_off_from_the_disable_arc():
    timing = [timing_group("A", "Z", sense="negative_unate", rise=marked(0.11), fall=marked(0.12)),
              timing_group("TE", "Z", kind="three_state_enable", rise=marked(0.21), fall=marked(0.22)),
              timing_group("TE", "Z", kind="three_state_disable", sense="negative_unate",
                           rise=marked(0.31), fall=marked(0.32))]
    library = read_back(cell_result("units__einvp_1", ["A", "TE"], {"Z": "!A"}, timing, "!TE"))
    found = specify_paths(library, "units__einvp_1")
    print(found)
    assert found == [("A", "Z", 0.11, 0.12, None), ("TE", "Z", 0.21, 0.22, 0.32)]


# Each case lists disable groups as (cell_rise, cell_fall) and the turn-off delay expected
TURN_OFF_CASES = {
    "rise above fall": ([(0.33, 0.32)], 0.33),
    "fall above rise": ([(0.31, 0.32)], 0.32),
    "two groups, greatest a rise": ([(0.36, 0.30), (0.31, 0.34)], 0.36),
    "two groups, greatest a fall": ([(0.30, 0.38), (0.35, 0.31)], 0.38),
}


@pytest.mark.parametrize("case", TURN_OFF_CASES)
def test_specify_paths_turn_off_at_the_greatest_disable_edge(case):
    groups, expected = TURN_OFF_CASES[case]
    orders = [groups, groups[::-1]] if len(groups) > 1 else [groups]
    for order in orders:
        timing = [timing_group("A", "Z", sense="negative_unate", rise=marked(0.11), fall=marked(0.12)),
                  timing_group("TE", "Z", kind="three_state_enable", rise=marked(0.21), fall=marked(0.22))]
        timing += [timing_group("TE", "Z", kind="three_state_disable", sense="negative_unate",
                                rise=marked(rise), fall=marked(fall)) for rise, fall in order]
        library = read_back(cell_result("units__einvp_1", ["A", "TE"], {"Z": "!A"}, timing, "!TE"))
        found = dict(((pin, output), off) for pin, output, _, _, off in specify_paths(library, "units__einvp_1"))
        print(f"{case}, disable groups {order}: turn-off {found[('TE', 'Z')]} ns")
        assert found == {("A", "Z"): None, ("TE", "Z"): expected}


def test_specify_paths_refuse_a_disable_arc_with_no_enable_arc():
    timing = [timing_group("A", "Z", sense="negative_unate"),
              timing_group("TE", "Z", kind="three_state_disable", sense="negative_unate")]
    library = read_back(cell_result("units__einvp_1", ["A", "TE"], {"Z": "!A"}, timing, "!TE"))
    with pytest.raises(CharError, match="TE to Z: a disable arc with no enable arc"):
        specify_paths(library, "units__einvp_1")


def test_specify_paths_refuse_a_missing_cell():
    library = liberty.read((CASES / "small.lib").read_text())
    with pytest.raises(CharError, match="0 cells named units__mux2_1"):
        specify_paths(library, "units__mux2_1")


# Netlist extraction

def fake_signoff(folder, body):
    folder.mkdir()
    program = folder / "signoff"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


WRITE_NETLISTS = ('shift 2\nmkdir -p build/extracted\n'
                  'for name in "$@"; do echo "* $name" > build/extracted/$name.spice; done')


def test_extract_returns_the_netlists(tmp_path, monkeypatch):
    folder = fake_signoff(tmp_path / "bin", WRITE_NETLISTS)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    found = run.extract(["units__inv_1", "units__mux2_1"], root=tmp_path)
    print(found)
    assert found["units__mux2_1"] == tmp_path / "build" / "extracted" / "units__mux2_1.spice"


@pytest.mark.parametrize("body, message", [
    ("exit 0", r"no netlist for units__inv_1 \(exit 0\)"),
    (f"{WRITE_NETLISTS}\necho 'FAIL  units__inv_1: layout'\nexit 3", r"\(exit 3\):\n  FAIL  units__inv_1"),
])
def test_extract_refuses_a_missing_netlist(tmp_path, monkeypatch, body, message):
    folder = fake_signoff(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    print(f"signoff does: {body.splitlines()[-1]}")
    with pytest.raises(CharError, match=message):
        run.extract(["units__inv_1"], root=tmp_path)


def test_extract_needs_signoff(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(CharError, match="not on PATH"):
        run.extract(["units__inv_1"], root=tmp_path)


@pytest.mark.parametrize("jobs", ["two", "0", "-1", "1.5", " 2"])
def test_workers_refuse_garbled_jobs(monkeypatch, jobs):
    monkeypatch.setenv("CALM_JOBS", jobs)
    print(f"CALM_JOBS={jobs!r}")
    with pytest.raises(CharError, match="not a positive whole number"):
        run.workers()


def test_workers_refuse_a_superscript_digit(monkeypatch):
    monkeypatch.setenv("CALM_JOBS", "\u00b2")
    with pytest.raises(CharError, match="not a positive whole number"):
        run.workers()


def test_workers_read_jobs(monkeypatch):
    monkeypatch.setenv("CALM_JOBS", "3")
    assert run.workers() == 3
    monkeypatch.delenv("CALM_JOBS")
    assert run.workers() == len(os.sched_getaffinity(0))


# ngspice errors

def session(label, deck):
    return (SimpleNamespace(name="units__fake"), label, (CASES / deck).read_text(), None)


def test_run_deck_refuses_a_missing_include(tmp_path):
    with pytest.raises(SpiceError, match="Could not find include file"):
        run_deck((CASES / "missing_include.spice").read_text(), tmp_path / "run")


def test_run_sessions_return_results_in_order(tmp_path):
    lines = []
    outputs = run.run_sessions([session("first", "results.spice"), session("second", "results.spice")],
                               tmp_path, 2, lines.append)
    print("\n".join(lines))
    assert [output["current"] for output in outputs] == pytest.approx([1.8e-6, 1.8e-6])
    assert (tmp_path / "units__fake" / "second" / "deck.spice").is_file()


@pytest.mark.parametrize("deck, message", [("failed_measure.spice", "failed"),
                                           ("missing_include.spice", "include")])
def test_run_sessions_pass_on_an_ngspice_error(tmp_path, deck, message):
    sessions = [session("good", "results.spice"), session("bad", deck)]
    print(f"sessions: good, {deck}")
    with pytest.raises(SpiceError, match=message):
        run.run_sessions(sessions, tmp_path, 2, print)


# Command line

def calm(command, *arguments, cwd=ROOT):
    # Leave signoff off PATH, so a check that slipped behind extraction cannot extract
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}/usr/bin{os.pathsep}/bin")
    process = subprocess.run([sys.executable, "-m", "calm.cli", command, *arguments], cwd=cwd,
                             env=environment, capture_output=True, text=True, timeout=60)
    print(f"calm {command} {' '.join(arguments)}: exit {process.returncode}, {process.stderr.strip()}")
    return process


def calm_char(*arguments, cwd=ROOT):
    return calm("char", *arguments, cwd=cwd)


def test_cli_refuses_an_unknown_cell():
    process = calm_char("--corner", "tt_025C_1v80", "inv_1", "nocell_1")
    assert process.returncode == 2
    assert "calm char: no cell 'nocell_1': CALM has" in process.stderr


def test_cli_refuses_a_garbled_corner():
    process = calm_char("--corner", "tt_25C_1v8", "inv_1")
    assert process.returncode == 2
    assert "calm char: corner 'tt_25C_1v8' is not PROCESS_TEMPC_VvMV" in process.stderr


@pytest.mark.parametrize("name, field", [("nokit_tt", "nokit"), ("xx_025C_1v80", "xx")])
def test_cli_names_the_kit_processes_for_an_unknown_one(tmp_path, name, field):
    process = calm_char("--corner", name, "inv_1", cwd=tmp_path)
    assert process.returncode == 2
    assert (f"calm char: corner '{name}': process '{field}' is unknown: the kit's processes are "
            f"{KIT_PROCESSES}, of which CALM characterises {CALM_PROCESSES}\n") in process.stderr


# Temperatures on the command line

@pytest.mark.parametrize("name", ["tt_n40C_1v80", "tt_125C_1v80"])
def test_cli_char_takes_a_corner_at_the_ends_of_the_range(tmp_path, name):
    # Run where there is no build, so the first refusal after the corner is the missing layout
    process = calm_char("--corner", name, "inv_1", cwd=tmp_path)
    assert process.returncode == 2
    assert "calm char: build/gds/calm_sc12t__inv_1.gds is missing" in process.stderr


@pytest.mark.parametrize("name, shown", [("tt_n41C_1v80", "-41"), ("tt_126C_1v80", "126")])
def test_cli_char_refuses_a_corner_outside_the_range(tmp_path, name, shown):
    process = calm_char("--corner", name, "inv_1", cwd=tmp_path)
    assert process.returncode == 2
    assert (f"calm char: corner '{name}': temperature {shown} C is outside the range -40 C to 125 C"
            in process.stderr)


def test_cli_char_refuses_a_garbled_temperature(tmp_path):
    process = calm_char("--corner", "tt_2x5C_1v80", "inv_1", cwd=tmp_path)
    assert process.returncode == 2
    assert "calm char: corner 'tt_2x5C_1v80' is not PROCESS_TEMPC_VvMV" in process.stderr


@pytest.mark.parametrize("temp", ["-40", "125", "125.0"])
def test_cli_leak_takes_a_temperature_at_the_ends_of_the_range(tmp_path, temp):
    process = calm("leak", f"--temp={temp}", "mux2_1", cwd=tmp_path)
    assert process.returncode == 2
    assert "calm leak: the signoff command is not on PATH" in process.stderr


@pytest.mark.parametrize("temp", ["-40.1", "125.1", "400"])
def test_cli_leak_refuses_a_temperature_outside_the_range(tmp_path, temp):
    process = calm("leak", f"--temp={temp}", "mux2_1", cwd=tmp_path)
    assert process.returncode == 2
    assert f"calm leak: temperature {temp} C is outside the range -40 C to 125 C" in process.stderr


@pytest.mark.parametrize("temp", ["hot", "25C", "nan", "inf", "1_25", "\u0662\u0665", ""])
def test_cli_leak_refuses_a_garbled_temperature(tmp_path, temp):
    process = calm("leak", f"--temp={temp}", "mux2_1", cwd=tmp_path)
    assert process.returncode == 2
    assert f"argument --temp: '{temp}' is not a temperature in C" in process.stderr


TAP_REFUSAL = ("calm_sc12t__tapvpwrvgnd_1 has no transistor, so it has no leakage to compare with "
               "sky130_fd_sc_hd__tapvpwrvgnd_1")


def test_cli_leak_refuses_a_cell_without_a_transistor(tmp_path):
    # Run where there is no build, so the refusal must come before any extraction
    process = calm("leak", "tapvpwrvgnd_1", cwd=tmp_path)
    assert process.returncode == 2
    assert process.stdout == ""
    assert process.stderr == f"calm leak: {TAP_REFUSAL}\n"


def test_leak_bench_refuses_a_cell_without_a_transistor(tmp_path, monkeypatch):
    for name in leak.BENCH_VARIABLES:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(CharError) as error:
        leak.bench("tapvpwrvgnd_1", report=lambda line: pytest.fail(f"printed '{line}'"))
    print(error.value)
    assert str(error.value) == TAP_REFUSAL


def test_leak_takes_a_cell_with_two_transistors():
    info = leak.leaking_cell("conb_1")
    print(f"{info.name}: outputs {info.outputs}")
    assert info.name == "calm_sc12t__conb_1"


# Leak comparison

TYPICAL = Corner("tt_025C_1v80", "tt", 25, VDD)


def leak_states(cell, totals):
    return {(cell, (("S", index),)): {"supply": Leakage(total, total), "total": Leakage(total, total)}
            for index, total in enumerate(totals)}


@pytest.mark.parametrize("ours, theirs, ratio", [((2e-12, 3e-12), (4e-12, 8e-12), 0.375),
                                                 ((3e-12, 2e-12), (8e-12, 4e-12), 0.375),
                                                 ((3e-12, 2e-12), (4e-12, 8e-12), 0.375)])
def test_leak_ratio_takes_each_worst_state(ours, theirs, ratio):
    info = type("Info", (), {"name": "units__mux2_1"})()
    figures = {info.name: leak_states(info.name, ours), "kit__mux2_1": leak_states("kit__mux2_1", theirs)}
    lines, found = leak.report_lines(figures, info, "kit__mux2_1", TYPICAL)
    print("\n".join(lines))
    assert found == pytest.approx(ratio)


BELOW_FLOOR = Leakage(-2.5e-17, -2.5e-17, floor=FLOOR_W)
NOTHING = Leakage(0.0, 0.0, floor=FLOOR_W)
KIT = "kit__conb_1"
CONB = SimpleNamespace(name="units__conb_1")


def bound_states(cell, reading):
    return {(cell, ()): {"supply": reading, "total": reading}}


def test_leak_heads_the_table_with_both_cells_and_the_corner():
    info = SimpleNamespace(name="units__mux2_1")
    figures = {info.name: leak_states(info.name, (2e-12, 3e-12)),
               "kit__mux2_1": leak_states("kit__mux2_1", (4e-12, 8e-12))}
    lines, _ = leak.report_lines(figures, info, "kit__mux2_1", Corner("tt_025C_1v80", "tt", 125, 1.8))
    print("\n".join(lines))
    assert lines[0].split() == ["state", "at", "tt,", "125", "C,", "1.80", "V", "units__mux2_1", "supply,",
                                "total", "pW", "kit__mux2_1", "supply,", "total", "pW"]

    # Right-align each pair of figures under its cell's name
    assert lines[1].split() == ["!S", "2", "2", "4", "4"]
    assert lines[2].split() == ["S", "3", "3", "8", "8"]
    ours_end = lines[0].index(" pW") + len(" pW")
    for line in lines[1:3]:
        assert len(line) == len(lines[0])
        assert line[ours_end - 1] != " " and line[ours_end] == " "


def test_leak_runs_and_heads_its_table_at_the_temperature_asked(tmp_path, monkeypatch):
    # Stand our inv_1 schematic in for both cells, so the two sides must agree
    schematic = (ROOT / "cells" / "calm_sc12t__inv_1.spice").read_text()
    netlists = {"calm_sc12t__inv_1": tmp_path / "ours.spice", "sky130_fd_sc_hd__inv_1": tmp_path / "kit.spice"}
    netlists["calm_sc12t__inv_1"].write_text(schematic)
    netlists["sky130_fd_sc_hd__inv_1"].write_text(schematic.replace("calm_sc12t__inv_1", "sky130_fd_sc_hd__inv_1"))
    monkeypatch.setattr(leak, "extract", lambda names: {name: netlists[name] for name in names})
    lines = []
    ratio = leak.leak("inv_1", 125.0, out=tmp_path / "build", report=lines.append)
    print("\n".join(lines))
    assert lines[0].split()[:7] == ["state", "at", "tt,", "125", "C,", "1.80", "V"]
    assert "calm_sc12t__inv_1 supply, total pW" in lines[0]
    assert "sky130_fd_sc_hd__inv_1 supply, total pW" in lines[0]
    assert ".temp 125\n" in (tmp_path / "build" / "leak" / "inv_1_125C" / "deck.spice").read_text()
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_leak_prints_a_cell_below_the_floor_as_bounds():
    # Print the floor as the bound, which a sub-floor figure such as the kit's exact 0 pW cannot give
    floor = f"<{FLOOR_W * 1e12:.4g}"
    for ours, kit in ((BELOW_FLOOR, NOTHING), (NOTHING, BELOW_FLOOR)):
        figures = {CONB.name: bound_states(CONB.name, ours), KIT: bound_states(KIT, kit)}
        lines, ratio = leak.report_lines(figures, CONB, KIT, TYPICAL)
        print("\n".join(lines))
        assert floor == "<0.00324"
        assert lines[1].split() == ["-", floor, floor, floor, floor]
        assert lines[2] == (f"worst state: - at {floor} pW; kit - at {floor} pW; "
                            "no ratio, because the kit's worst figure is a bound")
        assert lines[3].startswith("< marks an upper bound")
        assert lines[3].endswith("across the supply (0.00324 pW), the least the bench resolves")
        assert ratio is None


@pytest.mark.parametrize("share, shown", [(0.99, "<0.00324"), (1.01, "0.003272")])
def test_leak_prints_the_floor_just_below_it(share, shown):
    reading = Leakage(share * FLOOR_W, share * FLOOR_W, floor=FLOOR_W)
    print(f"{share} of the floor: {leak.shown(reading)}")
    assert leak.shown(reading) == shown


def test_leak_prints_a_bound_above_the_floor_as_it_is():
    # Keep a bound that moves with gmin, which lies above the floor
    reading = Leakage(0.15e-12, 0.19e-12, floor=FLOOR_W)
    assert not reading.accepted
    assert leak.shown(reading) == "<0.19"


@pytest.mark.parametrize("ours, kit, ratio, shown", [
    (Leakage(2e-12, 2e-12), Leakage(4e-12, 4e-12), 0.5, "ratio 0.500"),
    (Leakage(1e-15, 3e-15), Leakage(4e-12, 4e-12), 0.00075, "ratio <0.00075"),
    (Leakage(2e-12, 2e-12), Leakage(1e-15, 3e-15), None, "no ratio, because the kit's worst figure is a bound"),
])
def test_leak_forms_a_ratio_over_an_accepted_kit_figure(ours, kit, ratio, shown):
    figures = {CONB.name: bound_states(CONB.name, ours), KIT: bound_states(KIT, kit)}
    lines, found = leak.report_lines(figures, CONB, KIT, TYPICAL)
    print("\n".join(lines))
    assert lines[2].endswith(f"; {shown}")
    assert found == (None if ratio is None else pytest.approx(ratio))
    assert lines[-1].startswith("< marks") == (not (ours.accepted and kit.accepted))


def bench_copies(cell, start, currents):
    """One copy per S state of a cell, its supply drawing the given (1e-15 S, 1e-16 S) currents."""
    copies, results = [], {}
    for offset, (at15, at16) in enumerate(currents):
        copy = Copy(start + offset, cell, (("S", offset),), None, (("supply", f"vpwr_{start + offset}", VDD),))
        results[current_name(copy, 0, "15")] = at15
        results[current_name(copy, 0, "16")] = at16
        copies.append(copy)
    return copies, results


def bench_report(ours, theirs):
    info = SimpleNamespace(name="units__mux2_1")
    copies, results = bench_copies(info.name, 0, ours)
    kit_copies, kit_results = bench_copies("kit__mux2_1", len(ours), theirs)
    return leak.bench_report({**results, **kit_results}, copies + kit_copies, info, "kit__mux2_1", TYPICAL)


PICOAMP = -1e-12 / VDD
RESOLVED = (10 * PICOAMP, 10 * PICOAMP)
KIT_RESOLVED = ((20 * PICOAMP, 20 * PICOAMP), (16 * PICOAMP, 16 * PICOAMP))


def test_leak_bench_reports_the_worst_ratio():
    for ours in ((RESOLVED, (2 * PICOAMP, 9 * PICOAMP)), ((2 * PICOAMP, 9 * PICOAMP), RESOLVED)):
        lines = bench_report(ours, KIT_RESOLVED)
        print("\n".join(lines))
        assert lines[-3:] == ["worst_pw = 10", "kit_worst_pw = 20", "worst_ratio = 0.5"]

        # Keep every other line a comment without an equals sign, which signoff would read as a figure
        assert all(line.startswith("# ") and "=" not in line for line in lines[:-3])
        assert lines[0].startswith("# state at tt, 25 C, 1.80 V   units__mux2_1 supply, total pW   kit__mux2_1")


@pytest.mark.parametrize("ours, theirs, error, message", [
    ((RESOLVED, (2 * PICOAMP, 10.5 * PICOAMP)), KIT_RESOLVED, MeasureError, "could be the worst state"),
    ((RESOLVED, RESOLVED), ((0.0, 0.0), (1e-3 * PICOAMP, 3e-3 * PICOAMP)), CharError,
     "kit__mux2_1 .*is a bound"),
])
def test_leak_bench_refuses_a_bound_that_could_be_the_worst(ours, theirs, error, message):
    for order in (ours, ours[::-1]):
        print(f"ours {order}, kit {theirs}")
        with pytest.raises(error, match=message):
            bench_report(order, theirs)


@pytest.mark.parametrize("ours, worst", [
    (((2 * PICOAMP, 9 * PICOAMP), (1 * PICOAMP, 3 * PICOAMP)), 9.0),
    (((-1e-17, -1e-17), (1e-17, 1e-17)), 1.8e-5),
])
def test_leak_bench_reports_our_bound_as_an_upper_bound(ours, worst):
    # Our states are all bounds, so the worst is the largest bound over the kit's 20 pW
    for order in (ours, ours[::-1]):
        lines = bench_report(order, KIT_RESOLVED)
        print("\n".join(lines))
        assert lines[-4].startswith("# worst_pw and worst_ratio are upper bounds")
        assert lines[-3] == f"worst_pw = {worst:.6g}"
        assert lines[-1] == f"worst_ratio = {worst / 20:.6g}"


def test_leak_bench_needs_signoff(monkeypatch):
    for name in leak.BENCH_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CharError, match="runs under signoff"):
        leak.bench("mux2_1")


def test_kit_ports_refuse_a_missing_subcircuit(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharError, match="holds no subcircuit"):
        leak.kit_ports(path, "nokit__inv_1")
    path.write_text(".subckt nokit__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert leak.kit_ports(path, "nokit__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# Still arcs and input energy

STILL = Arc("still", "S", "X", (("A0", 1), ("A1", 1)), "none")


def test_arcs_leave_no_still_arc_for_a_pin_that_moves_another_output():
    found = arcs(["A", "B"], {"X": "A", "Y": "B"})
    print([arc.label for arc in found])
    assert [arc.kind for arc in found] == ["combinational"] * 4


def test_edge_figures_of_a_still_edge_keep_the_load():
    edge = Edge("a3_0", True, True, 0.05, 1.05, 0.0005, 0.122474, (3, 0), "still")
    found = edge_figures(edge_results(edge), edge, STILL, VDD, "mux2", LEAKAGE_W)
    print(found)
    assert (found.delay_ns, found.slew_ns) == (None, None)
    assert found.energy_pj == pytest.approx(0.036 - 0.0000018)


def still_figures(rows=range(len(SLEWS_NS))):
    figures = []
    for row in rows:
        for rises in (True, False):
            figures.append(EdgeFigures((row, 0), rises, rises, None, None, row + (0.5 if rises else 0.0),
                                       0.002, "still"))
    return figures


def test_input_power_groups_by_slew():
    groups = input_power_groups([(STILL, still_figures())], ["A0", "A1", "S"])
    print(groups)
    assert groups == [{"pin": "S", "when": "A0&A1", "rise_power": [row + 0.5 for row in range(7)],
                       "fall_power": [float(row) for row in range(7)]}]


def test_input_power_groups_refuse_a_missing_slew():
    with pytest.raises(MeasureError, match="no rise energy at slew 6"):
        input_power_groups([(STILL, still_figures(range(6)))], ["A0", "A1", "S"])


def test_still_arcs_stay_out_of_timing_and_output_power():
    measured = [(STILL, still_figures())]
    assert timing_groups(measured) == []
    assert power_groups(measured, ["A0", "A1", "S"]) == []


def test_final_state_of_an_edge():
    info = SimpleNamespace(inputs=["A0", "A1", "S"])
    arc = Arc("combinational", "S", "X", (("A0", 0), ("A1", 1)), "positive_unate")
    assert run.final_state(info, arc, RISE) == (("A0", 0), ("A1", 1), ("S", 0))
    assert run.final_state(info, arc, FALL) == (("A0", 0), ("A1", 1), ("S", 1))


# Liberty of the tap cell and stale results

def test_liberty_gives_a_cell_only_its_own_supplies():
    from calm.char.decks import corner as corner_of
    text = library_text("units__tt_025C_1v80", corner_of("tt_025C_1v80"),
                        [{"cell": "units__tap_1", "area_um2": 1.8768, "physical_only": True, "pins": {},
                          "supplies": ["VGND", "VPWR"]}], "unit test")
    cell = liberty.read(text).find("cell", "units__tap_1")[0]
    pins = {group.names[0]: group.attributes for group in cell.find("pg_pin")}
    print(pins)
    assert set(pins) == {"VGND", "VPWR"}
    assert all("related_bias_pin" not in attributes and "physical_connection" not in attributes
               for attributes in pins.values())


def test_write_views_refuse_a_result_of_another_layout(tmp_path, monkeypatch):
    from calm.char.decks import corner as corner_of
    monkeypatch.setattr(run, "library_cells", lambda: ["tap_1"])
    (tmp_path / "gds").mkdir()
    gds = tmp_path / "gds" / "calm_sc12t__tap_1.gds"
    gds.write_bytes(b"first layout")
    folder = tmp_path / "char" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    result = {"cell": "calm_sc12t__tap_1", "area_um2": 1.0, "physical_only": True, "pins": {},
              "layout_sha256": run.layout_digest("calm_sc12t__tap_1", tmp_path)}
    (folder / "calm_sc12t__tap_1.json").write_text(__import__("json").dumps(result))
    gds.write_bytes(b"second layout")
    with pytest.raises(CharError, match="characterised on another layout"):
        run.write_views(corner_of("tt_025C_1v80"), tmp_path)


def test_write_views_wait_for_every_cell(tmp_path, monkeypatch):
    from calm.char.decks import corner as corner_of
    monkeypatch.setattr(run, "library_cells", lambda: ["tap_1"])
    lines = []
    assert run.write_views(corner_of("tt_025C_1v80"), tmp_path, lines.append) is None
    print(lines)
    assert "Liberty not written, because tap_1 is not characterised" in lines[0]
