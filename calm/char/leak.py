"""calm leak: static leakage beside the kit counterpart"""

import os
import shutil
from pathlib import Path

from .. import cells
from ..pdk import spice_lib
from ..spice import run_deck
from . import decks, measure
from .logic import when
from .run import BUILD, CharError, cell_info, extract, held_copies

KIT_LIBRARY = "sky130_fd_sc_hd"
BENCH_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def kit_name(short):
    return f"{KIT_LIBRARY}__{short}"


def kit_ports(path, name):
    """Port order of a subcircuit in an extracted netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{path} holds no subcircuit {name}")


def bench_deck(title, header_lines, includes, copies_of, corner):
    lines = [title, *header_lines, *[f".include {path}" for path in includes], ""]
    body, copies = decks.leakage_lines(copies_of, corner)
    lines += body
    lines += ["", ".control", *decks.leakage_control(copies), ".endc", ".end", ""]
    return "\n".join(lines), copies


def pair_copies(info, kit, kit_port_order, vdd):
    """The same static states for our cell and the kit's, disabled outputs held at both rails."""
    ours = held_copies(info, vdd)
    theirs = [(kit, kit_port_order, state, hold, output) for _, _, state, hold, output in ours]
    missing = [pin for pin in info.ports if pin not in kit_port_order]
    if missing:
        raise CharError(f"{kit} has no port {', '.join(missing)}, so it is no counterpart of {info.name}")
    return ours + theirs


def compare(results, copies, info, kit):
    """Leakage states of ours and the kit's, each refused if a figure that moves with gmin could be its worst."""
    figures = {}
    for name in (info.name, kit):
        states = measure.state_leakage(results, [copy for copy in copies if copy.cell == name], name)
        measure.resolved(states, "total", name)
        figures[name] = states
    return figures


def bound(reading):
    """The figure, or for a refused one the larger of its bound and the floor that gmin resolves."""
    return reading.figure if reading.accepted else max(reading.figure, reading.floor)


def shown(reading):
    """A figure in pW, with a bound marked by a leading <."""
    text = f"{bound(reading) * 1e12:.4g}"
    return text if reading.accepted else f"<{text}"


def state_name(state):
    return when(dict(state)) or "-"


def conditions(corner):
    return f"{corner.process}, {corner.temp_c:g} C, {corner.vdd:.2f} V"


def report_lines(figures, info, kit, corner):
    """The table of states, the worst states and their ratio, or None where no ratio can be formed.

    A ratio is formed only over the kit's accepted worst figure, and is itself a
    bound when ours is one.
    """
    ours, theirs = figures[info.name], figures[kit]

    # Head each cell's pair of columns with its name, so the heading stays one line
    first = f"state at {conditions(corner)}"
    sides = [f"{name} supply, total pW" for name in (info.name, kit)]
    width = max(len(first), *(len(state_name(state)) for _, state in ours))
    lines = [f"{first:<{width}}   {sides[0]}   {sides[1]}"]
    for (_, state), entry in ours.items():
        other = theirs[(kit, state)]
        columns = [f"{shown(side['supply']):>10} {shown(side['total']):>10}" for side in (entry, other)]
        lines.append(f"{state_name(state):<{width}}   {columns[0]:>{len(sides[0])}}   "
                     f"{columns[1]:>{len(sides[1])}}")

    # Form the ratio over the figures as printed
    worst_ours, worst_kit = measure.worst(ours), measure.worst(theirs)
    ours_total, kit_total = ours[worst_ours]["total"], theirs[worst_kit]["total"]
    ratio = None
    if not kit_total.accepted:
        ratio_text = "no ratio, because the kit's worst figure is a bound"
    else:
        ratio = bound(ours_total) / kit_total.figure
        ratio_text = f"ratio {ratio:.3f}" if ours_total.accepted else f"ratio <{ratio:.3g}"
    lines.append(f"worst state: {state_name(worst_ours[1])} at {shown(ours_total)} pW; "
                 f"kit {state_name(worst_kit[1])} at {shown(kit_total)} pW; {ratio_text}")

    # Explain the bounds, with the floor where the readings carry one
    readings = [entry[figure] for side in (ours, theirs) for entry in side.values()
                for figure in ("supply", "total")]
    if not all(reading.accepted for reading in readings):
        floor = max(reading.floor for reading in readings)
        least = f" ({floor * 1e12:.3g} pW), the least the bench resolves" if floor else ""
        lines.append("< marks an upper bound: the figure moves with gmin, or is smaller than the power "
                     f"of one gmin conductance across the supply{least}")
    return lines, ratio


def leaking_cell(short):
    """A cell's characterisation view, refused where its schematic holds no transistor."""
    schematic = cells.schematic(short)
    if not schematic.devices:
        raise CharError(f"{schematic.name} has no transistor, so it has no leakage to compare "
                        f"with {kit_name(short)}")
    return cell_info(short)


def leak(short, temp_c=25.0, corner_name="tt_025C_1v80", out=BUILD, report=print):
    """Our cell and its kit counterpart in one bench on signoff extract's netlists."""
    decks.checked_temperature(temp_c)
    corner = decks.corner(corner_name)
    corner = decks.Corner(corner.name, corner.process, temp_c, corner.vdd)
    info = leaking_cell(short)
    kit = kit_name(short)
    netlists = extract([info.name, kit])
    ports = kit_ports(netlists[kit], kit)
    header = [f".lib {spice_lib()} {corner.process}", f".temp {temp_c:g}"]
    text, copies = bench_deck(f"* calm leak: {info.name} beside {kit} at {temp_c:g} C", header,
                              [netlists[info.name], netlists[kit]],
                              pair_copies(info, kit, ports, corner.vdd), corner)
    folder = out / "leak" / f"{short}_{temp_c:g}C"
    if folder.exists():
        shutil.rmtree(folder)
    results = run_deck(text, folder)
    lines, ratio = report_lines(compare(results, copies, info, kit), info, kit, corner)
    for line in lines:
        report(line)
    return ratio


def bench_report(results, copies, info, kit, corner):
    """The bench's lines for signoff, refused where a figure gmin cannot resolve decides the ratio.

    Our worst figure may be a bound, because a bound over the kit's accepted
    figure bounds the ratio from above, which is the side a maximum judges.
    The kit's worst figure must be accepted, since a bound below would only
    bound the ratio from beneath.
    """
    figures = compare(results, copies, info, kit)
    worsts = {}
    for name in (info.name, kit):
        key = measure.worst(figures[name])
        reading = figures[name][key]["total"]
        if name == kit and not reading.accepted:
            raise CharError(f"{name} {when(dict(key[1])) or 'its only state'}: the worst total leakage "
                            f"is a bound ({reading.value:.4g} W at 1e-15 S, {reading.lower_gmin_value:.4g} W "
                            "at 1e-16 S), so no worst_ratio can be formed")
        worsts[name] = reading
    lines, _ = report_lines(figures, info, kit, corner)
    ours = worsts[info.name]
    if not ours.accepted:
        lines.append(f"worst_pw and worst_ratio are upper bounds, because {info.name}'s worst total "
                     "leakage is a bound")
    ratio = ours.figure / worsts[kit].figure
    return [*(f"# {line}" for line in lines), f"worst_pw = {ours.figure * 1e12:.6g}",
            f"kit_worst_pw = {worsts[kit].figure * 1e12:.6g}", f"worst_ratio = {ratio:.6g}"]


def bench(short, report=print):
    """The leak bench as signoff runs it: its header, its netlist of our cell, and the kit's extracted."""
    missing = [name for name in BENCH_VARIABLES if not os.environ.get(name)]
    if missing:
        raise CharError(f"calm leak --bench runs under signoff, which sets {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = decks.Corner(os.environ.get("SIGNOFF_CORNER", "bench"), os.environ.get("SIGNOFF_PROCESS", "tt"),
                          float(os.environ.get("SIGNOFF_TEMP", "25")), vdd)
    info = leaking_cell(short)
    kit = kit_name(short)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise CharError(f"signoff's netlist {netlist} is missing")

    # Extract the kit cell in this run's own folders, since signoff runs benches at once
    kit_path = extract([kit], work=folder / "extract", to=folder)[kit]
    ports = kit_ports(kit_path, kit)
    text, copies = bench_deck(f"* calm leak bench: {info.name} beside {kit}",
                              [f".include {os.environ['SIGNOFF_HEADER']}"], [netlist, kit_path],
                              pair_copies(info, kit, ports, vdd), corner)
    results = run_deck(text, folder / "leak")
    for line in bench_report(results, copies, info, kit, corner):
        report(line)
