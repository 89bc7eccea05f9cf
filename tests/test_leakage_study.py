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
from calm.study.leakage import (A_AT_OUTPUT, EINVP, ENABLE_AT_OUTPUT, GEOMETRY, MET, MISSED,
                                MUX2, TERMS, UNDECIDED, Breakdown, Candidate, Copy, Reading,
                                State, StudyError, Summary, Worst, candidate_geometry,
                                candidate_settings, check_split, choose, current_name,
                                device_terms, front, kit_candidate, kit_subckt, leakage_figures,
                                leakage_points, read_summaries, rewrite_schematic, setting_name,
                                slowest_ratio, state_figures, step_lines, steps_of, target,
                                worst_state, write_csv)

CASES = Path(__file__).parent / "cases" / "leakage"
CELLS = Path(__file__).resolve().parents[1] / "cells"
ARCS = tuple(arc.name for arc in MUX2.arcs)


def accepted(value):
    return Reading(value, value, True)


def sized(name, width=1.0, length=0.25):
    """A mux2_1 candidate with every role at one size, its first role renamed."""
    sizes = tuple((role.name, width, length) for role in MUX2.roles)
    return Candidate("mux2_1", ((name, width, length),) + sizes[1:], "")


def summary(name, cold, hot, delay=100.0, hot_refused=0, area=0.25, delays=None):
    """A candidate with given worst-state totals at 25 C and 125 C and its delays.

    A total given as a number is accepted at both gmin values, and one given
    as a Reading is taken as it is. Every arc takes the one delay unless
    delays gives some of them.
    """
    cold, hot = (figure if isinstance(figure, Reading) else accepted(figure)
                 for figure in (cold, hot))
    state = "A0=0 A1=0 S=1"
    candidate = Candidate("mux2_1", ((name, 1.0, area),), "") if name != "kit" else \
        kit_candidate(MUX2)
    arcs = {arc: delay for arc in ARCS}
    arcs.update(delays or {})
    return Summary(candidate,
                   {25: Worst(state, cold, cold, 0 if cold.accepted else 1),
                    125: Worst(state, hot, hot, hot_refused or (0 if hot.accepted else 1))},
                   arcs)


def name_of(choice):
    return choice.chosen.candidate.sizes[0][0]


KIT_CELL = summary("kit", 10.0, 100.0, delay=100.0)


def chosen_in_both_orders(*candidates):
    """The candidate chosen, refused if it depends on the order they come in."""
    picks = {name_of(choose([KIT_CELL, *order])) for order in (candidates, candidates[::-1])}
    assert len(picks) == 1, f"the choice depends on the order: {sorted(picks)}"
    return picks.pop()


# Choice rule

@pytest.mark.parametrize("first_cold, second_cold, expected", [
    (3.0, 4.0, "first"),
    (4.0, 3.0, "second"),
])
def test_choice_takes_the_lower_cold_figure(first_cold, second_cold, expected):
    # The one that is lower at 25 C wins even where it is higher at 125 C
    first = summary("first", first_cold, 60.0 if expected == "first" else 30.0)
    second = summary("second", second_cold, 60.0 if expected == "second" else 30.0)
    pick = chosen_in_both_orders(first, second)
    print(f"25 C {first_cold} against {second_cold}: chose {pick}")
    assert pick == expected


@pytest.mark.parametrize("first_hot, second_hot, expected", [
    (30.0, 40.0, "first"),
    (40.0, 30.0, "second"),
])
def test_tie_at_25_c_goes_to_the_lower_hot_figure(first_hot, second_hot, expected):
    first = summary("first", 0.5, first_hot)
    second = summary("second", 0.5, second_hot)
    pick = chosen_in_both_orders(first, second)
    print(f"tied at 25 C, 125 C {first_hot} against {second_hot}: chose {pick}")
    assert pick == expected


@pytest.mark.parametrize("hot, eligible", [
    (100.0, False),
    (100.0 * (1 + 1e-9), False),
    (100.0 * (1 - 1e-9), True),
])
def test_hot_figure_just_past_the_kit_cells_is_not_eligible(hot, eligible):
    print(f"candidate at {hot!r} pW against the kit's 100.0 pW at 125 C")
    candidate = summary("past", 0.1, hot)
    assert leakage.cooler_than_kit(candidate, KIT_CELL) is eligible
    other = summary("other", 5.0, 50.0)
    assert chosen_in_both_orders(candidate, other) == ("past" if eligible else "other")
    if not eligible:
        with pytest.raises(StudyError, match="leaks less than the kit cell at 125 C"):
            choose([KIT_CELL, candidate])


def check_cold_order(first, second, expected):
    """Give each of two 25 C figures the lower 125 C figure in turn, so only a tie lets 125 C decide."""
    for cooler in ("first", "second"):
        hot = {"first": 40.0, "second": 40.0}
        hot[cooler] = 30.0
        pick = chosen_in_both_orders(summary("first", first, hot["first"]),
                                     summary("second", second, hot["second"]))
        print(f"{first} against {second}, {cooler} cooler at 125 C: chose {pick}")
        assert pick == (cooler if expected == "tie" else expected)


@pytest.mark.parametrize("refused, other, expected", [
    (Reading(0.08, 0.07, False), 0.14, "first"),
    (Reading(0.07, 0.08, False), 0.14, "first"),
    (Reading(0.30, 0.20, False), 0.14, "second"),
    (Reading(0.20, 0.30, False), 0.25, "tie"),
    (Reading(0.20, 0.14, False), 0.14, "tie"),
    (Reading(0.20, 0.14, False), 0.20, "tie"),
])
def test_a_refused_cold_figure_counts_at_its_bound(refused, other, expected):
    check_cold_order(refused, accepted(other), expected)


@pytest.mark.parametrize("first, second, expected", [
    (Reading(0.08, 0.07, False), Reading(0.12, 0.10, False), "first"),
    (Reading(0.08, 0.07, False), Reading(0.06, 0.09, False), "first"),
    (Reading(0.08, 0.07, False), Reading(0.06, 0.05, False), "second"),
    (Reading(0.08, 0.07, False), Reading(0.07, 0.08, False), "tie"),
])
def test_refused_cold_figures_go_by_their_bounds(first, second, expected):
    check_cold_order(first, second, expected)


@pytest.mark.parametrize("first, second, expected", [
    (Reading(0.20337, 0.19739, True), Reading(0.2034, 0.19757, True), "tie"),
    (Reading(0.2034, 0.19757, True), Reading(0.20337, 0.19739, True), "tie"),
    (Reading(0.19738, 0.19, True), Reading(0.2034, 0.19739, True), "first"),
    (Reading(0.19739, 0.19, True), Reading(0.2034, 0.19739, True), "tie"),
    (Reading(0.2034, 0.19739, True), Reading(0.19738, 0.19, True), "second"),
])
def test_accepted_cold_figures_that_gmin_moves_across_are_tied(first, second, expected):
    check_cold_order(first, second, expected)


def test_only_candidates_that_none_beats_are_tied():
    # The refused figure overlaps "middle" but lies wholly above "low"
    refused = summary("refused", Reading(0.30, 0.20, False), 10.0)
    middle = summary("middle", 0.25, 20.0)
    low = summary("low", 0.10, 30.0)
    assert chosen_in_both_orders(refused, middle, low) == "low"
    assert chosen_in_both_orders(refused, middle) == "refused"


def test_equal_figures_go_to_the_smaller_gate_area():
    small = summary("small", 0.5, 30.0, area=0.18)
    large = summary("large", 0.5, 30.0, area=0.25)
    assert chosen_in_both_orders(small, large) == "small"


def test_choice_passes_over_refused_hot_figures():
    refused = summary("refused", 0.3, 20.0, hot_refused=2)
    settled = summary("settled", 0.3, 40.0)
    assert chosen_in_both_orders(refused, settled) == "settled"
    with pytest.raises(StudyError, match="125 C accepted"):
        choose([KIT_CELL, refused])


def test_choice_refuses_a_refused_kit_figure_at_125_c():
    kit = summary("kit", 10.0, Reading(100.0, 90.0, False))
    with pytest.raises(StudyError, match="kit cell's worst state at 125 C is refused"):
        choose([kit, summary("ours", 1.0, 50.0)])


@pytest.mark.parametrize("arc", ARCS)
def test_choice_refuses_a_candidate_just_over_the_delay_bound(arc):
    fast = summary("fast", 5.0, 60.0, delay=150.0)
    slow = summary("slow", 1.0, 20.0, delay=100.0, delays={arc: 150.01})
    assert chosen_in_both_orders(fast, slow) == "fast"
    with pytest.raises(StudyError, match="every delay within"):
        choose([KIT_CELL, slow])


@pytest.mark.parametrize("first, second", [(120.0, 140.0), (140.0, 120.0)])
def test_slowest_ratio_takes_the_largest(first, second):
    candidate = summary("ours", 1.0, 50.0, delays={ARCS[0]: first, ARCS[1]: second})
    assert slowest_ratio(candidate, KIT_CELL) == pytest.approx(1.4)


def test_slowest_ratio_needs_the_same_arcs():
    candidate = summary("ours", 1.0, 50.0)
    del candidate.delays[ARCS[0]]
    with pytest.raises(StudyError, match="arcs"):
        slowest_ratio(candidate, KIT_CELL)


def test_front_keeps_only_candidates_none_beats_on_all_three():
    best_cold = summary("cold", 0.1, 60.0, delay=140.0)
    best_hot = summary("hot", 2.0, 20.0, delay=140.0)
    fastest = summary("fast", 3.0, 70.0, delay=110.0)
    beaten = summary("beaten", 3.0, 70.0, delay=140.0)
    for order in ([best_cold, best_hot, fastest, beaten], [beaten, fastest, best_hot, best_cold]):
        kept = [entry.candidate.sizes[0][0] for entry in front(MUX2, order)]
        print(f"front {kept}")
        assert kept == ["cold", "hot", "fast"]


# Target

@pytest.mark.parametrize("ours, expected", [
    (Reading(5.0, 5.1, True), MET),
    (Reading(0.2, 0.3, False), MET),
    (Reading(9.6, 10.2, False), UNDECIDED),
    (Reading(10.2, 9.6, False), UNDECIDED),
    (Reading(9.9, 10.1, True), UNDECIDED),
    (Reading(10.0, 10.0, True), MISSED),
    (Reading(11.0, 11.2, True), MISSED),
    (Reading(12.0, 15.0, False), UNDECIDED),
])
def test_target_rests_on_both_gmin_values(ours, expected):
    outcome = target(summary("ours", ours, 50.0), KIT_CELL)
    print(f"ours {ours} against the kit's 10.0 pW: {outcome}")
    assert outcome == expected


# Power sums

def session_copy(hold="1.8"):
    """One disabled einvp_1 copy with VPWR, A, TE and the Z hold, in slot 0."""
    state = State((("A", 1), ("TE", 0)), hold)
    sources = (("vpwr_0", 1.8), ("a_0", 1.8), ("te_0", 0.0), ("hold_0", 1.8))
    return Copy(0, 0, state, sources)


def printout(currents, moved=None):
    """ngspice output of one copy at both gmin values, one 1e-16 S current optionally moved."""
    lines = []
    for tag in ("15", "16"):
        for number, current in enumerate(currents):
            if tag == "16" and moved and number == moved[0]:
                current *= moved[1]
            lines.append(f"{current_name(0, number, tag, 0)} = {current:.6e}")
    return "\n".join(lines) + "\n"


ONE = Candidate("einvp_1", (("XEP", 1.0, 0.25),), A_AT_OUTPUT)


def test_total_counts_a_delivering_and_an_absorbing_source():
    # VPWR delivers 2 pA, A delivers 1 pA, the Z hold at 1.8 V takes in 0.5 pA
    text = printout([-2.0e-12, -1.0e-12, 3.0e-12, 0.5e-12])
    found = leakage_points(EINVP, parse_output(text), [session_copy()], [[ONE]], 25)
    point = found[ONE][0]
    print(f"supply {point.supply} pW, total {point.total} pW")
    assert point.supply.value == pytest.approx(3.6)
    assert point.total.value == pytest.approx(3.6 + 1.8 - 0.9)


def test_leakage_figures_need_a_source():
    with pytest.raises(StudyError, match="no source"):
        leakage_figures([])


@pytest.mark.parametrize("factor, kept", [(0.96, True), (1.04, True), (0.94, False), (1.06, False)])
def test_figure_carries_both_gmin_values_and_its_flag(factor, kept):
    # Only VPWR delivers, so supply and total are the same figure
    text = printout([-2.0e-12, 0.0, 0.0, 0.0], moved=(0, factor))
    point = leakage_points(EINVP, parse_output(text), [session_copy()], [[ONE]], 25)[ONE][0]
    print(f"{point}")
    for figure in (point.supply, point.total):
        assert figure.value == pytest.approx(3.6)
        assert figure.lower_gmin_value == pytest.approx(3.6 * factor)
        assert figure.accepted is kept


def test_figure_that_is_not_positive_stops_the_study():
    text = printout([2.0e-12, 0.0, 0.0, 0.0])
    with pytest.raises(StudyError, match="not positive"):
        leakage_points(EINVP, parse_output(text), [session_copy()], [[ONE]], 25)


def test_missing_current_stops_the_study():
    text = printout([-2.0e-12, -1.0e-12, 3.0e-12, 0.5e-12]).replace(current_name(0, 3, "16", 0),
                                                                     "other")
    with pytest.raises(SpiceError, match=current_name(0, 3, "16", 0)):
        leakage_points(EINVP, parse_output(text), [session_copy()], [[ONE]], 25)


# Disabled states

def hold_points(low_hold, high_hold, lower_total=None):
    """Points of one disabled state from (supply, total) at Z = 0 V and at Z = 1.8 V.

    Every figure is accepted, unless lower_total gives the two totals at
    gmin 1e-16 S, which then carry their own flags.
    """
    points = []
    for number, (hold, (supply, total)) in enumerate((("0", low_hold), ("1.8", high_hold))):
        lower = lower_total[number] if lower_total else total
        points.append(leakage.Point("A=1 TE=0", hold, accepted(supply),
                                    leakage.reading(total, lower)))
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


def test_disabled_state_needs_both_holds():
    with pytest.raises(StudyError, match="holds"):
        state_figures(hold_points((1.0, 1.0), (2.0, 2.0))[:1])


# Worst state

def readings(*totals):
    """States named by their order, each with a total of (value, value at 1e-16)."""
    return {f"S{number}": (accepted(0.01), leakage.reading(value, lower))
            for number, (value, lower) in enumerate(totals)}


@pytest.mark.parametrize("refused", [(0.30, 0.20), (0.20, 0.30)])
def test_worst_state_over_a_refused_set_takes_the_larger_gmin_value(refused):
    # S1 leads S0 at one gmin value and trails it at the other
    for figures in (readings((0.25, 0.26), refused), readings(refused, (0.25, 0.26))):
        worst = worst_state(figures)
        print(f"refused {refused} against accepted (0.25, 0.26): worst {worst}")
        assert worst.total.bound == 0.30 and worst.refused_states == 1
        assert not worst.total.accepted


def test_worst_state_of_an_accepted_set_takes_the_figure_at_gmin_1e15():
    for totals in (((0.30, 0.31), (0.305, 0.295)), ((0.305, 0.295), (0.30, 0.31))):
        worst = worst_state(readings(*totals))
        print(f"worst {worst}")
        assert worst.total.value == 0.305 and worst.settled


# Committed study results

def csv_summaries():
    kit = Summary(kit_candidate(MUX2), {25: Worst("A0=1 A1=1 S=1", accepted(12.4), accepted(12.4)),
                                        125: Worst("A0=1 A1=0 S=1", accepted(174.0),
                                                   accepted(174.0))},
                  {arc: 150.5 for arc in ARCS})
    ours = Summary(sized("XSP"), {25: Worst("A0=0 A1=0 S=1", Reading(0.187, 0.167, False),
                                            Reading(0.187, 0.167, False), 8),
                                  125: Worst("A0=0 A1=0 S=1", accepted(147.4), accepted(147.4))},
                   {arc: 200.0 for arc in ARCS})
    return [kit, ours]


def test_results_survive_a_round_trip(tmp_path):
    path = tmp_path / "mux2_1.csv"
    write_csv(MUX2, csv_summaries(), path)
    print(path.read_text())
    assert read_summaries(MUX2, path) == csv_summaries()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.187", "x"), "unreadable row"),
    (lambda text: text.replace(",8,", ",0,"), "unreadable row"),
    (lambda text: text.replace("A0=0 A1=0 S=1", "A0=2"), "unreadable row"),
    (lambda text: text.replace("147.4", "-147.4"), "unreadable row"),
    (lambda text: text.replace(",200.0", ",0.0", 1), "unreadable row"),
    (lambda text: text.replace("XOP=", "XNP="), "unreadable row"),
    (lambda text: text.replace("cell,sizes", "cell,size"), "header"),
    (lambda text: text + text.splitlines()[-1] + "\n", "repeats"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "holds no candidates"),
])
def test_results_refuse_a_garbled_file(tmp_path, change, message):
    path = tmp_path / "mux2_1.csv"
    write_csv(MUX2, csv_summaries(), path)
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError, match=message):
        read_summaries(MUX2, path)


def test_results_refuse_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_summaries(MUX2, tmp_path / "none.csv")


def test_committed_results_choose_the_committed_schematics():
    # The schematics are written from the committed CSV files, so a rerun must agree
    for short, choice in leakage.committed_choices().items():
        plan = {entry.short: entry for entry in leakage.CELLS}[short]
        netlist = leakage.drafted_schematic(plan)
        committed = leakage.candidate_of_schematic(plan, leakage.drafted_base(plan, netlist))
        print(f"{short}: chose {choice.chosen.candidate.label}, schematic {committed.label}")
        assert committed == choice.chosen.candidate


def test_missing_kit_netlist_stops_the_study(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        kit_subckt(MUX2, ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"], tmp_path)


# Schematic and diffusion

def einvp_candidate(order, enable_length=0.18):
    sizes = (("XEP", 1.0, 0.25), ("XAP", 1.0, 0.25), ("XGP", 1.0, enable_length),
             ("XAN+XGN", 0.65, 0.18))
    return Candidate("einvp_1", sizes, order)


def test_stack_order_moves_only_the_stack_nodes():
    netlist = leakage.drafted_base(EINVP, leakage.drafted_schematic(EINVP))
    text = (CELLS / "calm_sc12t__einvp_1.spice").read_text()
    rewritten = rewrite_schematic(text, EINVP, netlist, einvp_candidate(ENABLE_AT_OUTPUT))
    print(rewritten)
    again = parse(rewritten)
    assert [device.name for device in again.devices] == [device.name for device in netlist.devices]
    connections = {device.name: (device.drain, device.gate, device.source) for device in again.devices}
    assert connections["XGN"] == ("Z", "TE", "ZN") and connections["XAN"] == ("ZN", "A", "VGND")
    assert connections["XGP"] == ("Z", "TE_B", "ZP") and connections["XAP"] == ("ZP", "A", "VPWR")
    assert connections["XEN"] == ("TE_B", "TE", "VGND")
    sizes = {device.name: (device.width, device.length) for device in again.devices}
    assert sizes["XGP"] == (1000, 180) and sizes["XAP"] == (1000, 250)
    assert sizes["XAN"] == sizes["XGN"] == (650, 180) and sizes["XEN"] == (420, 180)

    # Read the swapped schematic back as the drafted one
    back = leakage.drafted_base(EINVP, again)
    restored = {device.name: (device.drain, device.source) for device in back.devices}
    assert restored == {device.name: (device.drain, device.source) for device in netlist.devices}
    assert leakage.candidate_of_schematic(EINVP, again).order == ENABLE_AT_OUTPUT


def test_roles_must_hold_every_pull_up():
    netlist = leakage.drafted_schematic(MUX2)
    plan = replace(MUX2, roles=MUX2.roles[:-1])
    with pytest.raises(StudyError, match="XOP"):
        leakage.check_roles(plan, netlist)
    plan = replace(MUX2, roles=MUX2.roles + (leakage.Role("XNP", ("XNP",)),))
    with pytest.raises(StudyError, match="XNP"):
        leakage.check_roles(plan, netlist)


def test_size_with_no_model_bin_stops_the_study():
    netlist = leakage.drafted_schematic(MUX2)
    with pytest.raises(StudyError, match="XSP"):
        leakage.check_sizes(MUX2, netlist, ((0.42, 0.151),))


def test_rows_of_one_island_share_a_width():
    found = leakage.candidates(EINVP)
    assert found and all(candidate.size("XAP")[0] == candidate.size("XGP")[0]
                         for candidate in found)
    assert {candidate.order for candidate in found} == set(EINVP.orders)
    assert len(leakage.candidates(MUX2)) == len(leakage.OPTIONS) ** len(MUX2.roles)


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


@pytest.mark.parametrize("width, length", [(0.42, 0.15), (1.0, 0.25), (0.42, 0.50)])
def test_diffusion_is_the_generators_own(width, length):
    # Size the drafted schematic by hand and lay it out as the generator does
    netlist = leakage.drafted_schematic(MUX2)
    devices = [replace(device, width=round(width * 1000), length=round(length * 1000))
               if device.kind == "pfet" else device for device in netlist.devices]
    drawn = diffusion(mux.arrange(replace(netlist, devices=devices), mux.ORDER))

    candidate = Candidate("mux2_1", tuple((role.name, width, length) for role in MUX2.roles), "")
    geometry = candidate_geometry(MUX2, netlist, candidate)
    print(f"{width}/{length} um: XT0P {geometry['XT0P']}, XON {geometry['XON']}")
    assert geometry == drawn

    # Carry the same figures into the bench, as the first candidate and at a step to it
    other = Candidate("mux2_1", tuple((role.name, 1.0, 0.18) for role in MUX2.roles), "")
    for lines in (leakage.slot_subckt(MUX2, netlist, "", 0, candidate),
                  step_lines(MUX2, netlist, "", [candidate])):
        written = parameters(lines)
        for device, sizes in drawn.items():
            for key, value in sizes.items():
                assert written[setting_name(device, key)] == pytest.approx(value, rel=1e-9)
            if device.startswith("X") and netlist.device(device).kind == "pfet":
                assert written[setting_name(device, "w")] == width
                assert written[setting_name(device, "l")] == length
    assert parameters(step_lines(MUX2, netlist, "", [other]))[setting_name("XOP", "l")] == 0.18
    assert len(candidate_settings(MUX2, netlist, candidate)) == \
        len(netlist.devices) * (2 + len(GEOMETRY))


def test_diffusion_follows_the_stack_order():
    netlist = leakage.drafted_base(EINVP, leakage.drafted_schematic(EINVP))
    # Give both stack columns one length, so that only the order moves the regions
    drafted = candidate_geometry(EINVP, netlist, einvp_candidate(A_AT_OUTPUT, 0.25))
    swapped = candidate_geometry(EINVP, netlist, einvp_candidate(ENABLE_AT_OUTPUT, 0.25))
    print(f"XAN {drafted['XAN']} next to Z, {swapped['XAN']} next to VGND")
    for key in ("ad", "pd"):
        assert swapped["XGN"][key] == drafted["XAN"][key]
    for key in ("as", "ps"):
        assert swapped["XAN"][key] == drafted["XGN"][key]


def test_short_last_step_repeats_its_last_candidate():
    items = list(range(7))
    assert steps_of(items, 3) == [[0, 1, 2], [3, 4, 5], [6, 6, 6]]
    assert steps_of(items[:2], 4) == [[0, 1]]


# Split by device

def lone_values(**given):
    values = {quantity: 0.0 for quantity in leakage.QUANTITIES}
    values.update(given)
    return values


def test_device_terms_by_hand():
    # An off pfet in the n-channel sense: drain 1.8 V from source and body
    terms = device_terms(lone_values(id=2.0e-15, igidl=2.0e-12, ibd=-3.0e-15, vds=1.8, vbs=0.0))
    print(terms)
    assert terms["channel"] == pytest.approx(3.6e-15)
    assert terms["gidl"] == pytest.approx(3.6e-12)
    assert terms["junction"] == pytest.approx(5.4e-15)
    assert terms["other"] == 0.0

    # A source junction reverse-biased by 1.8 V
    terms = device_terms(lone_values(ibs=-1.0e-15, igisl=1.0e-12, vds=0.0, vbs=-1.8))
    assert terms["junction"] == pytest.approx(1.8e-15)
    assert terms["gidl"] == pytest.approx(1.8e-12)


@pytest.mark.parametrize("split_pw, fails", [(100.9, False), (99.1, False), (101.1, True),
                                             (98.9, True)])
def test_split_just_past_one_percent_stops_the_study(split_pw, fails):
    split = Breakdown("A0=0 A1=0 S=1", "", 125, 100e-12,
                      {"XOP": {"channel": split_pw * 1e-12, "gidl": 0.0, "junction": 0.0,
                               "other": 0.0}})
    if fails:
        with pytest.raises(StudyError, match="sum to"):
            check_split(split)
    else:
        assert check_split(split) < 0.01


def test_split_of_a_garbled_total_stops_the_study():
    with pytest.raises(StudyError, match="total"):
        check_split(Breakdown("A0=0 A1=0 S=1", "", 25, 0.0, {}))


@pytest.mark.parametrize("plan", [MUX2, EINVP], ids=["mux2_1", "einvp_1"])
def test_split_by_device_sums_to_the_bench_total(plan, tmp_path):
    # Split the committed cell's worst states from the committed results
    choice = leakage.committed_choices()[plan.short]
    netlist = leakage.drafted_base(plan, leakage.drafted_schematic(plan))
    candidate = leakage.candidate_of_schematic(plan, netlist)
    shares = {term: 0.0 for term in TERMS}
    for temp in leakage.TEMPERATURES:
        state = choice.chosen.worst[temp].state
        print(f"splitting {plan.short} {state} at {temp} C")
        split = leakage.run_breakdown(plan, netlist, candidate, state, temp,
                                      tmp_path / f"{temp}C")
        terms = {term: split.term_sum(term) * 1e12 for term in TERMS}
        print(f"  bench {split.total_w * 1e12:.4g} pW, terms {terms}")
        assert split.split_w == pytest.approx(split.total_w, rel=leakage.SPLIT_AGREEMENT)
        written = choice.chosen.worst[temp].total
        assert split.total_w * 1e12 == pytest.approx(written.value, rel=0.01)
        for term in TERMS:
            shares[term] = max(shares[term], abs(split.term_sum(term)) / split.total_w)

    # Hold every term but the last large enough that dropping it breaks the sum
    print(f"largest share of each term: {shares}")
    assert all(shares[term] > 2 * leakage.SPLIT_AGREEMENT for term in TERMS[:-1])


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


# Delay bench schedule

def test_schedule_sets_every_input_first_and_moves_each_once():
    waves = leakage.input_waves(MUX2)
    assert sorted(waves) == sorted(MUX2.inputs)
    assert waves["A0"][:3] == [(0.0, 0.0), (500.0, 0.0), (500.0 + leakage.RAMP_PS, 1.8)]
    with pytest.raises(StudyError, match="not every input"):
        leakage.input_waves(replace(MUX2, schedule=((0.0, (("A0", 0),)),) + MUX2.schedule[1:]))
    with pytest.raises(StudyError, match="already 1"):
        leakage.input_waves(replace(MUX2, schedule=MUX2.schedule + ((9.5, (("S", 1),)), (9.8, (("S", 1),)))))


@pytest.mark.parametrize("arc", [leakage.Arc("A0 rise", "A0", "rise", 2.0, "rise"),
                                 leakage.Arc("A0 rise", "A0", "fall", 0.5, "rise"),
                                 leakage.Arc("A0 rise", "S", "rise", 0.5, "rise")])
def test_arc_must_match_an_edge_of_the_schedule(arc):
    with pytest.raises(StudyError, match="no .* at"):
        leakage.check_arcs(replace(MUX2, arcs=(arc,)))


def test_delays_need_every_arc_and_a_positive_figure():
    step = [sized("XSP")]
    results = {leakage.delay_name(slot, index, 0): 1e-10 for slot in (leakage.KIT_SLOT, 0)
               for index in range(len(MUX2.arcs))}
    found = leakage.delay_points(MUX2, results, [step])
    assert found[step[0]][ARCS[0]] == 100.0 and len(found) == 2
    missing = dict(results)
    del missing[leakage.delay_name(0, 2, 0)]
    with pytest.raises(SpiceError, match=leakage.delay_name(0, 2, 0)):
        leakage.delay_points(MUX2, missing, [step])
    negative = dict(results)
    negative[leakage.delay_name(0, 1, 0)] = -1e-12
    with pytest.raises(StudyError, match="not positive"):
        leakage.delay_points(MUX2, negative, [step])
