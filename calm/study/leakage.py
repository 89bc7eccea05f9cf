"""Whole-cell leakage study"""

import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from calm import models, pdk
from calm.cells import CellError, einvp, mux
from calm.cells.rows import diffusion
from calm.schematic import DEVICES, SchematicError, load, parse
from calm.spice import GMIN, LEAKAGE_TOLERANCE, SpiceError, run_deck
from calm.study.pulldown import StudyError, fitted_lengths, ngspice_version
from calm.study.pulldown import _paragraph as paragraph
from calm.study.pulldown import _table as table_lines

PULLUP = "sky130_fd_pr__pfet_01v8_hvt"
PULLDOWN = "sky130_fd_pr__nfet_01v8"
CORNER = "tt"
SUPPLY_V = 1.8
TEMPERATURES = (25, 125)
CHECK_GMIN = 1e-16
NEWTON_STEPS = 500
LENGTHS = (0.15, 0.18, 0.20, 0.22, 0.25, 0.28, 0.30, 0.35, 0.40, 0.45, 0.50)
LENGTH_RANGE = (0.15, 0.50)
MAX_WIDTH = {"nfet": 0.90, "pfet": 1.325}
KIT_LENGTH = 0.15
KIT_AGREEMENT = 0.01
DELAY_LIMIT = 1.5
DELAY_TEMP = 25
LOAD_FF = 4.0
RAMP_PS = 100.0
RAMP_START_PS = 100.0
STOP_PS = 1500.0
STEP_PS = 1.0
DIGITS = ".5g"
COMMAND = "python -m calm.study.leakage"

ROOT = Path(__file__).resolve().parents[2]
CSV_PATH = ROOT / "calm" / "data" / "leakage.csv"
RUN_FOLDER = ROOT / "build" / "study" / "leakage"
DOC_PATH = ROOT / "doc" / "leakage.rst"
CELL_FOLDER = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
SIGNOFF_CONFIG = "signoff/calm.toml"

KIT = "kit"
DRAFTED = "drafted"
A_AT_OUTPUT = "A next to Z"
ENABLE_AT_OUTPUT = "enable next to Z"
HOLDS = ("0", f"{SUPPLY_V}")
MET = "met"
MISSED = "missed"
UNDECIDED = "not decided"


# Describe the cells

@dataclass(frozen=True)
class Sizing:
    name: str
    widths: tuple

    def width(self, device):
        for name, width in self.widths:
            if name == device:
                return width
        raise StudyError(f"sizing {self.name} gives no width for {device}")


@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    side: tuple


@dataclass(frozen=True)
class CellPlan:
    short: str
    kit: str
    inputs: tuple
    output: str
    enable: str
    arc: Arc
    sizings: tuple
    orders: tuple
    descriptions: tuple
    arrange: object
    column_order: str

    @property
    def name(self):
        return f"calm_sc12t__{self.short}"

    def sizing(self, name):
        for entry in self.sizings:
            if entry.name == name:
                return entry
        raise StudyError(f"{self.short} has no sizing '{name}'")

    def description(self, order):
        return dict(self.descriptions)[order]


def sizing(name, **widths):
    return Sizing(name, tuple(widths.items()))


MUX2 = CellPlan(
    short="mux2_1",
    kit="sky130_fd_sc_hd__mux2_1",
    inputs=("A0", "A1", "S"),
    output="X",
    enable="",
    arc=Arc("A0", "rise", (("A1", 0), ("S", 0))),
    sizings=(
        sizing(DRAFTED, XSN=0.42, XSP=0.42, XT0N=0.42, XT0P=0.42, XT1N=0.42, XT1P=0.42,
               XBN=0.42, XBP=0.42, XON=0.65, XOP=1.0),
        sizing("output N 0.42", XSN=0.42, XSP=0.42, XT0N=0.42, XT0P=0.42, XT1N=0.42,
               XT1P=0.42, XBN=0.42, XBP=0.42, XON=0.42, XOP=1.0),
        sizing("P 0.75", XSN=0.42, XSP=0.75, XT0N=0.42, XT0P=0.75, XT1N=0.42, XT1P=0.75,
               XBN=0.42, XBP=0.75, XON=0.42, XOP=1.0),
        sizing("P 1.0", XSN=0.42, XSP=1.0, XT0N=0.42, XT0P=1.0, XT1N=0.42, XT1P=1.0,
               XBN=0.42, XBP=1.0, XON=0.42, XOP=1.0),
        sizing("P 1.0 output P 1.325", XSN=0.42, XSP=1.0, XT0N=0.42, XT0P=1.0, XT1N=0.42,
               XT1P=1.0, XBN=0.42, XBP=1.0, XON=0.42, XOP=1.325),
    ),
    orders=("",),
    descriptions=(("", "Select inverter, transmission gates onto M, and a two-stage buffer to X."),),
    arrange=mux.arrange,
    column_order="select-left-0",
)

EINVP = CellPlan(
    short="einvp_1",
    kit="sky130_fd_sc_hd__einvp_1",
    inputs=("A", "TE"),
    output="Z",
    enable="TE",
    arc=Arc("A", "fall", (("TE", 1),)),
    sizings=(
        sizing(DRAFTED, XEN=0.42, XEP=0.42, XAN=0.65, XGN=0.65, XAP=1.0, XGP=1.0),
        sizing("stack N 0.42", XEN=0.42, XEP=0.42, XAN=0.42, XGN=0.42, XAP=1.0, XGP=1.0),
        sizing("P 1.0", XEN=0.42, XEP=1.0, XAN=0.42, XGN=0.42, XAP=1.0, XGP=1.0),
        sizing("P 1.0 stack P 1.325", XEN=0.42, XEP=1.0, XAN=0.42, XGN=0.42, XAP=1.325,
               XGP=1.325),
        sizing("P 1.0 stack 0.65/1.325", XEN=0.42, XEP=1.0, XAN=0.65, XGN=0.65, XAP=1.325,
               XGP=1.325),
    ),
    orders=(A_AT_OUTPUT, ENABLE_AT_OUTPUT),
    descriptions=(
        (A_AT_OUTPUT, "Clocked-CMOS stack with A next to Z and the enable devices next to the rails."),
        (ENABLE_AT_OUTPUT, "Clocked-CMOS stack with the enable devices next to Z and A next to the "
                           "rails."),
    ),
    arrange=einvp.arrange,
    column_order="stack-enable",
)

CELLS = (MUX2, EINVP)

# Stack pairs of einvp_1, the device on A first
STACKS = (("XAN", "XGN"), ("XAP", "XGP"))


@dataclass(frozen=True)
class Design:
    """One candidate of a cell, or the kit cell where sizing is KIT."""
    cell: str
    sizing: str
    order: str
    length_um: float

    @property
    def label(self):
        if self.sizing == KIT:
            return "the kit cell"
        order = f", {self.order}" if self.order else ""
        return f"{self.sizing}{order}, L = {self.length_um:.2f} um"


@dataclass(frozen=True)
class State:
    values: tuple
    hold: str = ""

    @property
    def name(self):
        return " ".join(f"{pin}={value}" for pin, value in self.values)


def static_states(plan):
    """Every input state, a disabled one once for each Z hold."""
    states = []
    for values in itertools.product((0, 1), repeat=len(plan.inputs)):
        pairs = tuple(zip(plan.inputs, values))
        if plan.enable and dict(pairs)[plan.enable] == 0:
            states += [State(pairs, hold) for hold in HOLDS]
        else:
            states.append(State(pairs))
    return states


def state_names(plan):
    return sorted({state.name for state in static_states(plan)})


# Read and change the schematic

def drafted_schematic(plan, folder=CELL_FOLDER):
    try:
        return load(Path(folder) / f"{plan.name}.spice")
    except SchematicError as error:
        raise StudyError(str(error)) from None


def pullup_names(netlist):
    return [device.name for device in netlist.devices if device.model == PULLUP]


def reorder(plan, devices, order):
    """Connections of every device as [name, d, g, s, b, model] in a stack order."""
    rows = {device.name: [device.name, device.drain, device.gate, device.source, device.bulk,
                          device.model] for device in devices}
    if order not in plan.orders:
        raise StudyError(f"{plan.short} has no stack order '{order}'")
    if order in (A_AT_OUTPUT, ENABLE_AT_OUTPUT):
        for data, enable in STACKS:
            if data not in rows or enable not in rows:
                raise StudyError(f"{plan.short} has no stack pair {data} and {enable}")
            output, inner = rows[data][1], rows[data][3]
            if output != plan.output or rows[enable][1] != inner:
                raise StudyError(f"{plan.short}: the drafted stack does not run "
                                 f"{plan.output}, {data}, {enable}, rail")
            if order == ENABLE_AT_OUTPUT:
                rail = rows[enable][3]
                rows[data][1], rows[data][3] = inner, rail
                rows[enable][1], rows[enable][3] = output, inner
    return [rows[device.name] for device in devices]


def check_sizes(plan, netlist, lengths):
    """Refuse a width or length that no model bin holds, or that its band cannot take."""
    pullups = pullup_names(netlist)
    for entry in plan.sizings:
        for device in netlist.devices:
            width = entry.width(device.name)
            kind = DEVICES[device.model]
            if width > MAX_WIDTH[kind] + 1e-9:
                raise StudyError(f"{plan.short} {entry.name}: {device.name} W = {width} um is over "
                                 f"the {MAX_WIDTH[kind]} um {kind} limit")
            sweep = lengths if device.name in pullups else [device.length / 1000]
            for length in sweep:
                try:
                    models.check_size(device.model, width, length, CORNER)
                except models.ModelError as error:
                    raise StudyError(f"{plan.short} {entry.name}: {device.name}: {error}") from None


def sweep_lengths(plan, netlist, lib_path):
    """The fixed lengths and every bin edge of the pull-up widths within the range."""
    widths = {entry.width(name) for entry in plan.sizings for name in pullup_names(netlist)}
    edges = set()
    for width in widths:
        edges.update(round(edge, 4) for edge in
                     fitted_lengths(lib_path, width, *LENGTH_RANGE, CORNER, PULLUP))
    return sorted(set(LENGTHS) | edges), sorted(edges)


def size_text(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rewrite_schematic(text, plan, netlist, entry, order, length):
    """Schematic text with new widths, pull-up length and stack order, and nothing else changed."""
    rows = {row[0]: row for row in reorder(plan, netlist.devices, order)}
    pullups = pullup_names(netlist)
    lines = text.splitlines()
    comments = [
        f"* {plan.description(order)}",
        f"* Widths and the pull-up length (L = {size_text(length)} um) come from the whole-cell",
        f"* leakage study ({COMMAND}).",
    ]
    written = [lines[0]] + comments
    for line in lines[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] in rows:
            row = rows[words[0]]
            words[1], words[3] = row[1], row[3]
            gate_length = length if words[0] in pullups else netlist.device(words[0]).length / 1000
            words = [f"w={size_text(entry.width(words[0]))}" if word.lower().startswith("w=")
                     else f"l={size_text(gate_length)}" if word.lower().startswith("l=")
                     else word for word in words]
            line = " ".join(words)
        written.append(line)
    return "\n".join(written) + "\n"


# Take diffusion from the generator

GEOMETRY = ("ad", "as", "pd", "ps")


def candidate_name(plan, design):
    number = [entry.name for entry in plan.sizings].index(design.sizing)
    return f"{plan.short}_sizing{number}_order{plan.orders.index(design.order)}"


def candidate_netlist(plan, netlist, design):
    """The candidate's own schematic, as the cell generator reads it."""
    text = rewrite_schematic(netlist.text, plan, netlist, plan.sizing(design.sizing), design.order,
                             design.length_um)
    try:
        return parse(text, candidate_name(plan, design))
    except SchematicError as error:
        raise StudyError(str(error)) from None


def candidate_geometry(plan, netlist, design):
    """Drain and source area (um2) and perimeter (um) of every device, as the cell is drawn."""
    try:
        islands = plan.arrange(candidate_netlist(plan, netlist, design), plan.column_order)
        return diffusion(islands)
    except CellError as error:
        raise StudyError(f"{plan.short} {design.label}: {error}") from None


def geometry_name(device, key):
    return f"{device.lower()}_{key}"


def geometry_settings(geometry):
    """The diffusion parameters of every device as name=value, by device."""
    return {device: [f"{geometry_name(device, key)}={sizes[key]:.8g}" for key in GEOMETRY]
            for device, sizes in geometry.items()}


# Build the benches

def candidate_subckt(plan, netlist, design):
    """The candidate with its diffusion in parameters, set for the design's pull-up length."""
    pullups = pullup_names(netlist)
    entry = plan.sizing(design.sizing)
    lines = [f".subckt {candidate_name(plan, design)} {' '.join(netlist.ports)}"]
    settings = geometry_settings(candidate_geometry(plan, netlist, design))
    lines += [f".param {' '.join(settings[device.name])}" for device in netlist.devices]
    for name, drain, gate, source, bulk, model in reorder(plan, netlist.devices, design.order):
        length = "{lp}" if name in pullups else size_text(netlist.device(name).length / 1000)
        width = size_text(entry.width(name))
        sizes = " ".join(f"{key}={{{geometry_name(name, key)}}}" for key in GEOMETRY)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} {sizes}")
    lines.append(".ends")
    return lines


def length_step(plan, netlist, designs, length):
    """Control lines that move every candidate to one pull-up length, diffusion included."""
    lines = [f"alterparam lp={length}"]
    for design in designs:
        if design.sizing == KIT:
            continue
        geometry = candidate_geometry(plan, netlist, replace(design, length_um=length))
        lines += [f"alterparam {candidate_name(plan, design)} {setting}"
                  for settings in geometry_settings(geometry).values() for setting in settings]
    return lines + ["reset"]


def candidate_subckts(plan, netlist, designs):
    lines = []
    for design in designs:
        if design.sizing != KIT:
            lines += candidate_subckt(plan, netlist, design) + [""]
    return lines


def kit_subckt(plan, ports, folder=EXTRACTED):
    """The extracted kit cell, refused unless its ports are the candidates' own."""
    path = Path(folder) / f"{plan.kit}.spice"
    if not path.is_file():
        raise StudyError(f"extracted kit netlist {path} is missing")
    text = path.read_text()
    header = re.search(rf"^\.subckt {plan.kit} (.*)$", text, re.MULTILINE)
    if not header:
        raise StudyError(f"{path} holds no .subckt {plan.kit}")
    if header.group(1).split() != list(ports):
        raise StudyError(f"{path}: ports {header.group(1)} are not {' '.join(ports)}")
    if not re.search(r"\bad=", text):
        raise StudyError(f"{path} carries no diffusion areas")
    return text.strip().splitlines()


def subckt_of(plan, design):
    return plan.kit if design.sizing == KIT else candidate_name(plan, design)


def deck_head(title, lengths, temp_c, spice_lib, kit_lines, plan, netlist, designs):
    return [
        title,
        f".lib {spice_lib} {CORNER}",
        f".param lp={lengths[0]}",
        f".temp {temp_c}",
        "* Allow more Newton steps, because the floating stack nodes of a disabled output",
        "* otherwise send ngspice into gmin stepping, which the runner treats as a failure",
        f".option gmin={GMIN} itl1={NEWTON_STEPS}",
        "",
        *kit_lines,
        "",
        *candidate_subckts(plan, netlist, designs),
    ]


@dataclass(frozen=True)
class Copy:
    index: int
    design: Design
    state: State
    sources: tuple


def current_name(copy_index, source_number, tag, step):
    return f"c{copy_index}_s{source_number}_g{tag}_k{step}"


def leakage_deck(plan, netlist, designs, lengths, temp_c, kit_lines, spice_lib):
    """Every design in every static state, stepped over the pull-up lengths."""
    lines = deck_head(f"* {plan.short} leakage bench, {temp_c} C", lengths, temp_c, spice_lib,
                      kit_lines, plan, netlist, designs)
    copies = []
    for design in designs:
        for state in static_states(plan):
            index = len(copies)
            supply = f"vpwr_{index}"
            output = f"out_{index}"
            body = [f"V{supply} {supply} 0 {SUPPLY_V}"]
            sources = [(supply, SUPPLY_V)]
            nodes = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply, plan.output: output}
            for pin, value in state.values:
                node = f"{pin.lower()}_{index}"
                body.append(f"V{node} {node} 0 {value * SUPPLY_V:g}")
                sources.append((node, value * SUPPLY_V))
                nodes[pin] = node
            if state.hold:
                body.append(f"Vhold_{index} {output} 0 {state.hold}")
                sources.append((f"hold_{index}", float(state.hold)))
            body.append(f"Xc{index} {' '.join(nodes[port] for port in netlist.ports)} "
                        f"{subckt_of(plan, design)}")
            held = f", Z held at {state.hold} V" if state.hold else ""
            lines += [f"* {design.label}, {state.name}{held}", *body]
            copies.append(Copy(index, design, state, tuple(sources)))

    lines += ["", ".control"]
    for step, length in enumerate(lengths):
        lines += length_step(plan, netlist, designs, length)
        for tag, gmin in (("15", GMIN), ("16", CHECK_GMIN)):
            lines += [f"option gmin={gmin}", "op"]
            for copy in copies:
                if copy.design.sizing == KIT and step > 0:
                    continue
                names = []
                for number, (source, _) in enumerate(copy.sources):
                    name = current_name(copy.index, number, tag, step)
                    lines.append(f"let {name} = i(v{source})")
                    names.append(name)
                lines.append(f"print {' '.join(names)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies


def delay_deck(plan, netlist, designs, lengths, kit_lines, spice_lib):
    """The rise arc of every design into its own load, stepped over the pull-up lengths."""
    vdd = SUPPLY_V
    ramp_end = RAMP_START_PS + RAMP_PS
    low, high = (0, vdd) if plan.arc.edge == "rise" else (vdd, 0)
    lines = deck_head(f"* {plan.short} rise delay bench, {DELAY_TEMP} C", lengths, DELAY_TEMP,
                      spice_lib, kit_lines, plan, netlist, designs)
    lines += [
        f"Vpwr vpwr 0 {vdd}",
        f"Vin in 0 pwl(0 {low} {RAMP_START_PS}p {low} {ramp_end}p {high})",
    ]
    for pin, value in plan.arc.side:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {value * vdd:g}")
    for index, design in enumerate(designs):
        nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                 plan.output: f"out_{index}", plan.arc.pin: "in"}
        nodes.update({pin: pin.lower() for pin, _ in plan.arc.side})
        lines += [f"* {design.label}",
                  f"Xd{index} {' '.join(nodes[port] for port in netlist.ports)} "
                  f"{subckt_of(plan, design)}",
                  f"Cload_{index} out_{index} 0 {LOAD_FF}f"]

    half = vdd / 2
    lines += ["", ".control"]
    for step, length in enumerate(lengths):
        lines += length_step(plan, netlist, designs, length)
        lines.append(f"tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p")
        for index, design in enumerate(designs):
            if design.sizing == KIT and step > 0:
                continue
            lines.append(f"meas tran rise_{index}_{step} trig v(in) val={half} "
                         f"{plan.arc.edge}=1 targ v(out_{index}) val={half} rise=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Sum the power

def leakage_figures(currents):
    """Supply and total leakage in W from (volts, ngspice current) pairs, the supply first.

    ngspice gives a source's current into its positive terminal, so a source
    that delivers power reads negative. A source that absorbs power counts
    negative in the total, which is then the power the cell dissipates.
    """
    if not currents:
        raise StudyError("no source currents to sum")
    powers = [-volts * current for volts, current in currents]
    return powers[0], sum(powers)


def _value(results, name):
    if name not in results:
        raise SpiceError(f"ngspice printed no value for '{name}'")
    return results[name]


def gmin_accepted(value, lower_gmin_value):
    """The 5 % rule of leakage_checked, as a flag instead of an error."""
    return abs(lower_gmin_value - value) < LEAKAGE_TOLERANCE * abs(value)


@dataclass(frozen=True)
class Point:
    """One figure, with its value at gmin 1e-16 S where it is a leakage figure."""
    cell: str
    sizing: str
    order: str
    length_um: float
    temp_c: int
    state: str
    hold: str
    figure: str
    value: float
    lower_gmin_value: float | None
    accepted: bool


def picowatts(watts):
    """Power in pW, rounded to the digits the CSV keeps, so a flag read back is the one written."""
    return float(f"{watts * 1e12:{DIGITS}}")


def leakage_points(plan, results, copies, lengths, temp_c):
    """Points of one leakage session, each flagged by the 5 % gmin rule."""
    points = []
    for copy in copies:
        steps = [0] if copy.design.sizing == KIT else range(len(lengths))
        for step in steps:
            design = copy.design if copy.design.sizing == KIT else replace(
                copy.design, length_um=lengths[step])
            held = f", Z held at {copy.state.hold} V" if copy.state.hold else ""
            where = f"{plan.short} {design.label}, {copy.state.name}{held}, {temp_c} C"
            figures = {}
            for tag in ("15", "16"):
                currents = [(volts, _value(results, current_name(copy.index, number, tag, step)))
                            for number, (_, volts) in enumerate(copy.sources)]
                figures[tag] = leakage_figures(currents)
            for position, figure in enumerate(("supply_pw", "total_pw")):
                value, lower = (picowatts(figures[tag][position]) for tag in ("15", "16"))
                if max(value, lower) <= 0:
                    raise StudyError(f"{where}: {figure.split('_')[0]} leakage {value:.3g} pW at "
                                     f"gmin {GMIN:g} and {lower:.3g} pW at {CHECK_GMIN:g} is not "
                                     f"positive")
                points.append(Point(plan.short, design.sizing, design.order, design.length_um,
                                    temp_c, copy.state.name, copy.state.hold, figure, value,
                                    lower, gmin_accepted(value, lower)))
    return points


def delay_points(plan, results, designs, lengths):
    points = []
    for index, design in enumerate(designs):
        steps = [0] if design.sizing == KIT else range(len(lengths))
        for step in steps:
            delay = _value(results, f"rise_{index}_{step}")
            length = design.length_um if design.sizing == KIT else lengths[step]
            if delay <= 0:
                raise StudyError(f"{plan.short} {design.label}: rise delay {delay:.3g} s "
                                 "is not positive")
            points.append(Point(plan.short, design.sizing, design.order, length, DELAY_TEMP,
                                f"{plan.arc.pin} {plan.arc.edge}", "", "rise_ps", delay * 1e12,
                                None, True))
    return points


# Choose the sizing

@dataclass(frozen=True)
class Reading:
    """A leakage figure at gmin 1e-15 S and 1e-16 S, and whether the 5 % rule accepts it."""
    value: float
    lower_gmin_value: float
    accepted: bool

    @property
    def bound(self):
        return max(self.value, self.lower_gmin_value)


@dataclass(frozen=True)
class Worst:
    state: str
    supply: Reading
    total: Reading
    refused_states: int = 0

    @property
    def settled(self):
        return self.refused_states == 0


@dataclass(frozen=True)
class Summary:
    design: Design
    worst: dict
    rise_ps: float


def state_figures(points):
    """Supply and total of one state, each the larger of the two Z holds where Z is held.

    The larger hold is taken at each gmin value on its own, and the figure is
    accepted only if every hold's figure is.
    """
    holds = {}
    for point in points:
        figures = holds.setdefault(point.hold, {})
        if point.figure in figures:
            raise StudyError(f"{point.cell} {point.state}: {point.figure} given twice")
        if point.lower_gmin_value is None or not (
                math.isfinite(point.value) and math.isfinite(point.lower_gmin_value)):
            raise StudyError(f"{point.cell} {point.state} has a non-finite {point.figure}")
        figures[point.figure] = point
    where = f"{points[0].cell} {points[0].state}" if points else "a state"
    if set(holds) not in ({""}, set(HOLDS)):
        raise StudyError(f"{where}: Z holds {sorted(holds)} are neither none nor "
                         f"{' V and '.join(HOLDS)} V")
    for hold, figures in holds.items():
        if set(figures) != {"supply_pw", "total_pw"}:
            raise StudyError(f"{where}: figures {sorted(figures)} with Z hold '{hold}'")

    def larger_hold(figure):
        held = [figures[figure] for figures in holds.values()]
        return Reading(max(point.value for point in held),
                       max(point.lower_gmin_value for point in held),
                       all(point.accepted for point in held))

    return larger_hold("supply_pw"), larger_hold("total_pw")


def worst_state(figures):
    """Worst of {state: (supply, total)} by total, at the larger gmin value if any is refused."""
    refused = sum(1 for supply, total in figures.values()
                  if not (supply.accepted and total.accepted))
    if refused:
        def key(name):
            return figures[name][1].bound
    else:
        def key(name):
            return figures[name][1].value
    state = max(sorted(figures), key=key)
    return Worst(state, *figures[state], refused)


def summarise(points, cell, expected_states):
    """Worst state at each temperature and the rise delay of every design of one cell."""
    grouped = {}
    delays = {}
    for point in points:
        if point.cell != cell:
            continue
        design = Design(point.cell, point.sizing, point.order, point.length_um)
        if point.figure == "rise_ps":
            if design in delays:
                raise StudyError(f"{cell} {design.label}: rise delay given twice")
            if not (math.isfinite(point.value) and point.value > 0):
                raise StudyError(f"{cell} {design.label}: rise delay {point.value} ps")
            delays[design] = point.value
            continue
        states = grouped.setdefault((design, point.temp_c), {})
        states.setdefault(point.state, []).append(point)

    designs = sorted({design for design, _ in grouped} | set(delays),
                     key=lambda design: (design.sizing != KIT, design.sizing, design.order,
                                         design.length_um))
    if not designs:
        raise StudyError(f"no figures for {cell}")
    summaries = []
    for design in designs:
        if design not in delays:
            raise StudyError(f"{cell} {design.label}: no rise delay")
        worst = {}
        for temp in TEMPERATURES:
            states = grouped.get((design, temp))
            if not states:
                raise StudyError(f"{cell} {design.label}: no leakage at {temp} C")
            if sorted(states) != sorted(expected_states):
                raise StudyError(f"{cell} {design.label} at {temp} C: states {sorted(states)} "
                                 f"are not {sorted(expected_states)}")
            worst[temp] = worst_state({state: state_figures(state_points)
                                       for state, state_points in states.items()})
        summaries.append(Summary(design, worst, delays[design]))
    return summaries


@dataclass(frozen=True)
class Choice:
    chosen: Summary
    kit: Summary
    target: str
    candidates: tuple


def target(summary, kit):
    """Whether the worst-state total at 25 C is below the kit cell's, or not decided.

    The kit's figure must be accepted. Met needs both of our gmin values below
    it, and missed needs our figure accepted and both values at or above it.
    """
    reference = kit.worst[25].total
    ours = summary.worst[25].total
    if not reference.accepted:
        return UNDECIDED
    if ours.value < reference.value and ours.lower_gmin_value < reference.value:
        return MET
    if ours.accepted and ours.value >= reference.value and \
            ours.lower_gmin_value >= reference.value:
        return MISSED
    return UNDECIDED


def fast_enough(summary, kit, limit=DELAY_LIMIT):
    return summary.rise_ps <= limit * kit.rise_ps


def eligible(summary, kit, limit=DELAY_LIMIT):
    return fast_enough(summary, kit, limit) and summary.worst[125].settled


def choose(summaries, limit=DELAY_LIMIT):
    """Pick one candidate of a cell by the rule in RULE."""
    kits = [summary for summary in summaries if summary.design.sizing == KIT]
    if len(kits) != 1:
        raise StudyError(f"expected one kit cell among the designs, found {len(kits)}")
    kit = kits[0]
    candidates = tuple(summary for summary in summaries if summary.design.sizing != KIT)
    if not candidates:
        raise StudyError("no candidates to choose from")
    fast = [summary for summary in candidates if fast_enough(summary, kit, limit)]
    if not fast:
        raise StudyError(f"no candidate of {kit.design.cell} has a rise delay within {limit} "
                         f"times the kit cell's {kit.rise_ps:.1f} ps")
    settled = [summary for summary in fast if summary.worst[125].settled]
    if not settled:
        raise StudyError(f"no candidate of {kit.design.cell} within the delay bound has every "
                         f"figure at 125 C accepted")
    pool = [summary for summary in settled if target(summary, kit) == MET] or settled

    # Keep the tied candidates that none beats at 25 C, because overlapping figures have no order
    lowest = min(summary.worst[125].total.value for summary in pool)
    tied = [summary for summary in pool if summary.worst[125].total.value == lowest]
    unbeaten = [summary for summary in tied
                if not any(lower(other.worst[25].total, summary.worst[25].total)
                           for other in tied if other is not summary)]
    chosen = min(unbeaten, key=lambda summary: (summary.design.length_um, summary.design.sizing,
                                                summary.design.order))
    return Choice(chosen, kit, target(chosen, kit), candidates)


def lower(first, second):
    """Whether one 25 C figure counts as lower than another in a tie at 125 C.

    A refused figure is taken at its bound and counts as lower only when that
    is below the other's value, or the other's bound if it is refused too. An
    accepted figure counts as lower than a refused one only when it is below
    both of its values, so a value between them leaves the two unordered.
    """
    if not first.accepted:
        return first.bound < (second.value if second.accepted else second.bound)
    if not second.accepted:
        return first.value < min(second.value, second.lower_gmin_value)
    return first.value < second.value


RULE = (
    "The chosen candidate has the lowest worst-state total leakage at 125 C among the "
    f"candidates whose rise delay is at most {DELAY_LIMIT} times the kit cell's, whose figures at "
    "125 C are all accepted and which are decided to meet the target (or, if none is, among all "
    "that pass the first two tests). A tie at 125 C goes to a candidate whose worst-state total "
    "at 25 C no other tied candidate beats. A refused figure is taken at its bound, and it beats "
    "another figure only when its bound is below that figure's value, or below its bound if that "
    "figure is refused too. An accepted figure beats a refused one only when it is below both of "
    "the refused figure's values. Where no figure beats the other, the tie goes to the shorter "
    "pull-up length.")


# Write and read the results

CSV_HEADER = ["cell", "sizing", "order", "pullup_l_um", "temp_c", "state", "z_hold", "figure",
              "value", "value_gmin_1e-16", "accepted"]
FIGURES = ("supply_pw", "total_pw", "rise_ps")
FLAGS = {"yes": True, "no": False}


def write_csv(points, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}, rerun it instead of editing this file\n")
        handle.write(f"# value is at gmin {GMIN:g} S, and a leakage figure is accepted only if "
                     f"it moves by less than {LEAKAGE_TOLERANCE * 100:.0f} % at {CHECK_GMIN:g} S\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        for point in sorted(points, key=lambda point: (
                point.cell, point.sizing != KIT, point.sizing, point.order, point.length_um,
                point.temp_c, point.state, point.hold, point.figure)):
            lower = "" if point.lower_gmin_value is None else f"{point.lower_gmin_value:{DIGITS}}"
            writer.writerow([point.cell, point.sizing, point.order, f"{point.length_um:.2f}",
                             point.temp_c, point.state, point.hold, point.figure,
                             f"{point.value:{DIGITS}}", lower, "yes" if point.accepted else "no"])


def read_point(row):
    """One CSV row as a Point, or None where it does not hold together."""
    try:
        cell, sizing_name, order, length, temp, state, hold, figure, value, lower, flag = row
        point = Point(cell, sizing_name, order, float(length), int(temp), state, hold, figure,
                      float(value), float(lower) if lower else None, FLAGS[flag])
    except (ValueError, KeyError):
        return None
    if figure not in FIGURES or not math.isfinite(point.value):
        return None

    # Hold a delay to no gmin value, and a leakage flag to its own 5 % rule
    if figure == "rise_ps":
        return point if lower == "" and point.accepted else None
    if point.lower_gmin_value is None or not math.isfinite(point.lower_gmin_value):
        return None
    if point.accepted != gmin_accepted(point.value, point.lower_gmin_value):
        return None
    return point


def read_points(path):
    """Points from a CSV that write_csv wrote."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"study results {path} are missing: run {COMMAND}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or next(csv.reader(rows[:1])) != CSV_HEADER:
        raise StudyError(f"{path}: the header is not {','.join(CSV_HEADER)}")
    points = []
    seen = set()
    for number, row in enumerate(csv.reader(rows[1:]), 2):
        point = read_point(row)
        if point is None:
            raise StudyError(f"{path}: unreadable row {number}: {','.join(row)}")
        key = (point.cell, point.sizing, point.order, point.length_um, point.temp_c, point.state,
               point.hold, point.figure)
        if key in seen:
            raise StudyError(f"{path}: row {number} repeats an earlier point")
        seen.add(key)
        points.append(point)
    if not points:
        raise StudyError(f"{path} holds no points")
    return points


def summaries_of(points):
    return {plan.short: summarise(points, plan.short, state_names(plan)) for plan in CELLS}


def choices_of(summaries):
    return {short: choose(cell_summaries) for short, cell_summaries in summaries.items()}


# Write the page

def pw(value):
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    if value >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def figure_text(reading):
    """An accepted figure, or a refused one as a bound followed by its two gmin values."""
    if reading.accepted:
        return pw(reading.value)
    return f"under {pw(reading.bound)} ({pw(reading.value)}, {pw(reading.lower_gmin_value)})"


def lengths_text(summaries):
    """Designs grouped by sizing and stack order, as 'sizing at L = a, b um'."""
    groups = {}
    for summary in summaries:
        design = summary.design
        label = design.sizing + (f", {design.order}" if design.order else "")
        groups.setdefault(label, []).append(f"{design.length_um:.2f}")
    return "; ".join(f"{label} at L = {', '.join(lengths)} um" for label, lengths in groups.items())


TARGET_TEXT = {
    MET: "so it meets the target",
    MISSED: "so it misses the target",
    UNDECIDED: "so the target is not decided for it",
}


def cell_section(plan, summaries, choice):
    kit, chosen = choice.kit, choice.chosen
    lines = [plan.short, "-" * len(plan.short), ""]
    verdict = (f"The chosen candidate is {chosen.design.label}. Its worst-state total leakage at "
               f"25 C is {figure_text(chosen.worst[25].total)} pW against "
               f"{figure_text(kit.worst[25].total)} pW for the kit cell, "
               f"{TARGET_TEXT[choice.target]}.")
    if choice.target != MET:
        verdict += " No candidate within the delay bound is decided to meet the target."
    verdict += (f" Its rise delay is {chosen.rise_ps:.1f} ps, and the kit cell's is "
                f"{kit.rise_ps:.1f} ps.")
    lines += [paragraph(verdict), ""]

    rows = []
    for temp in TEMPERATURES:
        for name, summary in (("chosen", chosen), ("kit", kit)):
            worst = summary.worst[temp]
            rows.append([f"{temp} C", name, worst.state, str(worst.refused_states),
                         figure_text(worst.supply), figure_text(worst.total)])
    lines += [paragraph(
        "Refused states counts the states of that design and temperature with a refused figure. "
        "Where it is not zero, the worst state was picked at the larger of the two gmin "
        "values."), ""]
    lines += table_lines(["Temperature", "Cell", "Worst state", "Refused states", "Supply (pW)",
                          "Total (pW)"], rows)
    lines.append("")

    limit = DELAY_LIMIT * kit.rise_ps
    ordered = len(plan.orders) > 1
    rows = []
    for entry in plan.sizings:
        for order in plan.orders:
            group = [summary for summary in summaries if summary.design.sizing == entry.name
                     and summary.design.order == order]
            row = [entry.name] + ([order] if ordered else [])
            if not any(eligible(summary, kit) for summary in group):
                rows.append(row + ["none", "", "", "", ""])
                continue
            best = choose([kit, *group])
            pick = best.chosen
            rows.append(row + [f"{pick.design.length_um:.2f}", figure_text(pick.worst[25].total),
                               figure_text(pick.worst[125].total), f"{pick.rise_ps:.1f}",
                               best.target])
    header = ["Sizing"] + (["Stack order"] if ordered else []) + [
        "Best L (um)", "Total 25 C (pW)", "Total 125 C (pW)", "Rise (ps)", "Target"]
    lines += [paragraph(
        f"The table gives, for each sizing, the pull-up length that the rule picks among that "
        f"sizing's own candidates, with its worst-state total leakage, its rise delay and its "
        f"target result. The delay bound is {limit:.1f} ps. ``calm/data/leakage.csv`` holds "
        f"every length."), ""]
    lines += table_lines(header, rows)
    lines.append("")

    results = {outcome: [summary for summary in choice.candidates
                         if target(summary, kit) == outcome]
               for outcome in (MET, MISSED, UNDECIDED)}
    counts = (f"Of the {len(choice.candidates)} candidates, {len(results[MET])} meet the target, "
              f"{len(results[MISSED])} miss it and {len(results[UNDECIDED])} are not decided.")
    lines += [paragraph(counts), ""]
    if results[MISSED]:
        lines += [paragraph("These candidates cannot beat the kit cell at 25 C: "
                            + lengths_text(results[MISSED]) + "."), ""]
    if not kit.worst[25].total.accepted:
        lines += [paragraph("The kit cell's own worst-state total at 25 C is refused, so the "
                            "target is not decided for any candidate."), ""]
    elif results[UNDECIDED]:
        lines += [paragraph("The target is not decided for these candidates, because their "
                            "worst-state total at 25 C does not clear the kit cell's figure at "
                            "both gmin values: " + lengths_text(results[UNDECIDED]) + "."), ""]
    return lines


def sizing_table(plan, netlist):
    header = ["Sizing"] + [device.name for device in netlist.devices]
    rows = [[entry.name] + [size_text(entry.width(device.name)) for device in netlist.devices]
            for entry in plan.sizings]
    return table_lines(header, rows)


def refusal_text(points):
    """How many figures the gmin rule refused at each temperature, and how far they moved."""
    sentences = []
    for temp in TEMPERATURES:
        figures = [point for point in points
                   if point.temp_c == temp and point.lower_gmin_value is not None]
        refused = [point for point in figures if not point.accepted]
        if not refused:
            sentences.append(f"At {temp} C every one of the {len(figures)} figures is accepted.")
            continue
        moves = [abs(point.value - point.lower_gmin_value) * 1000 for point in refused]
        largest = max(max(point.value, point.lower_gmin_value) for point in refused)
        sentences.append(
            f"At {temp} C, {len(refused)} of the {len(figures)} figures are refused. All of "
            f"them are below {pw(largest)} pW and move by {min(moves):.1f} to {max(moves):.1f} fW.")
    return " ".join(sentences)


def write_doc(points, summaries, choices, netlists, lengths, fitted, jobs, wall_s, version,
              path=DOC_PATH):
    lines = [
        f".. Generated by {COMMAND} --jobs {jobs}. Rerun that command instead of editing this page.",
        "",
        "Whole-cell leakage",
        "==================",
        "",
        paragraph(
            "The mux2_1 and einvp_1 cells are sized by this study. Each candidate is the cell's "
            "committed schematic with new widths, a new pull-up length and, for einvp_1, a "
            "stack order. The mux2_1 keeps its select inverter, two transmission gates and "
            "two-stage output buffer, and the einvp_1 keeps its enable inverter and stacked "
            "clocked-CMOS inverter. The chosen sizing is written back into the two schematics, "
            "``cells/calm_sc12t__mux2_1.spice`` and ``cells/calm_sc12t__einvp_1.spice``."),
        "",
        paragraph(
            f"Every pull-down is a ``{PULLDOWN}`` at L = 0.18 um, the library length. Every "
            f"pull-up is a ``{PULLUP}``. All pull-ups of one cell share one length, which the "
            f"study sweeps from {LENGTH_RANGE[0]:.2f} to {LENGTH_RANGE[1]:.2f} um."),
        "",
    ]
    rows = []
    for plan in CELLS:
        choice = choices[plan.short]
        for temp in TEMPERATURES:
            chosen, kit = choice.chosen.worst[temp], choice.kit.worst[temp]
            rows.append([plan.short, f"{temp} C", figure_text(chosen.supply),
                         figure_text(chosen.total), figure_text(kit.supply),
                         figure_text(kit.total)])
    lines += [paragraph("You can read the worst-state leakage of each chosen candidate and of "
                        "its kit counterpart below."), ""]
    lines += table_lines(["Cell", "Temperature", "Supply (pW)", "Total (pW)", "Kit supply (pW)",
                          "Kit total (pW)"], rows)
    lines.append("")
    verdicts = []
    for plan in CELLS:
        outcome = choices[plan.short].target
        if outcome == MET:
            verdicts.append(f"The chosen {plan.short} meets the target at tt 25 C.")
        elif outcome == MISSED:
            verdicts.append(f"The chosen {plan.short} misses the target at tt 25 C.")
        else:
            verdicts.append(f"The target is not decided for the chosen {plan.short}.")
    lines += [paragraph(" ".join(verdicts)), ""]

    example = ""
    shown = [reading for choice in choices.values() for summary in (choice.chosen, choice.kit)
             for worst in summary.worst.values() for reading in (worst.supply, worst.total)]
    refused = [reading for reading in shown if not reading.accepted]
    if refused:
        reading = refused[0]
        example = (f". For example, \"{figure_text(reading)}\" is a figure that read "
                   f"{pw(reading.value)} pW at gmin {GMIN:g} S and "
                   f"{pw(reading.lower_gmin_value)} pW at {CHECK_GMIN:g} S")

    lines += [
        "Bench",
        "-----",
        "",
        paragraph(
            f"Each cell is simulated with ngspice at the {CORNER} corner and VPWR = {SUPPLY_V} V, "
            f"at 25 C and 125 C, on the kit's combined model library. Each session holds the "
            f"kit cell beside the candidates of one sizing, every design in every static input "
            f"state, and steps the pull-up length with ``alterparam`` and ``reset``. A session "
            f"that held every einvp_1 candidate did not converge at 25 C without gmin stepping, "
            f"so the sizings are split. The kit cell's figures must agree between sessions to "
            f"{KIT_AGREEMENT * 100:.0f} %. Every input is driven by its own source, VGND and VNB "
            f"are grounded, and VPB is tied to VPWR."),
        "",
        paragraph(
            f"The mux2_1 has eight states of A0, A1 and S, and the einvp_1 has four states of A "
            f"and TE. When TE is 0 the output is disabled and Z is held by a source, once at 0 V "
            f"and once at {SUPPLY_V} V. When TE is 1 the cell drives Z, which carries no "
            f"source."),
        "",
        "The bench reports two figures for every state:",
        "",
        "- Supply leakage is the power that VPWR delivers, the figure that Liberty's "
        "``leakage_power`` holds.",
        "- Total leakage is the power that VPWR, every input source and the source holding Z "
        "deliver together.",
        "",
        paragraph(
            "A source that absorbs power counts negative in the total, so the total is the power "
            "that the cell itself dissipates. A source at 0 V delivers nothing. The total is the "
            "figure compared with the kit cell, because a transmission gate can draw part of its "
            "leakage from its inputs. For a disabled state the larger of the two Z holds is "
            "written, for supply and for total separately. The worst state of a design is the "
            "state with the largest total leakage."),
        "",
        paragraph(
            "The kit cell is ``signoff extract``'s netlist, with its diffusion areas and wiring "
            "capacitors as written. The drain and source areas and perimeters of every candidate "
            "are the ones that the cell generator draws for it at each pull-up length, as Magic "
            "extracts them."),
        "",
        paragraph(
            f"The rise delay is measured at tt and {DELAY_TEMP} C in one session per cell, with "
            f"the kit cell beside every candidate. Each output drives {LOAD_FF:g} fF. For mux2_1, "
            f"A0 rises with A1 and S at 0, and for einvp_1, A falls with TE at 1. Each input is a "
            f"straight {RAMP_PS:g} ps ramp, and the delay runs from the input crossing 50 % to "
            f"the output rising through 50 %."),
        "",
        "Gmin rule",
        "---------",
        "",
        paragraph(
            f"The operating point is taken at gmin {GMIN:g} S and again at {CHECK_GMIN:g} S. A "
            f"figure is accepted only if it moves by less than {LEAKAGE_TOLERANCE * 100:.0f} % "
            f"between the two. A figure that moves more is refused but kept, and "
            f"``calm/data/leakage.csv`` holds both of its values with its flag. The written "
            f"figure of a disabled state is accepted only if the figures at both Z holds are."),
        "",
        paragraph(
            f"{refusal_text(points)} Each junction reverse-biased at {SUPPLY_V} V carries "
            f"{(GMIN - CHECK_GMIN) * SUPPLY_V ** 2 * 1e15:.1f} fW more through gmin at "
            f"{GMIN:g} S than at {CHECK_GMIN:g} S, so a figure of a few tenths of a pW moves by "
            f"more than {LEAKAGE_TOLERANCE * 100:.0f} %."),
        "",
        paragraph(
            f"A refused figure is never shown as a value. The tables give it as a bound, the "
            f"larger of its two values, followed by its values at {GMIN:g} S and at "
            f"{CHECK_GMIN:g} S in parentheses{example}. When any state of a "
            f"design at one temperature has a refused figure, the worst state is picked by the "
            f"larger of each state's two values."),
        "",
        paragraph(
            "Any ngspice error, a missing value, a size that no model bin holds or a missing kit "
            "netlist stops the study, and so does a run in which no candidate within the delay "
            "bound has every figure at 125 C accepted. A stopped study writes nothing."),
        "",
        "Candidates",
        "----------",
        "",
        paragraph(
            "Each sizing is simulated at every pull-up length of the sweep, and each einvp_1 "
            "sizing in both stack orders, A next to Z as drafted and the enable devices next to "
            "Z. Widths are in um."),
        "",
    ]
    for plan in CELLS:
        lines += sizing_table(plan, netlists[plan.short]) + [""]
    fitted_text = ", ".join(f"{edge:.2f}" for edge in fitted)
    lines += [paragraph(
        f"The pull-up lengths are {', '.join(f'{length:.2f}' for length in lengths)} um. They "
        f"include every length at which the pull-up model bins change for the widths used "
        f"({fitted_text} um), and a length on a bin edge is evaluated in the lower bin. The "
        f"bins carry their own parameters, so off current does not fall steadily with length or "
        f"width."), ""]

    lines += [
        "Rule",
        "----",
        "",
        paragraph(
            "A candidate meets the target when its worst-state total leakage at tt 25 C is below "
            "the kit cell's accepted figure from the same bench at both gmin values. It misses "
            "the target when its own figure is accepted and neither of its two values is below "
            "the kit cell's. In every other case the target is not decided, and it is never "
            "decided when the kit cell's worst figure is refused."),
        "",
        paragraph(RULE),
        "",
        paragraph("Figures are compared as ``calm/data/leakage.csv`` holds them, to five "
                  "significant digits, so a tie is an equal written figure."),
        "",
    ]

    for plan in CELLS:
        lines += cell_section(plan, summaries[plan.short], choices[plan.short])

    lines += [
        "Run",
        "---",
        "",
        paragraph(
            f"You can rerun the study with ``{COMMAND} --jobs N`` or ``make leakage-study``. It "
            f"extracts the two kit cells with ``signoff extract``, runs N ngspice sessions at a "
            f"time with one thread each, writes every point to ``calm/data/leakage.csv``, and "
            f"rewrites this page and the two schematics. The last run used {jobs} jobs and "
            f"{version}, and took {wall_s:.0f} s of wall time."),
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# Run the study

def extract_kit(plan, ports):
    try:
        process = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, plan.kit], cwd=ROOT,
                                 capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"signoff extract {plan.kit} did not run: {error}") from None
    if process.returncode != 0:
        raise StudyError(f"signoff extract {plan.kit} failed:\n{process.stdout}{process.stderr}")
    return kit_subckt(plan, ports)


def designs_of(plan, entries, lengths):
    """The kit cell and each sizing in every stack order, at the first length of the sweep."""
    designs = [Design(plan.short, KIT, "", KIT_LENGTH)]
    for entry in entries:
        for order in plan.orders:
            designs.append(Design(plan.short, entry.name, order, lengths[0]))
    return designs


@dataclass(frozen=True)
class Session:
    kind: str
    plan: CellPlan
    designs: tuple
    temp_c: int
    folder: str


def plan_sessions(lengths_of):
    """One leakage session per cell, sizing and temperature, and one delay session per cell."""
    sessions = []
    for plan in CELLS:
        lengths = lengths_of[plan.short]
        for temp in TEMPERATURES:
            for number, entry in enumerate(plan.sizings):
                sessions.append(Session("leakage", plan, tuple(designs_of(plan, [entry], lengths)),
                                        temp, f"{plan.short}_leakage_{temp}C_sizing{number}"))
        sessions.append(Session("delay", plan, tuple(designs_of(plan, plan.sizings, lengths)),
                                DELAY_TEMP, f"{plan.short}_delay_{DELAY_TEMP}C"))
    return sessions


def merge_kit(points):
    """Keep one copy of each kit figure, refusing sessions that disagree on it."""
    kept = {}
    merged = []
    for point in points:
        if point.sizing != KIT:
            merged.append(point)
            continue
        key = (point.cell, point.temp_c, point.state, point.hold, point.figure)
        if key not in kept:
            kept[key] = point
            merged.append(point)
            continue
        first = kept[key]
        pairs = [(GMIN, point.value, first.value)]
        if point.lower_gmin_value is not None:
            pairs.append((CHECK_GMIN, point.lower_gmin_value, first.lower_gmin_value))
        for gmin, this, other in pairs:
            if abs(this - other) > KIT_AGREEMENT * abs(other):
                raise StudyError(f"{point.cell} kit cell, {point.state} {point.hold}, "
                                 f"{point.temp_c} C: {point.figure} at gmin {gmin:g} is "
                                 f"{other:.4g} in one session and {this:.4g} in another")
    return merged


def run_study(jobs, run_folder=RUN_FOLDER):
    spice_lib = pdk.spice_lib()
    netlists, kits, lengths_of = {}, {}, {}
    fitted = set()
    for plan in CELLS:
        netlist = drafted_schematic(plan)
        lengths, edges = sweep_lengths(plan, netlist, spice_lib)
        check_sizes(plan, netlist, lengths)
        fitted.update(edges)
        netlists[plan.short], lengths_of[plan.short] = netlist, lengths
        kits[plan.short] = extract_kit(plan, netlist.ports)
        print(f"leakage: {plan.short}: extracted {plan.kit}, {len(plan.sizings)} sizings, "
              f"{len(plan.orders)} stack orders, {len(lengths)} pull-up lengths", flush=True)
    sessions = plan_sessions(lengths_of)
    print(f"leakage: {len(sessions)} ngspice sessions, {jobs} at a time", flush=True)

    # Clear the previous run so every session starts in an empty folder
    if run_folder.exists():
        shutil.rmtree(run_folder)

    def work(session):
        plan, temp = session.plan, session.temp_c
        netlist, kit_lines, lengths = netlists[plan.short], kits[plan.short], lengths_of[plan.short]
        folder = run_folder / session.folder
        started = time.monotonic()
        try:
            if session.kind == "leakage":
                text, copies = leakage_deck(plan, netlist, session.designs, lengths, temp,
                                            kit_lines, spice_lib)
                points = leakage_points(plan, run_deck(text, folder), copies, lengths, temp)
            else:
                text = delay_deck(plan, netlist, session.designs, lengths, kit_lines, spice_lib)
                points = delay_points(plan, run_deck(text, folder), session.designs, lengths)
        except SpiceError as error:
            raise SpiceError(f"session in {folder}: {error}") from None
        refused = sum(1 for point in points if not point.accepted)
        tally = f", {refused} of {len(points)} figures refused" if session.kind == "leakage" else ""
        print(f"leakage: {session.folder} done in {time.monotonic() - started:.1f} s{tally}",
              flush=True)
        return points

    points = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(work, sessions):
            points += result
    return merge_kit(points), netlists, lengths_of, sorted(fitted)


def write_schematics(choices, netlists):
    for plan in CELLS:
        design = choices[plan.short].chosen.design
        path = CELL_FOLDER / f"{plan.name}.spice"
        path.write_text(rewrite_schematic(path.read_text(), plan, netlists[plan.short],
                                          plan.sizing(design.sizing), design.order,
                                          design.length_um))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Whole-cell leakage study")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice sessions at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        version = ngspice_version()
        points, netlists, lengths_of, fitted = run_study(arguments.jobs)
        summaries = summaries_of(points)
        choices = choices_of(summaries)
    except (SpiceError, StudyError, pdk.PdkError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        print(f"leakage: stopped after {time.monotonic() - started:.0f} s, nothing written",
              file=sys.stderr)
        return 1
    wall_s = time.monotonic() - started

    lengths = sorted({length for sweep in lengths_of.values() for length in sweep})
    write_csv(points, CSV_PATH)
    write_doc(points, summaries, choices, netlists, lengths, fitted, arguments.jobs, wall_s,
              version)
    write_schematics(choices, netlists)
    for short, choice in choices.items():
        print(f"leakage: {short}: chose {choice.chosen.design.label}, worst-state total at 25 C "
              f"{figure_text(choice.chosen.worst[25].total)} pW against the kit cell's "
              f"{figure_text(choice.kit.worst[25].total)} pW (target {choice.target})")
    print(f"leakage: wrote {CSV_PATH.relative_to(ROOT)}, {DOC_PATH.relative_to(ROOT)} and the "
          f"mux2_1 and einvp_1 schematics in {wall_s:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
