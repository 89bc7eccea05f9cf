"""Whole-cell leakage study tests"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from calm import pdk
from calm.cells import mux
from calm.cells.rows import diffusion
from calm.schematic import parse
from calm.spice import SpiceError, parse_output, run_deck
from calm.study import leakage
from calm.study.leakage import (A_AT_OUTPUT, DRAFTED, EINVP, ENABLE_AT_OUTPUT, GEOMETRY, KIT, MET,
                                MISSED, MUX2, UNDECIDED, Copy, Design, Point, Reading, State,
                                StudyError, Summary, Worst, candidate_geometry, candidate_subckt,
                                choose, current_name, geometry_name, kit_subckt, leakage_figures,
                                leakage_points, length_step, read_points, rewrite_schematic,
                                state_figures, target, worst_state, write_csv)

CASES = Path(__file__).parent / "cases" / "leakage"
CELLS = Path(__file__).resolve().parents[1] / "cells"


def accepted(value):
    return Reading(value, value, True)


def summary(sizing, length, cold, hot, rise=100.0, order="", hot_refused=0):
    """A design with given worst-state totals at 25 C and 125 C and a rise delay.

    A total given as a number is accepted at both gmin values, and one given
    as a Reading is taken as it is.
    """
    cold, hot = (figure if isinstance(figure, Reading) else accepted(figure)
                 for figure in (cold, hot))
    state = "A0=0 A1=0 S=1"
    return Summary(Design("mux2_1", sizing, order, length),
                   {25: Worst(state, cold, cold, 0 if cold.accepted else 1),
                    125: Worst(state, hot, hot, hot_refused or (0 if hot.accepted else 1))},
                   rise)


KIT_CELL = summary(KIT, 0.15, 10.0, 100.0, rise=100.0)


# Choice rule

@pytest.mark.parametrize("first_hot, second_hot, expected", [
    (30.0, 40.0, "first"),
    (40.0, 30.0, "second"),
])
def test_choice_takes_lower_hot_leakage(first_hot, second_hot, expected):
    first = summary("first", 0.25, 5.0, first_hot)
    second = summary("second", 0.30, 4.0, second_hot)
    for candidates in ([first, second], [second, first]):
        choice = choose([KIT_CELL, *candidates])
        print(f"hot {first_hot} against {second_hot}: chose {choice.chosen.design.sizing}")
        assert choice.chosen.design.sizing == expected
        assert choice.target == MET


def test_choice_passes_over_an_undecided_target():
    # Lowest at 125 C, but its refused 25 C bound straddles the kit's 10 pW
    straddling = summary("straddling", 0.25, Reading(9.0, 11.0, False), 20.0)
    decided = summary("decided", 0.30, 0.3, 40.0)
    choice = choose([KIT_CELL, straddling, decided])
    print(f"chose {choice.chosen.design.sizing}, target {choice.target}")
    assert choice.chosen.design.sizing == "decided" and choice.target == MET

    # Fall back to every settled candidate when none meets the target, and say so
    alone = choose([KIT_CELL, straddling])
    assert alone.chosen.design.sizing == "straddling" and alone.target == UNDECIDED


def chosen_in_both_orders(*candidates):
    """The sizing chosen from the candidates, refused if it depends on their order."""
    picks = {choose([KIT_CELL, *order]).chosen.design.sizing
             for order in (candidates, candidates[::-1])}
    assert len(picks) == 1, f"the choice depends on the order: {sorted(picks)}"
    return picks.pop()


def test_tie_at_125_c_goes_to_the_lowest_accepted_cold_figure():
    higher = summary("higher", 0.22, 0.35, 22.11)
    lower = summary("lower", 0.25, 0.14, 22.11)
    assert chosen_in_both_orders(higher, lower) == "lower"

    # Fall to the shorter pull-up length on an equal figure
    same = summary("same", 0.20, 0.14, 22.11)
    assert chosen_in_both_orders(lower, same) == "same"


@pytest.mark.parametrize("refused, accepted, expected", [
    (Reading(0.08, 0.07, False), 0.14, "refused"),
    (Reading(0.07, 0.08, False), 0.14, "refused"),
    (Reading(0.30, 0.20, False), 0.14, "accepted"),
    (Reading(0.20, 0.30, False), 0.25, "shorter"),
    (Reading(0.20, 0.14, False), 0.14, "shorter"),
    (Reading(0.20, 0.14, False), 0.20, "shorter"),
])
def test_tie_compares_a_refused_cold_figure_by_its_bound(refused, accepted, expected):
    # Put each one on the shorter pull-up in turn, so that only a clear order decides
    for shorter in ("refused", "accepted"):
        lengths = {"refused": 0.25, "accepted": 0.25}
        lengths[shorter] = 0.22
        candidates = (summary("refused", lengths["refused"], refused, 22.11),
                      summary("accepted", lengths["accepted"], accepted, 22.11))
        pick = chosen_in_both_orders(*candidates)
        print(f"refused {refused.value}/{refused.lower_gmin_value} against accepted {accepted}, "
              f"{shorter} on the shorter pull-up: chose {pick}")
        assert pick == (shorter if expected == "shorter" else expected)


@pytest.mark.parametrize("first, second, expected", [
    (Reading(0.08, 0.07, False), Reading(0.12, 0.10, False), "first"),
    (Reading(0.08, 0.07, False), Reading(0.06, 0.09, False), "first"),
    (Reading(0.08, 0.07, False), Reading(0.06, 0.05, False), "second"),
    (Reading(0.08, 0.07, False), Reading(0.07, 0.08, False), "shorter"),
])
def test_tie_between_refused_cold_figures_goes_by_bound(first, second, expected):
    for shorter in ("first", "second"):
        lengths = {"first": 0.25, "second": 0.25}
        lengths[shorter] = 0.22
        pick = chosen_in_both_orders(summary("first", lengths["first"], first, 22.11),
                                     summary("second", lengths["second"], second, 22.11))
        print(f"{first} against {second}, {shorter} on the shorter pull-up: chose {pick}")
        assert pick == (shorter if expected == "shorter" else expected)


def test_tie_keeps_only_candidates_that_none_beats():
    # The refused figure overlaps "middle" but lies wholly above "low"
    refused = summary("refused", 0.18, Reading(0.30, 0.20, False), 22.11)
    middle = summary("middle", 0.30, 0.25, 22.11)
    low = summary("low", 0.25, 0.10, 22.11)
    assert chosen_in_both_orders(refused, middle, low) == "low"
    assert chosen_in_both_orders(refused, middle) == "refused"


def test_choice_passes_over_refused_hot_figures():
    refused = summary("refused", 0.25, 0.3, 20.0, hot_refused=2)
    settled = summary("settled", 0.30, 0.3, 40.0)
    assert choose([KIT_CELL, refused, settled]).chosen.design.sizing == "settled"
    with pytest.raises(StudyError, match="125 C accepted"):
        choose([KIT_CELL, refused])


@pytest.mark.parametrize("cold", [10.0, 10.0 * (1 + 1e-9)])
def test_candidate_just_past_the_target_does_not_meet_it(cold):
    print(f"candidate at {cold!r} pW against the kit's 10.0 pW")
    past = summary("past", 0.25, cold, 1.0)
    below = summary("below", 0.30, 9.99, 50.0)
    choice = choose([KIT_CELL, past, below])
    assert choice.chosen.design.sizing == "below" and choice.target == MET

    # Choose it anyway when nothing meets the target, and say so
    alone = choose([KIT_CELL, past])
    assert alone.chosen.design.sizing == "past" and alone.target == MISSED


def test_choice_refuses_a_candidate_over_the_delay_bound():
    fast = summary("fast", 0.25, 5.0, 60.0, rise=150.0)
    slow = summary("slow", 0.50, 1.0, 20.0, rise=150.01)
    assert choose([KIT_CELL, fast, slow]).chosen.design.sizing == "fast"
    with pytest.raises(StudyError, match="rise delay within"):
        choose([KIT_CELL, slow])


# Power sums

def session_copy(hold="1.8"):
    """One disabled einvp_1 copy with VPWR, A, TE and the Z hold."""
    state = State((("A", 1), ("TE", 0)), hold)
    sources = (("vpwr_0", 1.8), ("a_0", 1.8), ("te_0", 0.0), ("hold_0", 1.8))
    return Copy(0, Design("einvp_1", KIT, "", 0.15), state, sources)


def printout(currents, moved=None):
    """ngspice output of one copy at both gmin values, one 1e-16 S current optionally moved."""
    lines = []
    for tag in ("15", "16"):
        for number, current in enumerate(currents):
            if tag == "16" and moved and number == moved[0]:
                current *= moved[1]
            lines.append(f"{current_name(0, number, tag, 0)} = {current:.6e}")
    return "\n".join(lines) + "\n"


def test_total_counts_a_delivering_and_an_absorbing_source():
    # VPWR delivers 2 pA, A delivers 1 pA, the Z hold at 1.8 V takes in 0.5 pA
    text = printout([-2.0e-12, -1.0e-12, 3.0e-12, 0.5e-12])
    points = leakage_points(EINVP, parse_output(text), [session_copy()], [0.15], 25)
    figures = {point.figure: point.value for point in points}
    print(f"supply {figures['supply_pw']} pW, total {figures['total_pw']} pW")
    assert figures["supply_pw"] == pytest.approx(3.6)
    assert figures["total_pw"] == pytest.approx(3.6 + 1.8 - 0.9)


def test_leakage_figures_need_a_source():
    with pytest.raises(StudyError, match="no source"):
        leakage_figures([])


@pytest.mark.parametrize("factor, kept", [(0.96, True), (1.04, True), (0.94, False), (1.06, False)])
def test_figure_carries_both_gmin_values_and_its_flag(factor, kept):
    # Only VPWR delivers, so supply and total are the same figure
    text = printout([-2.0e-12, 0.0, 0.0, 0.0], moved=(0, factor))
    points = leakage_points(EINVP, parse_output(text), [session_copy()], [0.15], 25)
    for point in points:
        print(f"{point.figure}: {point.value} pW at 1e-15, {point.lower_gmin_value} pW at 1e-16, "
              f"accepted {point.accepted}")
    assert sorted(point.figure for point in points) == ["supply_pw", "total_pw"]
    for point in points:
        assert point.value == pytest.approx(3.6)
        assert point.lower_gmin_value == pytest.approx(3.6 * factor)
        assert point.accepted is kept


def test_figure_that_is_not_positive_stops_the_study():
    text = printout([2.0e-12, 0.0, 0.0, 0.0])
    with pytest.raises(StudyError, match="not positive"):
        leakage_points(EINVP, parse_output(text), [session_copy()], [0.15], 25)


def test_missing_current_stops_the_study():
    text = printout([-2.0e-12, -1.0e-12, 3.0e-12, 0.5e-12]).replace(current_name(0, 3, "16", 0),
                                                                     "other")
    with pytest.raises(SpiceError, match=current_name(0, 3, "16", 0)):
        leakage_points(EINVP, parse_output(text), [session_copy()], [0.15], 25)


# Disabled states

def hold_points(low_hold, high_hold, lower_total=None):
    """Points of one disabled state from (supply, total) at Z = 0 V and at Z = 1.8 V.

    Every figure is accepted, unless lower_total gives the two totals at
    gmin 1e-16 S, which then carry their own flags.
    """
    points = []
    for number, (hold, (supply, total)) in enumerate((("0", low_hold), ("1.8", high_hold))):
        lower = lower_total[number] if lower_total else total
        points += [Point("einvp_1", KIT, "", 0.15, 25, "A=1 TE=0", hold, "supply_pw", supply,
                         supply, True),
                   Point("einvp_1", KIT, "", 0.15, 25, "A=1 TE=0", hold, "total_pw", total,
                         lower, leakage.gmin_accepted(total, lower))]
    return points


@pytest.mark.parametrize("low_hold, high_hold, expected", [
    ((2.8, 2.8), (0.06, 0.2), (2.8, 2.8)),
    ((0.06, 0.2), (2.8, 2.8), (2.8, 2.8)),
    ((0.5, 0.5), (0.1, 0.9), (0.5, 0.9)),
])
def test_disabled_state_takes_the_larger_hold(low_hold, high_hold, expected):
    supply, total = state_figures(hold_points(low_hold, high_hold))
    print(f"Z low {low_hold}, Z high {high_hold}: written {supply}, {total}")
    assert (supply.value, total.value) == expected
    assert supply.accepted and total.accepted


def test_disabled_state_with_a_refused_hold_is_refused():
    # The Z = 0 V total moves by 10 %, the Z = 1.8 V total is larger and steady
    supply, total = state_figures(hold_points((0.1, 0.2), (0.1, 0.3), lower_total=(0.22, 0.3)))
    print(f"written total {total}")
    assert total == Reading(0.3, 0.3, False)
    assert supply.accepted


# Worst state

def readings(*totals):
    """States named by their order, each with a total of (value, value at 1e-16)."""
    return {f"S{number}": (accepted(0.01), Reading(value, lower,
                                                   leakage.gmin_accepted(value, lower)))
            for number, (value, lower) in enumerate(totals)}


@pytest.mark.parametrize("refused", [(0.30, 0.20), (0.20, 0.30)])
def test_worst_state_over_a_refused_set_takes_the_larger_gmin_value(refused):
    # S1 leads S0 at one gmin value and trails it at the other
    figures = readings((0.25, 0.26), refused)
    worst = worst_state(figures)
    print(f"refused {refused} against accepted (0.25, 0.26): worst {worst}")
    assert worst.state == "S1" and worst.refused_states == 1
    assert not worst.total.accepted and worst.total.bound == 0.30


def test_worst_state_of_an_accepted_set_takes_the_figure_at_gmin_1e15():
    worst = worst_state(readings((0.30, 0.31), (0.305, 0.295)))
    print(f"worst {worst}")
    assert worst.state == "S1" and worst.settled


# Target

@pytest.mark.parametrize("ours, expected", [
    (Reading(5.0, 5.1, True), MET),
    (Reading(0.2, 0.3, False), MET),
    (Reading(9.6, 10.2, False), UNDECIDED),
    (Reading(10.2, 9.6, False), UNDECIDED),
    (Reading(9.9, 10.1, True), UNDECIDED),
    (Reading(11.0, 11.2, True), MISSED),
    (Reading(12.0, 15.0, False), UNDECIDED),
])
def test_target_rests_on_both_gmin_values(ours, expected):
    outcome = target(summary("ours", 0.25, ours, 50.0), KIT_CELL)
    print(f"ours {ours} against the kit's 10.0 pW: {outcome}")
    assert outcome == expected


def test_target_against_a_refused_kit_figure_is_not_decided():
    kit = summary(KIT, 0.15, Reading(10.0, 8.0, False), 100.0)
    for ours in (Reading(0.3, 0.3, True), Reading(20.0, 20.0, True)):
        assert target(summary("ours", 0.25, ours, 50.0), kit) == UNDECIDED
    assert choose([kit, summary("ours", 0.25, 0.3, 50.0)]).target == UNDECIDED


def test_disabled_state_needs_both_holds():
    with pytest.raises(StudyError, match="holds"):
        state_figures(hold_points((1.0, 1.0), (2.0, 2.0))[:2])


# Committed study results

def csv_points():
    points = []
    for sizing, length in ((KIT, 0.15), ("P 1.0", 0.28)):
        for temp in (25, 125):
            points.append(Point("mux2_1", sizing, "", length, temp, "A0=0 A1=0 S=1", "",
                                "supply_pw", 1.5, 1.5, True))
            points.append(Point("mux2_1", sizing, "", length, temp, "A0=0 A1=0 S=1", "",
                                "total_pw", 2.25, 2.25, True))
        points.append(Point("mux2_1", sizing, "", length, 25, "A0 rise", "", "rise_ps", 150.5,
                            None, True))
    points.append(Point("mux2_1", "P 1.0", "", 0.28, 25, "A0=1 A1=1 S=0", "", "total_pw", 0.3,
                        0.28, False))
    return points


def test_points_survive_a_round_trip(tmp_path):
    write_csv(csv_points(), tmp_path / "points.csv")
    assert sorted(read_points(tmp_path / "points.csv"), key=repr) == sorted(csv_points(), key=repr)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("mux2_1,P 1.0,,0.28,125", "mux2_1,P 1.0,,0.28,hot"),
     "unreadable row"),
    (lambda text: text.replace(",2.25", ""), "unreadable row"),
    (lambda text: text.replace(",2.25", ",nan"), "unreadable row"),
    (lambda text: text.replace("total_pw", "total"), "unreadable row"),
    (lambda text: text.replace("z_hold", "hold"), "header"),
    (lambda text: text.replace(",accepted", ""), "header"),
    (lambda text: text.replace("0.3,0.28,no", "0.3,0.28,yes"), "unreadable row"),
    (lambda text: text.replace("2.25,2.25,yes", "2.25,2.25,no"), "unreadable row"),
    (lambda text: text.replace("2.25,2.25,yes", "2.25,,yes"), "unreadable row"),
    (lambda text: text.replace("0.3,0.28,no", "0.3,0.28,maybe"), "unreadable row"),
    (lambda text: text.replace("150.5,,yes", "150.5,150.5,yes"), "unreadable row"),
    (lambda text: "# comment only\n", "header"),
    (lambda text: text + text.splitlines()[-1] + "\n", "repeats"),
])
def test_points_refuse_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "points.csv"
    write_csv(csv_points(), path)
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError, match=message):
        read_points(path)


def test_points_refuse_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_points(tmp_path / "absent.csv")


def test_missing_kit_netlist_stops_the_study(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        kit_subckt(MUX2, ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"], tmp_path)


# Schematic and diffusion

def test_stack_order_moves_only_the_stack_nodes():
    netlist = leakage.drafted_schematic(EINVP)
    text = (CELLS / "calm_sc12t__einvp_1.spice").read_text()
    entry = EINVP.sizing("P 1.0")
    rewritten = rewrite_schematic(text, EINVP, netlist, entry, ENABLE_AT_OUTPUT, 0.25)
    print(rewritten)
    again = parse(rewritten)
    assert [device.name for device in again.devices] == [device.name for device in netlist.devices]
    connections = {device.name: (device.drain, device.gate, device.source) for device in again.devices}
    assert connections["XGN"] == ("Z", "TE", "ZN") and connections["XAN"] == ("ZN", "A", "VGND")
    assert connections["XGP"] == ("Z", "TE_B", "ZP") and connections["XAP"] == ("ZP", "A", "VPWR")
    assert connections["XEN"] == ("TE_B", "TE", "VGND")
    for device in again.devices:
        assert device.width == round(entry.width(device.name) * 1000)
        assert device.length == (250 if device.kind == "pfet" else 180)


def parameters(lines):
    """Every name=value of the .param and alterparam lines, as numbers."""
    found = {}
    for line in lines:
        if line.startswith((".param ", "alterparam ")):
            for word in line.split()[1:]:
                if "=" in word:
                    name, value = word.split("=")
                    found[name] = float(value)
    return found


@pytest.mark.parametrize("length", [0.15, 0.25, 0.50])
def test_diffusion_is_the_generators_own(length):
    # Size the drafted schematic by hand and lay it out as the generator does
    netlist = leakage.drafted_schematic(MUX2)
    entry = MUX2.sizing(DRAFTED)
    devices = [replace(device, width=round(entry.width(device.name) * 1000),
                       length=round(length * 1000) if device.kind == "pfet" else device.length)
               for device in netlist.devices]
    drawn = diffusion(mux.arrange(replace(netlist, devices=devices), "select-left-0"))

    design = Design("mux2_1", DRAFTED, "", length)
    geometry = candidate_geometry(MUX2, netlist, design)
    print(f"L = {length} um: XT0P {geometry['XT0P']}, XON {geometry['XON']}")
    assert geometry == drawn

    # Carry the same figures into the bench, at the design's length and at a step to it
    other = Design("mux2_1", DRAFTED, "", 0.35)
    for lines in (candidate_subckt(MUX2, netlist, design),
                  length_step(MUX2, netlist, [other], length)):
        written = parameters(lines)
        assert {name for name in written if name != "lp"} == {
            geometry_name(device, key) for device in drawn for key in GEOMETRY}
        for device, sizes in drawn.items():
            for key, value in sizes.items():
                assert written[geometry_name(device, key)] == pytest.approx(value, rel=1e-9)


def test_diffusion_follows_the_stack_order():
    netlist = leakage.drafted_schematic(EINVP)
    drafted = candidate_geometry(EINVP, netlist, Design("einvp_1", "P 1.0", A_AT_OUTPUT, 0.25))
    swapped = candidate_geometry(EINVP, netlist, Design("einvp_1", "P 1.0", ENABLE_AT_OUTPUT, 0.25))
    print(f"XAN {drafted['XAN']} next to Z, {swapped['XAN']} next to VGND")
    for key in ("ad", "pd"):
        assert swapped["XGN"][key] == drafted["XAN"][key]
    for key in ("as", "ps"):
        assert swapped["XAN"][key] == drafted["XGN"][key]


# Hand check of one off transmission gate

def test_off_transmission_gate_matches_its_two_devices(tmp_path):
    text = (CASES / "off_transmission_gate.spice").read_text()
    for key, value in (("SPICE_LIB", pdk.spice_lib()), ("NWIDTH", 0.42), ("NLENGTH", 0.18),
                       ("PWIDTH", 0.42), ("PLENGTH", 0.15)):
        text = text.replace(f"@{key}@", str(value))
    print("running one off transmission gate and its two devices at 25 C")
    results = run_deck(text, tmp_path / "gate")

    # Sum the gate's sources with the study's own rule
    supply, total = leakage_figures([(1.8, results["gate_well"]), (1.8, results["gate_in"]),
                                     (0.0, results["gate_out"]), (1.8, results["gate_pgate"])])
    nfet = 1.8 * -results["nfet_drain"]
    pfet = 1.8 * -(results["pfet_source"] + results["pfet_gate"] + results["pfet_well"])
    print(f"gate supply {supply * 1e12:.4g} pW, total {total * 1e12:.4g} pW, "
          f"devices alone {nfet * 1e12:.4g} + {pfet * 1e12:.4g} pW")
    assert total > 0 and math.isfinite(total)
    assert total == pytest.approx(nfet + pfet, rel=0.02)
    input_share = 1.8 * -results["gate_in"]
    assert input_share == pytest.approx(1.8 * -(results["nfet_drain"] + results["pfet_source"]),
                                        rel=0.02)
