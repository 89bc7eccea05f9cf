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
from dataclasses import dataclass
from pathlib import Path

from calm import models, pdk
from calm.cells import CellError, einvp, mux
from calm.cells.rows import diffusion
from calm.schematic import DEVICES, SchematicError, load, parse
from calm.spice import GMIN, LEAKAGE_TOLERANCE, SpiceError, run_deck
from calm.study.pulldown import StudyError, ngspice_version
from calm.study.pulldown import _paragraph as paragraph
from calm.study.pulldown import _table as table_lines

PULLUP = "sky130_fd_pr__pfet_01v8_hvt"
PULLDOWN = "sky130_fd_pr__nfet_01v8"
CORNER = "tt"
SUPPLY_V = 1.8
TEMPERATURES = (25, 125)
TARGET_TEMP = 25
HOT_TEMP = 125
CHECK_GMIN = 1e-16
NEWTON_STEPS = 500
MAX_WIDTH = {"nfet": 0.90, "pfet": 1.325}
KIT_LENGTH = 0.15
KIT_AGREEMENT = 0.01
DELAY_LIMIT = 1.5
DELAY_TEMP = 25
LOAD_FF = 4.0
RAMP_PS = 100.0
STEP_PS = 1.0
MAX_STEP_PS = 2.0
SPLIT_AGREEMENT = 0.01
DIGITS = ".5g"
COMMAND = "python -m calm.study.leakage"

# Pull-up sizes (W, L in um) each role may take: both width bins, and in each the lengths
# that lead on cold or hot off current or on drive
OPTIONS = ((0.42, 0.15), (0.42, 0.30), (0.42, 0.50), (1.0, 0.18), (1.0, 0.25), (1.0, 0.30))

# Stack pull-down sizes of einvp_1, whose falling arcs the pull-ups alone cannot speed up
STACK_PULLDOWNS = ((0.42, 0.18), (0.65, 0.18))

# Candidates per session, and parameter steps per session
LEAKAGE_SLOTS = 4
LEAKAGE_STEPS = 27
DELAY_SLOTS = 8
DELAY_STEPS = 27

ROOT = Path(__file__).resolve().parents[2]
DATA = ROOT / "calm" / "data"
RUN_FOLDER = ROOT / "build" / "study" / "leakage"
DOC_PATH = ROOT / "doc" / "leakage.rst"
CELL_FOLDER = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
SIGNOFF_CONFIG = "signoff/calm.toml"

KIT = "kit"
A_AT_OUTPUT = "A next to Z"
ENABLE_AT_OUTPUT = "enable next to Z"
HOLDS = ("0", f"{SUPPLY_V}")
MET = "met"
MISSED = "missed"
UNDECIDED = "not decided"


# Describe the cells

@dataclass(frozen=True)
class Role:
    """Devices that take one size, from the pull-up options unless the role gives its own."""
    name: str
    devices: tuple
    options: tuple = ()


@dataclass(frozen=True)
class Arc:
    """An input edge at a time in the schedule, and the output edge it causes."""
    name: str
    pin: str
    edge: str
    time_ns: float
    output_edge: str


@dataclass(frozen=True)
class CellPlan:
    short: str
    kit: str
    inputs: tuple
    output: str
    enable: str
    roles: tuple
    same_width: tuple
    orders: tuple
    descriptions: tuple
    arrange: object
    column_order: str
    schedule: tuple
    arcs: tuple
    rise_arc: str
    stop_ns: float

    @property
    def name(self):
        return f"calm_sc12t__{self.short}"

    def description(self, order):
        return dict(self.descriptions)[order]

    def role_of(self, device):
        for role in self.roles:
            if device in role.devices:
                return role.name
        return None


MUX2 = CellPlan(
    short="mux2_1",
    kit="sky130_fd_sc_hd__mux2_1",
    inputs=("A0", "A1", "S"),
    output="X",
    enable="",
    roles=(Role("XSP", ("XSP",)), Role("XT0P+XT1P", ("XT0P", "XT1P")), Role("XBP", ("XBP",)),
           Role("XOP", ("XOP",))),
    same_width=(),
    orders=("",),
    descriptions=(("", "Select inverter, transmission gates onto M, and a two-stage buffer to X."),),
    arrange=mux.arrange,
    column_order=mux.ORDER,
    schedule=(
        (0.0, (("A0", 0), ("A1", 0), ("S", 0))),
        (0.5, (("A0", 1),)),
        (2.0, (("A0", 0),)),
        (3.5, (("A1", 1),)),
        (4.0, (("S", 1),)),
        (5.5, (("S", 0),)),
        (7.0, (("A0", 1), ("A1", 0))),
        (7.5, (("S", 1),)),
        (9.0, (("S", 0),)),
    ),
    arcs=(
        Arc("A0 rise", "A0", "rise", 0.5, "rise"),
        Arc("A0 fall", "A0", "fall", 2.0, "fall"),
        Arc("S rise, X rise", "S", "rise", 4.0, "rise"),
        Arc("S fall, X fall", "S", "fall", 5.5, "fall"),
        Arc("S rise, X fall", "S", "rise", 7.5, "fall"),
        Arc("S fall, X rise", "S", "fall", 9.0, "rise"),
    ),
    rise_arc="A0 rise",
    stop_ns=10.5,
)

EINVP = CellPlan(
    short="einvp_1",
    kit="sky130_fd_sc_hd__einvp_1",
    inputs=("A", "TE"),
    output="Z",
    enable="TE",
    roles=(Role("XEP", ("XEP",)), Role("XAP", ("XAP",)), Role("XGP", ("XGP",)),
           Role("XAN+XGN", ("XAN", "XGN"), STACK_PULLDOWNS)),
    same_width=(("XAP", "XGP"),),
    orders=(A_AT_OUTPUT, ENABLE_AT_OUTPUT),
    descriptions=(
        (A_AT_OUTPUT, "Clocked-CMOS stack with A next to Z and the enable devices next to the rails."),
        (ENABLE_AT_OUTPUT, "Clocked-CMOS stack with the enable devices next to Z and A next to the "
                           "rails."),
    ),
    arrange=einvp.arrange,
    column_order=einvp.ORDER,
    # Z keeps its last driven level on its load while TE is low, so each enable edge starts
    # from the rail opposite its final value
    schedule=(
        (0.0, (("A", 1), ("TE", 1))),
        (0.5, (("A", 0),)),
        (2.0, (("A", 1),)),
        (3.5, (("TE", 0),)),
        (4.0, (("A", 0),)),
        (4.5, (("TE", 1),)),
        (6.0, (("TE", 0),)),
        (6.5, (("A", 1),)),
        (7.0, (("TE", 1),)),
    ),
    arcs=(
        Arc("A fall", "A", "fall", 0.5, "rise"),
        Arc("A rise", "A", "rise", 2.0, "fall"),
        Arc("TE rise, Z rise", "TE", "rise", 4.5, "rise"),
        Arc("TE rise, Z fall", "TE", "rise", 7.0, "fall"),
    ),
    rise_arc="A fall",
    stop_ns=8.5,
)

CELLS = (MUX2, EINVP)

# Stack pairs of einvp_1, the device on A first
STACKS = (("XAN", "XGN"), ("XAP", "XGP"))


@dataclass(frozen=True)
class Candidate:
    """One sizing of a cell, or the kit cell where sizes is empty."""
    cell: str
    sizes: tuple
    order: str = ""

    @property
    def is_kit(self):
        return not self.sizes

    @property
    def label(self):
        if self.is_kit:
            return "the kit cell"
        order = f", {self.order}" if self.order else ""
        return sizes_text(self.sizes) + order

    def size(self, role):
        for name, width, length in self.sizes:
            if name == role:
                return width, length
        raise StudyError(f"{self.cell} {self.label} gives no size for {role}")


def sizes_text(sizes):
    return " ".join(f"{role}={size_text(width)}/{size_text(length)}" for role, width, length in sizes)


def kit_candidate(plan):
    return Candidate(plan.short, (), "")


def role_options(role, options=OPTIONS):
    return role.options or options


def candidates(plan, options=OPTIONS):
    """Every role in every option, rows of one island sharing a width, in each order."""
    found = []
    for choice in itertools.product(*(role_options(role, options) for role in plan.roles)):
        sizes = tuple((role.name, width, length) for role, (width, length) in zip(plan.roles, choice))
        widths = {name: width for name, width, _ in sizes}
        if any(len({widths[name] for name in group}) > 1 for group in plan.same_width):
            continue
        found += [Candidate(plan.short, sizes, order) for order in plan.orders]
    return found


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


def state_of(plan, name):
    """The static states of one name, both holds of a disabled one."""
    found = [state for state in static_states(plan) if state.name == name]
    if not found:
        raise StudyError(f"{plan.short} has no state '{name}'")
    return found


# Read and change the schematic

def drafted_schematic(plan, folder=CELL_FOLDER):
    try:
        return load(Path(folder) / f"{plan.name}.spice")
    except SchematicError as error:
        raise StudyError(str(error)) from None


def pullup_names(netlist):
    return [device.name for device in netlist.devices if device.model == PULLUP]


def check_roles(plan, netlist):
    """Refuse a plan whose roles miss a pull-up, name a device twice or one not drawn."""
    held = [device for role in plan.roles for device in role.devices]
    names = [device.name for device in netlist.devices]
    missing = sorted(set(pullup_names(netlist)) - set(held))
    unknown = sorted(set(held) - set(names))
    if missing or unknown or len(set(held)) != len(held):
        raise StudyError(f"{plan.short}: roles hold {sorted(held)}, which leaves out the pull-ups "
                         f"{missing} and names devices {unknown} that are not in the schematic")
    for role in plan.roles:
        models_used = {netlist.device(name).model for name in role.devices}
        if len(models_used) != 1:
            raise StudyError(f"{plan.short}: role {role.name} mixes {sorted(models_used)}")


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


def device_sizes(plan, netlist, candidate):
    """W and L in um of every device: roles from the candidate, the rest as drafted."""
    sizes = {}
    for device in netlist.devices:
        role = plan.role_of(device.name)
        if role is None:
            sizes[device.name] = (device.width / 1000, device.length / 1000)
        else:
            sizes[device.name] = candidate.size(role)
    return sizes


def check_sizes(plan, netlist, options=OPTIONS):
    """Refuse a width or length that no model bin holds, or that its band cannot take."""
    check_roles(plan, netlist)
    for device in netlist.devices:
        kind = DEVICES[device.model]
        role = next((role for role in plan.roles if device.name in role.devices), None)
        sizes = role_options(role, options) if role else [(device.width / 1000,
                                                           device.length / 1000)]
        for width, length in sizes:
            if width > MAX_WIDTH[kind] + 1e-9:
                raise StudyError(f"{plan.short}: {device.name} W = {width} um is over the "
                                 f"{MAX_WIDTH[kind]} um {kind} limit")
            try:
                models.check_size(device.model, width, length, CORNER)
            except models.ModelError as error:
                raise StudyError(f"{plan.short}: {device.name}: {error}") from None


def size_text(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def rewrite_schematic(text, plan, netlist, candidate):
    """Schematic text with the candidate's sizes and stack order, and nothing else changed."""
    rows = {row[0]: row for row in reorder(plan, netlist.devices, candidate.order)}
    sizes = device_sizes(plan, netlist, candidate)
    lines = text.splitlines()
    comments = [
        f"* {plan.description(candidate.order)}",
        "* Widths and pull-up lengths come from the whole-cell leakage study",
        f"* ({COMMAND}).",
    ]
    written = [lines[0]] + comments
    for line in lines[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] in rows:
            row = rows[words[0]]
            words[1], words[3] = row[1], row[3]
            width, length = sizes[words[0]]
            words = [f"w={size_text(width)}" if word.lower().startswith("w=")
                     else f"l={size_text(length)}" if word.lower().startswith("l=")
                     else word for word in words]
            line = " ".join(words)
        written.append(line)
    return "\n".join(written) + "\n"


# Take diffusion from the generator

GEOMETRY = ("ad", "as", "pd", "ps")
SETTINGS = ("w", "l") + GEOMETRY


def candidate_netlist(plan, netlist, candidate):
    """The candidate's own schematic, as the cell generator reads it."""
    text = rewrite_schematic(netlist.text, plan, netlist, candidate)
    try:
        return parse(text, f"{plan.short} candidate")
    except SchematicError as error:
        raise StudyError(str(error)) from None


def candidate_geometry(plan, netlist, candidate):
    """Drain and source area (um2) and perimeter (um) of every device, as the cell is drawn."""
    try:
        islands = plan.arrange(candidate_netlist(plan, netlist, candidate), plan.column_order)
        return diffusion(islands)
    except CellError as error:
        raise StudyError(f"{plan.short} {candidate.label}: {error}") from None


def setting_name(device, key):
    return f"{device.lower()}_{key}"


def candidate_settings(plan, netlist, candidate):
    """Size and diffusion of every device as name=value."""
    sizes = device_sizes(plan, netlist, candidate)
    geometry = candidate_geometry(plan, netlist, candidate)
    settings = []
    for device in netlist.devices:
        width, length = sizes[device.name]
        values = {"w": width, "l": length, **geometry[device.name]}
        settings += [f"{setting_name(device.name, key)}={values[key]:.8g}" for key in SETTINGS]
    return settings


# Build the benches

def slot_name(plan, order, slot):
    return f"{plan.short}_order{plan.orders.index(order)}_slot{slot}"


def slot_subckt(plan, netlist, order, slot, first):
    """A subcircuit whose sizes and diffusion are parameters, set at first to one candidate."""
    lines = [f".subckt {slot_name(plan, order, slot)} {' '.join(netlist.ports)}",
             f".param {' '.join(candidate_settings(plan, netlist, first))}"]
    for name, drain, gate, source, bulk, model in reorder(plan, netlist.devices, order):
        values = " ".join(f"{key}={{{setting_name(name, key)}}}" for key in SETTINGS)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {values}")
    lines.append(".ends")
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


def steps_of(chunk, slots):
    """Candidates of each slot at each step; a short last step repeats its last candidate."""
    count = min(slots, len(chunk))
    steps = []
    for start in range(0, len(chunk), count):
        step = list(chunk[start:start + count])
        steps.append(step + [step[-1]] * (count - len(step)))
    return steps


def step_lines(plan, netlist, order, step):
    lines = []
    for slot, candidate in enumerate(step):
        lines += [f"alterparam {slot_name(plan, order, slot)} {setting}"
                  for setting in candidate_settings(plan, netlist, candidate)]
    return lines + ["reset"]


def deck_head(title, temp_c, spice_lib, kit_lines, subckts):
    return [
        title,
        f".lib {spice_lib} {CORNER}",
        f".temp {temp_c}",
        "* Allow more Newton steps, because the floating stack nodes of a disabled output",
        "* otherwise send ngspice into gmin stepping, which the runner treats as a failure",
        f".option gmin={GMIN} itl1={NEWTON_STEPS}",
        "",
        *kit_lines,
        "",
        *subckts,
    ]


@dataclass(frozen=True)
class Copy:
    index: int
    slot: int
    state: State
    sources: tuple


def current_name(copy_index, source_number, tag, step):
    return f"c{copy_index}_s{source_number}_g{tag}_k{step}"


KIT_SLOT = -1


def state_copy(plan, netlist, name, index, state, subckt):
    """Source and instance lines of one copy in a static state, and its (source, volts) pairs."""
    supply = f"vpwr_{index}"
    output = f"out_{index}"
    lines = [f"V{supply} {supply} 0 {SUPPLY_V}"]
    sources = [(supply, SUPPLY_V)]
    nodes = {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply, plan.output: output}
    for pin, value in state.values:
        node = f"{pin.lower()}_{index}"
        lines.append(f"V{node} {node} 0 {value * SUPPLY_V:g}")
        sources.append((node, value * SUPPLY_V))
        nodes[pin] = node
    if state.hold:
        lines.append(f"Vhold_{index} {output} 0 {state.hold}")
        sources.append((f"hold_{index}", float(state.hold)))
    lines.append(f"{name} {' '.join(nodes[port] for port in netlist.ports)} {subckt}")
    return lines, tuple(sources)


def leakage_deck(plan, netlist, order, steps, temp_c, kit_lines, spice_lib):
    """The kit cell and one slot per candidate in every static state, stepped over candidates."""
    slots = len(steps[0])
    subckts = []
    for slot in range(slots):
        subckts += slot_subckt(plan, netlist, order, slot, steps[0][slot]) + [""]
    lines = deck_head(f"* {plan.short} leakage bench, {temp_c} C", temp_c, spice_lib, kit_lines,
                      subckts)
    copies = []
    for slot in [KIT_SLOT, *range(slots)]:
        subckt = plan.kit if slot == KIT_SLOT else slot_name(plan, order, slot)
        for state in static_states(plan):
            index = len(copies)
            body, sources = state_copy(plan, netlist, f"Xc{index}", index, state, subckt)
            held = f", Z held at {state.hold} V" if state.hold else ""
            lines += [f"* slot {slot}, {state.name}{held}", *body]
            copies.append(Copy(index, slot, state, sources))

    lines += ["", ".control"]
    for number, step in enumerate(steps):
        if number:
            lines += step_lines(plan, netlist, order, step)
        for tag, gmin in (("15", GMIN), ("16", CHECK_GMIN)):
            lines += [f"option gmin={gmin}", "op"]
            for copy in copies:
                if copy.slot == KIT_SLOT and number > 0:
                    continue
                names = []
                for source_number, (source, _) in enumerate(copy.sources):
                    name = current_name(copy.index, source_number, tag, number)
                    lines.append(f"let {name} = i(v{source})")
                    names.append(name)
                lines.append(f"print {' '.join(names)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies


def input_waves(plan):
    """A piecewise-linear level for each input from the schedule, each change a straight ramp."""
    levels = dict(plan.schedule[0][1])
    if sorted(levels) != sorted(plan.inputs):
        raise StudyError(f"{plan.short}: the schedule's first step sets {sorted(levels)}, "
                         f"not every input")
    waves = {pin: [(0.0, levels[pin] * SUPPLY_V)] for pin in plan.inputs}
    for time_ns, changes in plan.schedule[1:]:
        for pin, value in changes:
            if levels[pin] == value:
                raise StudyError(f"{plan.short}: {pin} is already {value} at {time_ns} ns")
            start = time_ns * 1000
            waves[pin] += [(start, levels[pin] * SUPPLY_V), (start + RAMP_PS, value * SUPPLY_V)]
            levels[pin] = value
    return waves


def check_arcs(plan):
    """Refuse an arc whose input does not move at its time in the direction it names."""
    moves = {(pin, time_ns): value for time_ns, changes in plan.schedule[1:]
             for pin, value in changes}
    for arc in plan.arcs:
        value = moves.get((arc.pin, arc.time_ns))
        if value is None or value != (1 if arc.edge == "rise" else 0):
            raise StudyError(f"{plan.short}: arc {arc.name} has no {arc.pin} {arc.edge} at "
                             f"{arc.time_ns} ns in the schedule")


def delay_name(slot, arc_index, step):
    slot_text = "kit" if slot == KIT_SLOT else f"s{slot}"
    return f"d_{slot_text}_a{arc_index}_k{step}"


def delay_deck(plan, netlist, order, steps, kit_lines, spice_lib):
    """The kit cell and one slot per candidate, each into its own load, through the schedule."""
    check_arcs(plan)
    slots = len(steps[0])
    subckts = []
    for slot in range(slots):
        subckts += slot_subckt(plan, netlist, order, slot, steps[0][slot]) + [""]
    lines = deck_head(f"* {plan.short} delay bench, {DELAY_TEMP} C", DELAY_TEMP, spice_lib,
                      kit_lines, subckts)
    lines.append(f"Vpwr vpwr 0 {SUPPLY_V}")
    for pin, points in input_waves(plan).items():
        wave = " ".join(f"{time_ps:g}p {volts:g}" for time_ps, volts in points)
        lines.append(f"V{pin.lower()} in_{pin.lower()} 0 pwl({wave})")
    for slot in [KIT_SLOT, *range(slots)]:
        subckt = plan.kit if slot == KIT_SLOT else slot_name(plan, order, slot)
        output = f"out_{'kit' if slot == KIT_SLOT else slot}"
        nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", plan.output: output}
        nodes.update({pin: f"in_{pin.lower()}" for pin in plan.inputs})
        lines += [f"Xd{'kit' if slot == KIT_SLOT else slot} "
                  f"{' '.join(nodes[port] for port in netlist.ports)} {subckt}",
                  f"Cload_{output} {output} 0 {LOAD_FF}f"]

    half = SUPPLY_V / 2
    lines += ["", ".control"]
    for number, step in enumerate(steps):
        if number:
            lines += step_lines(plan, netlist, order, step)
        lines.append(f"tran {STEP_PS}p {plan.stop_ns * 1000:g}p 0 {MAX_STEP_PS}p")
        for slot in [KIT_SLOT, *range(slots)]:
            if slot == KIT_SLOT and number > 0:
                continue
            output = f"out_{'kit' if slot == KIT_SLOT else slot}"
            for arc_index, arc in enumerate(plan.arcs):
                start = f"{arc.time_ns * 1000:g}p"
                lines.append(f"meas tran {delay_name(slot, arc_index, number)} trig "
                             f"v(in_{arc.pin.lower()}) val={half} td={start} {arc.edge}=1 "
                             f"targ v({output}) val={half} td={start} {arc.output_edge}=1")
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


def picowatts(watts):
    """Power in pW, rounded to the digits the CSV keeps, so a flag read back is the one written."""
    return float(f"{watts * 1e12:{DIGITS}}")


@dataclass(frozen=True)
class Reading:
    """A leakage figure at gmin 1e-15 S and 1e-16 S, and whether the 5 % rule accepts it."""
    value: float
    lower_gmin_value: float
    accepted: bool

    @property
    def bound(self):
        return max(self.value, self.lower_gmin_value)


def reading(value, lower_gmin_value):
    return Reading(value, lower_gmin_value, gmin_accepted(value, lower_gmin_value))


@dataclass(frozen=True)
class Point:
    """Supply and total leakage of one candidate in one state and Z hold."""
    state: str
    hold: str
    supply: Reading
    total: Reading


def leakage_points(plan, results, copies, steps, temp_c):
    """Points of every candidate of one leakage session, by candidate, and the kit's."""
    found = {}
    for number, step in enumerate(steps):
        for copy in copies:
            if copy.slot == KIT_SLOT:
                if number > 0:
                    continue
                candidate = kit_candidate(plan)
            else:
                candidate = step[copy.slot]
            held = f", Z held at {copy.state.hold} V" if copy.state.hold else ""
            where = f"{plan.short} {candidate.label}, {copy.state.name}{held}, {temp_c} C"
            figures = {}
            for tag in ("15", "16"):
                currents = [(volts, _value(results, current_name(copy.index, index, tag, number)))
                            for index, (_, volts) in enumerate(copy.sources)]
                figures[tag] = leakage_figures(currents)
            readings = []
            for position, figure in enumerate(("supply", "total")):
                value, lower = (picowatts(figures[tag][position]) for tag in ("15", "16"))
                if max(value, lower) <= 0:
                    raise StudyError(f"{where}: {figure} leakage {value:.3g} pW at gmin {GMIN:g} "
                                     f"and {lower:.3g} pW at {CHECK_GMIN:g} is not positive")
                readings.append(reading(value, lower))
            # Keep one copy of a candidate that pads a short last step
            points = found.setdefault(candidate, [])
            if any(point.state == copy.state.name and point.hold == copy.state.hold
                   for point in points):
                continue
            points.append(Point(copy.state.name, copy.state.hold, *readings))
    return found


def delay_points(plan, results, steps):
    """Delay of every arc in ps, by candidate, and the kit's."""
    found = {}
    for number, step in enumerate(steps):
        slots = [KIT_SLOT] if number == 0 else []
        for slot in slots + list(range(len(step))):
            candidate = kit_candidate(plan) if slot == KIT_SLOT else step[slot]
            delays = {}
            for arc_index, arc in enumerate(plan.arcs):
                delay = _value(results, delay_name(slot, arc_index, number))
                if not (math.isfinite(delay) and delay > 0):
                    raise StudyError(f"{plan.short} {candidate.label}: {arc.name} delay "
                                     f"{delay:.3g} s is not positive")
                delays[arc.name] = round(delay * 1e12, 1)
            found.setdefault(candidate, delays)
    return found


# Choose the sizing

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
    candidate: Candidate
    worst: dict
    delays: dict

    def rise_ps(self, plan):
        return self.delays[plan.rise_arc]


def state_figures(points):
    """Supply and total of one state, each the larger of the two Z holds where Z is held.

    The larger hold is taken at each gmin value on its own, and the figure is
    accepted only if every hold's figure is.
    """
    holds = {}
    for point in points:
        if point.hold in holds:
            raise StudyError(f"{point.state}: Z hold '{point.hold}' given twice")
        for figure in (point.supply, point.total):
            if not (math.isfinite(figure.value) and math.isfinite(figure.lower_gmin_value)):
                raise StudyError(f"{point.state} has a non-finite figure")
        holds[point.hold] = point
    where = points[0].state if points else "a state"
    if set(holds) not in ({""}, set(HOLDS)):
        raise StudyError(f"{where}: Z holds {sorted(holds)} are neither none nor "
                         f"{' V and '.join(HOLDS)} V")

    def larger_hold(figure):
        held = [getattr(point, figure) for point in holds.values()]
        return Reading(max(entry.value for entry in held),
                       max(entry.lower_gmin_value for entry in held),
                       all(entry.accepted for entry in held))

    return larger_hold("supply"), larger_hold("total")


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


def summarise(plan, leakage, delays):
    """Worst state at each temperature and the delays of every candidate and the kit.

    leakage maps temperature to {candidate: [Point]}, delays maps candidate to {arc: ps}.
    """
    expected = state_names(plan)
    arcs = sorted(arc.name for arc in plan.arcs)
    summaries = []
    for candidate in sorted(delays, key=lambda entry: (not entry.is_kit, entry.label)):
        if sorted(delays[candidate]) != arcs:
            raise StudyError(f"{plan.short} {candidate.label}: arcs {sorted(delays[candidate])} "
                             f"are not {arcs}")
        worst = {}
        for temp in TEMPERATURES:
            points = leakage.get(temp, {}).get(candidate)
            if not points:
                raise StudyError(f"{plan.short} {candidate.label}: no leakage at {temp} C")
            states = {}
            for point in points:
                states.setdefault(point.state, []).append(point)
            if sorted(states) != expected:
                raise StudyError(f"{plan.short} {candidate.label} at {temp} C: states "
                                 f"{sorted(states)} are not {expected}")
            worst[temp] = worst_state({name: state_figures(group)
                                       for name, group in states.items()})
        summaries.append(Summary(candidate, worst, dict(delays[candidate])))
    missing = [candidate for temp in TEMPERATURES for candidate in leakage.get(temp, {})
               if candidate not in delays]
    if missing:
        raise StudyError(f"{plan.short} {missing[0].label}: no delays")
    return summaries


def target(summary, kit):
    """Whether the worst-state total at 25 C is below the kit cell's, or not decided.

    The kit's figure must be accepted. Met needs both of our gmin values below
    it, and missed needs our figure accepted and both values at or above it.
    """
    reference = kit.worst[TARGET_TEMP].total
    ours = summary.worst[TARGET_TEMP].total
    if not reference.accepted:
        return UNDECIDED
    if ours.value < reference.value and ours.lower_gmin_value < reference.value:
        return MET
    if ours.accepted and ours.value >= reference.value and \
            ours.lower_gmin_value >= reference.value:
        return MISSED
    return UNDECIDED


def slowest_ratio(summary, kit):
    """The largest delay of the candidate over the kit cell's on the same arc."""
    if sorted(summary.delays) != sorted(kit.delays):
        raise StudyError(f"{summary.candidate.label}: arcs {sorted(summary.delays)} are not the "
                         f"kit cell's {sorted(kit.delays)}")
    return max(summary.delays[arc] / kit.delays[arc] for arc in kit.delays)


def fast_enough(summary, kit, limit=DELAY_LIMIT):
    return slowest_ratio(summary, kit) <= limit


def cooler_than_kit(summary, kit):
    """Whether the accepted 125 C worst-state total is below the kit cell's."""
    return summary.worst[HOT_TEMP].settled and \
        summary.worst[HOT_TEMP].total.value < kit.worst[HOT_TEMP].total.value


def eligible(summary, kit, limit=DELAY_LIMIT):
    return fast_enough(summary, kit, limit) and cooler_than_kit(summary, kit)


def lower(first, second):
    """Whether one 25 C figure counts as lower than another.

    A refused figure is taken at its bound and counts as lower only when that
    is below the other's value, or the other's bound if it is refused too. An
    accepted figure counts as lower only when it is below both of the other's
    values, so a value between them leaves the two unordered. Two accepted
    figures a few fW apart are then tied, because gmin moves each of them by
    more than that.
    """
    if not first.accepted:
        return first.bound < (second.value if second.accepted else second.bound)
    return first.value < min(second.value, second.lower_gmin_value)


def gate_area(candidate):
    return sum(width * length for _, width, length in candidate.sizes)


@dataclass(frozen=True)
class Choice:
    chosen: Summary
    kit: Summary
    target: str
    candidates: tuple
    eligible: tuple
    unbeaten: tuple


def choose(summaries, limit=DELAY_LIMIT):
    """Pick one candidate of a cell by the rule in RULE."""
    kits = [summary for summary in summaries if summary.candidate.is_kit]
    if len(kits) != 1:
        raise StudyError(f"expected one kit cell among the designs, found {len(kits)}")
    kit = kits[0]
    cell = kit.candidate.cell
    if not kit.worst[HOT_TEMP].settled:
        raise StudyError(f"{cell}: the kit cell's worst state at {HOT_TEMP} C is refused, so no "
                         f"candidate can be shown below it")
    pool = tuple(summary for summary in summaries if not summary.candidate.is_kit)
    if not pool:
        raise StudyError(f"{cell}: no candidates to choose from")
    fast = [summary for summary in pool if fast_enough(summary, kit, limit)]
    if not fast:
        raise StudyError(f"{cell}: no candidate has every delay within {limit} times the kit "
                         f"cell's")
    settled = [summary for summary in fast if summary.worst[HOT_TEMP].settled]
    if not settled:
        raise StudyError(f"{cell}: no candidate within the delay bound has every figure at "
                         f"{HOT_TEMP} C accepted")
    cooler = tuple(summary for summary in settled if cooler_than_kit(summary, kit))
    if not cooler:
        raise StudyError(f"{cell}: no candidate within the delay bound leaks less than the kit "
                         f"cell at {HOT_TEMP} C")

    # Keep the candidates that none beats at 25 C, because overlapping figures have no order
    unbeaten = tuple(summary for summary in cooler
                     if not any(lower(other.worst[TARGET_TEMP].total,
                                      summary.worst[TARGET_TEMP].total)
                                for other in cooler if other is not summary))
    chosen = min(unbeaten, key=lambda summary: (summary.worst[HOT_TEMP].total.value,
                                                gate_area(summary.candidate),
                                                summary.candidate.label))
    return Choice(chosen, kit, target(chosen, kit), pool, cooler, unbeaten)


RULE = (
    f"A candidate is eligible when every delay of the bench is at most {DELAY_LIMIT} times the "
    f"kit cell's on the same arc, every figure at {HOT_TEMP} C is accepted, and its worst-state "
    f"total at {HOT_TEMP} C is below the kit cell's. Among the eligible candidates, the lowest "
    f"worst-state total at {TARGET_TEMP} C wins, because the leakage target is set at tt, "
    f"{TARGET_TEMP} C. A refused figure at {TARGET_TEMP} C is taken at its bound, and it is "
    "lower than another figure only when its bound is below that figure's value, or below its "
    "bound if that figure is refused too. An accepted figure is lower than another figure only "
    "when it is below both of the other's values, so two figures that gmin moves across each "
    "other are not told apart. Candidates of which none is lower than another are tied, and a "
    f"tie goes to the lower worst-state total at {HOT_TEMP} C, then to the smaller sum of "
    "W x L over the candidate's roles.")


# Write and read the results

ARC_PREFIX = "delay_ps: "


def csv_header(plan):
    header = ["cell", "sizes", "order"]
    for temp in TEMPERATURES:
        header += [f"worst_state_{temp}c", f"supply_{temp}c_pw", f"supply_{temp}c_gmin16_pw",
                   f"total_{temp}c_pw", f"total_{temp}c_gmin16_pw", f"refused_states_{temp}c"]
    return header + [f"{ARC_PREFIX}{arc.name}" for arc in plan.arcs]


def csv_path(plan, folder=DATA):
    return Path(folder) / f"leakage_{plan.short}.csv"


def write_csv(plan, summaries, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}, rerun it instead of editing this file\n")
        handle.write(f"# Worst-state leakage in pW at gmin {GMIN:g} S and {CHECK_GMIN:g} S; a "
                     f"figure is accepted only if it moves by less than "
                     f"{LEAKAGE_TOLERANCE * 100:.0f} % between them\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(csv_header(plan))
        for summary in sorted(summaries, key=lambda entry: (not entry.candidate.is_kit,
                                                           entry.candidate.label)):
            candidate = summary.candidate
            row = [plan.short, KIT if candidate.is_kit else sizes_text(candidate.sizes),
                   candidate.order]
            for temp in TEMPERATURES:
                worst = summary.worst[temp]
                row += [worst.state, f"{worst.supply.value:{DIGITS}}",
                        f"{worst.supply.lower_gmin_value:{DIGITS}}",
                        f"{worst.total.value:{DIGITS}}",
                        f"{worst.total.lower_gmin_value:{DIGITS}}", worst.refused_states]
            row += [f"{summary.delays[arc.name]:.1f}" for arc in plan.arcs]
            writer.writerow(row)


def parse_sizes(plan, text):
    """Role sizes from 'XSP=1.0/0.25 ...', in the plan's role order."""
    sizes = []
    for word in text.split():
        role, _, size = word.partition("=")
        width, _, length = size.partition("/")
        sizes.append((role, float(width), float(length)))
    if [role for role, _, _ in sizes] != [role.name for role in plan.roles]:
        raise ValueError(f"sizes '{text}' do not name the roles "
                         f"{' '.join(role.name for role in plan.roles)}")
    return tuple(sizes)


def read_summary(plan, row):
    """One CSV row as a Summary, or raise ValueError where it does not hold together."""
    header = csv_header(plan)
    if len(row) != len(header):
        raise ValueError(f"{len(row)} fields, not {len(header)}")
    fields = dict(zip(header, row))
    if fields["cell"] != plan.short:
        raise ValueError(f"cell {fields['cell']} is not {plan.short}")
    if fields["sizes"] == KIT:
        if fields["order"]:
            raise ValueError("the kit cell has no stack order")
        candidate = kit_candidate(plan)
    else:
        if fields["order"] not in plan.orders:
            raise ValueError(f"no stack order '{fields['order']}'")
        candidate = Candidate(plan.short, parse_sizes(plan, fields["sizes"]), fields["order"])
    worst = {}
    for temp in TEMPERATURES:
        supply, total = (reading(float(fields[f"{figure}_{temp}c_pw"]),
                                 float(fields[f"{figure}_{temp}c_gmin16_pw"]))
                         for figure in ("supply", "total"))
        refused = int(fields[f"refused_states_{temp}c"])
        if not all(math.isfinite(value) and value > 0 for value in
                   (supply.value, supply.lower_gmin_value, total.value, total.lower_gmin_value)):
            raise ValueError(f"a figure at {temp} C is not positive")
        if refused < 0 or (refused == 0 and not (supply.accepted and total.accepted)):
            raise ValueError(f"refused states {refused} at {temp} C do not hold its figures")
        if fields[f"worst_state_{temp}c"] not in state_names(plan):
            raise ValueError(f"no state '{fields[f'worst_state_{temp}c']}'")
        worst[temp] = Worst(fields[f"worst_state_{temp}c"], supply, total, refused)
    delays = {}
    for arc in plan.arcs:
        delay = float(fields[f"{ARC_PREFIX}{arc.name}"])
        if not (math.isfinite(delay) and delay > 0):
            raise ValueError(f"{arc.name} delay {delay} ps")
        delays[arc.name] = delay
    return Summary(candidate, worst, delays)


def read_summaries(plan, path):
    """Summaries from a CSV that write_csv wrote."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"study results {path} are missing: run {COMMAND}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or next(csv.reader(rows[:1])) != csv_header(plan):
        raise StudyError(f"{path}: the header is not {','.join(csv_header(plan))}")
    summaries = []
    seen = set()
    for number, row in enumerate(csv.reader(rows[1:]), 2):
        try:
            summary = read_summary(plan, row)
        except (ValueError, StudyError) as error:
            raise StudyError(f"{path}: unreadable row {number}: {error}") from None
        if summary.candidate in seen:
            raise StudyError(f"{path}: row {number} repeats an earlier candidate")
        seen.add(summary.candidate)
        summaries.append(summary)
    if not summaries:
        raise StudyError(f"{path} holds no candidates")
    return summaries


def committed_choices(folder=DATA):
    """The choice of every cell from the committed results."""
    return {plan.short: choose(read_summaries(plan, csv_path(plan, folder))) for plan in CELLS}


# Split the leakage by device

QUANTITIES = ("id", "igidl", "igisl", "ibd", "ibs", "isub", "igs", "igd", "igb", "vds", "vbs",
              "vgs")
TERMS = ("channel", "gidl", "junction", "other")


def device_path(copy, device, model):
    return f"@m.xb{copy}.{device.lower()}.m{model}"


def device_terms(values):
    """Power in W of one device's channel, GIDL, junctions and other currents.

    ngspice gives every current and voltage in the n-channel sense, for a pfet
    too, so each product is the power the device takes from that current. The
    junction currents run from body to drain and source and include gmin.
    """
    vds, vbs, vgs = values["vds"], values["vbs"], values["vgs"]
    vdb, vbd = vds - vbs, vbs - vds
    return {
        "channel": values["id"] * vds,
        "gidl": values["igidl"] * vdb - values["igisl"] * vbs,
        "junction": values["ibd"] * vbd + values["ibs"] * vbs,
        "other": values["isub"] * vdb + values["igs"] * vgs + values["igd"] * (vgs - vds)
        + values["igb"] * (vgs - vbs),
    }


def breakdown_deck(plan, netlist, candidate, state_name, temp_c, spice_lib):
    """One copy of the candidate for each Z hold of a state, with its devices' quantities."""
    lines = deck_head(f"* {plan.short} leakage by device, {state_name}, {temp_c} C", temp_c,
                      spice_lib, [], slot_subckt(plan, netlist, candidate.order, 0, candidate))
    copies = []
    for index, state in enumerate(state_of(plan, state_name)):
        body, sources = state_copy(plan, netlist, f"Xb{index}", index, state,
                                   slot_name(plan, candidate.order, 0))
        lines += body
        copies.append((index, state, sources))
    lines += ["", ".control", "op"]
    for index, _, sources in copies:
        for number, (source, _) in enumerate(sources):
            lines.append(f"let b{index}_s{number} = i(v{source})")
            lines.append(f"print b{index}_s{number}")
        for device in netlist.devices:
            for quantity in QUANTITIES:
                name = f"b{index}_{device.name.lower()}_{quantity}"
                lines.append(f"let {name} = {device_path(index, device.name, device.model)}"
                             f"[{quantity}]")
                lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies


@dataclass(frozen=True)
class Breakdown:
    state: str
    hold: str
    temp_c: int
    total_w: float
    devices: dict

    def term_sum(self, term):
        return sum(terms[term] for terms in self.devices.values())

    @property
    def split_w(self):
        return sum(self.term_sum(term) for term in TERMS)


def breakdown_of(plan, netlist, results, copies, temp_c):
    """The split of the held copy with the larger total, as the worst-state figure takes it."""
    found = []
    for index, state, sources in copies:
        currents = [(volts, _value(results, f"b{index}_s{number}"))
                    for number, (_, volts) in enumerate(sources)]
        _, total = leakage_figures(currents)
        devices = {}
        for device in netlist.devices:
            values = {quantity: _value(results, f"b{index}_{device.name.lower()}_{quantity}")
                      for quantity in QUANTITIES}
            devices[device.name] = device_terms(values)
        found.append(Breakdown(state.name, state.hold, temp_c, total, devices))
    return max(found, key=lambda entry: entry.total_w)


def run_breakdown(plan, netlist, candidate, state_name, temp_c, folder, spice_lib=None):
    spice_lib = spice_lib or pdk.spice_lib()
    text, copies = breakdown_deck(plan, netlist, candidate, state_name, temp_c, spice_lib)
    results = run_deck(text, folder)
    return breakdown_of(plan, netlist, results, copies, temp_c)


def check_split(split, tolerance=SPLIT_AGREEMENT):
    """Refuse a split whose terms do not sum to the bench's total."""
    if not (split.total_w > 0 and math.isfinite(split.split_w)):
        raise StudyError(f"{split.state} at {split.temp_c} C: total {split.total_w:.4g} W")
    gap = abs(split.split_w - split.total_w) / split.total_w
    if gap > tolerance:
        raise StudyError(f"{split.state} at {split.temp_c} C: the devices' terms sum to "
                         f"{split.split_w * 1e12:.4g} pW against the bench's "
                         f"{split.total_w * 1e12:.4g} pW, {gap * 100:.1f} % apart")
    return gap


def candidate_of_schematic(plan, netlist):
    """The committed schematic's sizing as a candidate, refused if its roles disagree."""
    check_roles(plan, netlist)
    sizes = []
    for role in plan.roles:
        found = {(netlist.device(name).width / 1000, netlist.device(name).length / 1000)
                 for name in role.devices}
        if len(found) != 1:
            raise StudyError(f"{plan.short}: the devices of role {role.name} differ in size")
        width, length = found.pop()
        sizes.append((role.name, width, length))
    order = plan.orders[0]
    if plan.orders == (A_AT_OUTPUT, ENABLE_AT_OUTPUT):
        data = netlist.device(STACKS[0][0])
        order = A_AT_OUTPUT if plan.output in (data.drain, data.source) else ENABLE_AT_OUTPUT
    return Candidate(plan.short, tuple(sizes), order)


def drafted_base(plan, netlist):
    """The schematic with the drafted stack order, A next to Z, whichever order it holds."""
    if plan.orders != (A_AT_OUTPUT, ENABLE_AT_OUTPUT):
        return netlist
    data = netlist.device(STACKS[0][0])
    if plan.output in (data.drain, data.source):
        return netlist

    # Exchange the drains and sources of each stack pair
    ends = {}
    for first, second in STACKS:
        one, other = netlist.device(first), netlist.device(second)
        ends[first], ends[second] = (other.drain, other.source), (one.drain, one.source)
    lines = []
    for line in netlist.text.splitlines():
        words = line.split()
        if words and words[0] in ends:
            words[1], words[3] = ends[words[0]]
            line = " ".join(words)
        lines.append(line)
    try:
        return parse("\n".join(lines) + "\n", netlist.name)
    except SchematicError as error:
        raise StudyError(str(error)) from None


# Write the page

def pw(value):
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    if value >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def figure_text(entry):
    """An accepted figure, or a refused one as a bound followed by its two gmin values."""
    if entry.accepted:
        return pw(entry.value)
    return f"under {pw(entry.bound)} ({pw(entry.value)}, {pw(entry.lower_gmin_value)})"


def cold_key(summary):
    """The 25 C worst-state total as the front compares it, a refused figure at its bound."""
    total = summary.worst[TARGET_TEMP].total
    return total.value if total.accepted else total.bound


def front(plan, summaries):
    """Candidates that no other beats at once on 25 C total, 125 C total and rise delay."""
    keys = {summary.candidate: (cold_key(summary), summary.worst[HOT_TEMP].total.value,
                                summary.rise_ps(plan)) for summary in summaries}

    def dominates(first, second):
        one, other = keys[first.candidate], keys[second.candidate]
        return all(a <= b for a, b in zip(one, other)) and one != other

    kept = [summary for summary in summaries
            if not any(dominates(other, summary) for other in summaries)]
    return sorted(kept, key=lambda summary: keys[summary.candidate])


TARGET_TEXT = {
    MET: "so it meets the target",
    MISSED: "so it misses the target",
    UNDECIDED: "so the target is not decided for it",
}


def candidate_columns(plan, candidate):
    cells = [f"{size_text(width)}/{size_text(length)}" for _, width, length in candidate.sizes]
    return cells + ([candidate.order] if len(plan.orders) > 1 else [])


def candidate_header(plan):
    return [role.name for role in plan.roles] + (["Stack order"] if len(plan.orders) > 1 else [])


def picowatt_text(watts):
    """Power in pW to the fW, a rounded zero shown without its sign."""
    text = f"{watts * 1e12:.3f}"
    return "0.000" if text == "-0.000" else text


def split_rows(netlist, plan, splits):
    rows = []
    for device in netlist.devices:
        row = [device.name]
        for split in splits:
            row += [picowatt_text(split.devices[device.name][term]) for term in TERMS]
        rows.append(row)
    total = ["sum"]
    for split in splits:
        total += [picowatt_text(split.term_sum(term)) for term in TERMS]
    rows.append(total)
    return rows


def tied_text(count):
    return "one is lowest" if count == 1 else f"{count} are tied lowest"


def cell_section(plan, netlist, choice, splits):
    kit, chosen = choice.kit, choice.chosen
    lines = [plan.short, "-" * len(plan.short), ""]
    verdict = (f"The chosen candidate is {chosen.candidate.label}. Its worst-state total leakage "
               f"at {TARGET_TEMP} C is {figure_text(chosen.worst[TARGET_TEMP].total)} pW against "
               f"{figure_text(kit.worst[TARGET_TEMP].total)} pW for the kit cell, "
               f"{TARGET_TEXT[choice.target]}. At {HOT_TEMP} C it is "
               f"{figure_text(chosen.worst[HOT_TEMP].total)} pW against "
               f"{figure_text(kit.worst[HOT_TEMP].total)} pW. Its {plan.rise_arc} delay is "
               f"{chosen.rise_ps(plan):.1f} ps, and the kit cell's is {kit.rise_ps(plan):.1f} ps. "
               f"Its slowest arc against the kit cell's is "
               f"{slowest_ratio(chosen, kit):.2f} times as slow.")
    lines += [paragraph(verdict), ""]

    rows = []
    for temp in TEMPERATURES:
        for name, summary in (("chosen", chosen), ("kit", kit)):
            worst = summary.worst[temp]
            rows.append([f"{temp} C", name, worst.state, str(worst.refused_states),
                         figure_text(worst.supply), figure_text(worst.total)])
    lines += [paragraph(
        "Refused states counts the states of that cell and temperature with a refused figure. "
        "Where it is not zero, the worst state was picked at the larger of the two gmin "
        "values."), ""]
    lines += table_lines(["Temperature", "Cell", "Worst state", "Refused states", "Supply (pW)",
                          "Total (pW)"], rows)
    lines.append("")

    rows = [[arc.name, f"{chosen.delays[arc.name]:.1f}", f"{kit.delays[arc.name]:.1f}",
             f"{chosen.delays[arc.name] / kit.delays[arc.name]:.2f}"] for arc in plan.arcs]
    lines += table_lines(["Arc", "Chosen (ps)", "Kit (ps)", "Ratio"], rows)
    lines.append("")

    pool = choice.candidates
    slow = [summary for summary in pool if not fast_enough(summary, kit)]
    refused = [summary for summary in pool
               if fast_enough(summary, kit) and not summary.worst[HOT_TEMP].settled]
    hot = [summary for summary in pool if fast_enough(summary, kit)
           and summary.worst[HOT_TEMP].settled and not cooler_than_kit(summary, kit)]
    lines += [paragraph(
        f"Of the {len(pool)} candidates, {len(slow)} have an arc over the delay bound, "
        f"{len(refused)} more have a refused figure at {HOT_TEMP} C, and {len(hot)} more leak "
        f"at least as much as the kit cell at {HOT_TEMP} C. That leaves {len(choice.eligible)} "
        f"eligible, of which {tied_text(len(choice.unbeaten))} at {TARGET_TEMP} C."), ""]

    shown = front(plan, list(choice.eligible))
    rows = []
    for summary in shown:
        mark = "chosen" if summary is chosen else ""
        rows.append(candidate_columns(plan, summary.candidate) + [
            figure_text(summary.worst[TARGET_TEMP].total),
            figure_text(summary.worst[HOT_TEMP].total), f"{summary.rise_ps(plan):.1f}",
            f"{slowest_ratio(summary, kit):.2f}", mark])
    lines += [paragraph(
        f"The front below holds the eligible candidates that no other eligible candidate beats "
        f"at once on the {TARGET_TEMP} C total (a refused figure at its bound), the {HOT_TEMP} C "
        f"total and the {plan.rise_arc} delay. Sizes are W/L in um, and the slowest ratio is the "
        f"largest delay over the kit cell's on the same arc. The file "
        f"``calm/data/leakage_{plan.short}.csv`` holds every candidate."), ""]
    lines += table_lines(candidate_header(plan) + [
        f"Total {TARGET_TEMP} C (pW)", f"Total {HOT_TEMP} C (pW)", "Rise (ps)", "Slowest ratio",
        ""], rows)
    lines.append("")

    lines += [paragraph(
        f"The table below splits the chosen candidate's worst state at each temperature by "
        f"device into the power of its channel current, its GIDL and GISL current, its drain "
        f"and source junctions (gmin included) and the rest (substrate and gate current), in "
        f"pW at gmin {GMIN:g} S. Where Z is held, the hold with the larger total is shown."), ""]
    header = ["Device"]
    for split in splits:
        header += [f"{term.capitalize() if term != 'gidl' else 'GIDL'} {split.temp_c} C"
                   for term in TERMS]
    lines += table_lines(header, split_rows(netlist, plan, splits))
    lines.append("")
    sums = []
    for split in splits:
        held = f", Z held at {split.hold} V" if split.hold else ""
        sums.append(f"At {split.temp_c} C ({split.state}{held}) the terms sum to "
                    f"{split.split_w * 1e12:.4g} pW and the bench's sources deliver "
                    f"{split.total_w * 1e12:.4g} pW.")
    lines += [paragraph(" ".join(sums)), ""]
    return lines


def options_table():
    rows = [[size_text(width), size_text(length), f"{width / length:.2f}"]
            for width, length in OPTIONS]
    return table_lines(["W (um)", "L (um)", "W/L"], rows)


def write_doc(plans, netlists, choices, splits, jobs, wall_s, version, path=DOC_PATH):
    lines = [
        f".. Generated by {COMMAND} --jobs {jobs}. Rerun that command instead of editing this page.",
        "",
        "Whole-cell leakage",
        "==================",
        "",
        paragraph(
            "The mux2_1 and einvp_1 cells are sized by this study. The mux2_1 keeps its select "
            "inverter, two transmission gates and two-stage output buffer, and the einvp_1 keeps "
            "its enable inverter and stacked clocked-CMOS inverter. Each candidate gives every "
            "pull-up role of the cell its own width and length and, for einvp_1, a stack order. "
            "The chosen sizing is written back into the two schematics, "
            "``cells/calm_sc12t__mux2_1.spice`` and ``cells/calm_sc12t__einvp_1.spice``."),
        "",
        paragraph(
            f"Every pull-down is a ``{PULLDOWN}`` at L = 0.18 um, the library length, and every "
            f"pull-up is a ``{PULLUP}``. The pull-downs keep the widths of their schematic, "
            f"except the stack pull-downs of einvp_1, which the study sizes too."),
        "",
    ]
    rows = []
    for plan in plans:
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

    lines += [
        "Rule",
        "----",
        "",
        paragraph(RULE),
        "",
        paragraph(
            f"A candidate meets the target when its worst-state total leakage at tt "
            f"{TARGET_TEMP} C is below the kit cell's accepted figure from the same bench at "
            f"both gmin values. It misses the target when its own figure is accepted and neither "
            f"of its two values is below the kit cell's. In every other case the target is not "
            f"decided. Figures are compared as the CSV files hold them, to five significant "
            f"digits."),
        "",
        "Candidates",
        "----------",
        "",
        paragraph(
            "Each pull-up role takes one of the sizes below. The stack pull-downs of einvp_1 "
            "(XAN and XGN, one diffusion row) take W = "
            f"{' or '.join(size_text(width) for width, _ in STACK_PULLDOWNS)} um, because the "
            "falling arcs of the stack run through them. The two transmission-gate pull-ups "
            "of mux2_1 (XT0P and XT1P) form one role, so the cell stays symmetric in A0 and A1. "
            "The stack pull-ups of einvp_1 (XAP and XGP) share one diffusion row and so one "
            "width, while each keeps its own length, and every einvp_1 sizing is tried in both "
            "stack orders. The sizes cover both pull-up width bins of the kit's models (0.42 to "
            "0.55 um and 0.55 to 1.0 um, a width on an edge evaluated in the lower bin) and each "
            "of the three length bins between 0.15 and 0.50 um."),
        "",
    ]
    lines += options_table()
    lines.append("")
    counts = ", ".join(f"{len(choices[plan.short].candidates)} for {plan.short}" for plan in plans)
    lines += [paragraph(f"The study simulates every combination, {counts}."), ""]

    lines += [
        "Bench",
        "-----",
        "",
        paragraph(
            f"Each cell is simulated with ngspice at the {CORNER} corner and VPWR = {SUPPLY_V} V, "
            f"at {TARGET_TEMP} C and {HOT_TEMP} C, on the kit's combined model library. Each "
            f"session holds the kit cell beside {LEAKAGE_SLOTS} candidates in every static input "
            f"state, and steps the candidates' sizes and diffusion with ``alterparam`` and "
            f"``reset``. The kit cell's figures must agree between sessions to "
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
            "that the cell itself dissipates. The total is the figure compared with the kit "
            "cell, because a transmission gate can draw part of its leakage from its inputs. For "
            "a disabled state the larger of the two Z holds is written, for supply and for total "
            "separately. The worst state of a candidate is the state with the largest total "
            "leakage."),
        "",
        paragraph(
            "The kit cell is ``signoff extract``'s netlist, with its diffusion areas and wiring "
            "capacitors as written. The drain and source areas and perimeters of every candidate "
            "are the ones that the cell generator draws for it, as Magic extracts them."),
        "",
        paragraph(
            f"The delays are measured at tt and {DELAY_TEMP} C with each output driving "
            f"{LOAD_FF:g} fF. Every input moves in a straight {RAMP_PS:g} ps ramp, and each delay "
            f"runs from the input crossing 50 % to the output crossing 50 %. The arcs cover every "
            f"pull-up of the cell except einvp_1's enable inverter pull-up XEP, which only "
            f"switches the stack off. In the einvp_1 enable arcs, Z starts from the level it "
            f"was last driven to, held on its load while TE is low."),
        "",
    ]
    for plan in plans:
        rows = [[arc.name, f"{arc.time_ns:g}",
                 ", ".join(f"{pin}={value}" for pin, value in active_levels(plan, arc.time_ns))]
                for arc in plan.arcs]
        lines += table_lines([f"{plan.short} arc", "Input edge at (ns)", "Inputs before it"],
                             rows)
        lines.append("")

    lines += [
        "Gmin rule",
        "---------",
        "",
        paragraph(
            f"The operating point is taken at gmin {GMIN:g} S and again at {CHECK_GMIN:g} S. A "
            f"figure is accepted only if it moves by less than {LEAKAGE_TOLERANCE * 100:.0f} % "
            f"between the two. A refused figure is kept with both of its values and never shown "
            f"as a value. The tables give it as a bound, the larger of its two values, followed "
            f"by its values at {GMIN:g} S and at {CHECK_GMIN:g} S in parentheses. When any state "
            f"of a candidate at one temperature has a refused figure, its worst state is picked "
            f"by the larger of each state's two values. Each junction reverse-biased at "
            f"{SUPPLY_V} V carries {(GMIN - CHECK_GMIN) * SUPPLY_V ** 2 * 1e15:.1f} fW more "
            f"through gmin at {GMIN:g} S than at {CHECK_GMIN:g} S, so a figure of a few tenths "
            f"of a pW moves by more than {LEAKAGE_TOLERANCE * 100:.0f} %."),
        "",
        paragraph(
            "Any ngspice error, a missing value, a size that no model bin holds, a missing kit "
            "netlist or a split by device that does not sum to the bench's total within "
            f"{SPLIT_AGREEMENT * 100:.0f} % stops the study, and so does a run in which no "
            "candidate is eligible. A stopped study writes nothing."),
        "",
    ]
    for plan in plans:
        lines += cell_section(plan, netlists[plan.short], choices[plan.short],
                              splits[plan.short])

    lines += [
        "Run",
        "---",
        "",
        paragraph(
            f"You can rerun the study with ``{COMMAND} --jobs N`` or ``make leakage-study``. It "
            f"extracts the two kit cells with ``signoff extract``, runs N ngspice sessions at a "
            f"time with one thread each, writes every candidate to the CSV files in "
            f"``calm/data/``, and rewrites this page and the two schematics. The last run used "
            f"{jobs} jobs and {version}, and took {wall_s:.0f} s of wall time."),
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def active_levels(plan, time_ns):
    """Input levels just before a time in the schedule."""
    levels = {}
    for when, changes in plan.schedule:
        if when >= time_ns:
            break
        levels.update(dict(changes))
    return [(pin, levels[pin]) for pin in plan.inputs]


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


@dataclass(frozen=True)
class Session:
    kind: str
    plan: CellPlan
    order: str
    steps: tuple
    temp_c: int
    folder: str


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def plan_sessions(plans, pools):
    """Leakage sessions per cell, order and temperature, and delay sessions per cell and order."""
    sessions = []
    for plan in plans:
        for order in plan.orders:
            pool = [candidate for candidate in pools[plan.short] if candidate.order == order]
            number = plan.orders.index(order)
            for temp in TEMPERATURES:
                for index, chunk in enumerate(chunks(pool, LEAKAGE_SLOTS * LEAKAGE_STEPS)):
                    sessions.append(Session("leakage", plan, order,
                                            tuple(map(tuple, steps_of(chunk, LEAKAGE_SLOTS))),
                                            temp, f"{plan.short}_order{number}_leakage_{temp}C_"
                                                  f"{index}"))
            for index, chunk in enumerate(chunks(pool, DELAY_SLOTS * DELAY_STEPS)):
                sessions.append(Session("delay", plan, order,
                                        tuple(map(tuple, steps_of(chunk, DELAY_SLOTS))),
                                        DELAY_TEMP, f"{plan.short}_order{number}_delay_{index}"))
    return sessions


def agree(first, second, where):
    if abs(first - second) > KIT_AGREEMENT * abs(first):
        raise StudyError(f"{where}: {first:.4g} in one session and {second:.4g} in another")


def merge_kit_leakage(found, session, points):
    """Add a session's points, refusing a kit cell that disagrees with an earlier session's."""
    for candidate, entries in points.items():
        if candidate.is_kit and candidate in found:
            earlier = {(point.state, point.hold): point for point in found[candidate]}
            for point in entries:
                kept = earlier[(point.state, point.hold)]
                for name in ("supply", "total"):
                    ours, theirs = getattr(point, name), getattr(kept, name)
                    where = f"{session.plan.short} kit cell, {point.state} {point.hold}, " \
                            f"{session.temp_c} C, {name}"
                    agree(theirs.value, ours.value, where)
                    agree(theirs.lower_gmin_value, ours.lower_gmin_value, where)
            continue
        if candidate in found:
            raise StudyError(f"{session.plan.short} {candidate.label} is in two sessions")
        found[candidate] = entries


def merge_kit_delays(found, session, delays):
    for candidate, entries in delays.items():
        if candidate.is_kit and candidate in found:
            for arc, delay in entries.items():
                agree(found[candidate][arc], delay, f"{session.plan.short} kit cell, {arc}")
            continue
        if candidate in found:
            raise StudyError(f"{session.plan.short} {candidate.label} is in two sessions")
        found[candidate] = entries


def run_study(jobs, plans=CELLS, options=OPTIONS, run_folder=RUN_FOLDER, report=print):
    spice_lib = pdk.spice_lib()
    netlists, kits, pools = {}, {}, {}
    for plan in plans:
        netlist = drafted_base(plan, drafted_schematic(plan))
        check_sizes(plan, netlist, options)
        netlists[plan.short] = netlist
        pools[plan.short] = candidates(plan, options)
        kits[plan.short] = extract_kit(plan, netlist.ports)
        report(f"leakage: {plan.short}: extracted {plan.kit}, {len(pools[plan.short])} candidates")
    sessions = plan_sessions(plans, pools)
    report(f"leakage: {len(sessions)} ngspice sessions, {jobs} at a time")

    # Clear the previous run so every session starts in an empty folder
    if run_folder.exists():
        shutil.rmtree(run_folder)

    def work(session):
        plan = session.plan
        netlist, kit_lines = netlists[plan.short], kits[plan.short]
        folder = run_folder / session.folder
        started = time.monotonic()
        try:
            if session.kind == "leakage":
                text, copies = leakage_deck(plan, netlist, session.order, session.steps,
                                            session.temp_c, kit_lines, spice_lib)
                result = leakage_points(plan, run_deck(text, folder), copies,
                                        session.steps, session.temp_c)
            else:
                text = delay_deck(plan, netlist, session.order, session.steps, kit_lines,
                                  spice_lib)
                result = delay_points(plan, run_deck(text, folder),
                                      session.steps)
        except SpiceError as error:
            raise SpiceError(f"session in {folder}: {error}") from None
        report(f"leakage: {session.folder} done in {time.monotonic() - started:.1f} s, "
               f"{len(result) - 1} candidates")
        return session, result

    leakage = {plan.short: {temp: {} for temp in TEMPERATURES} for plan in plans}
    delays = {plan.short: {} for plan in plans}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for session, result in pool.map(work, sessions):
            if session.kind == "leakage":
                merge_kit_leakage(leakage[session.plan.short][session.temp_c], session, result)
            else:
                merge_kit_delays(delays[session.plan.short], session, result)

    summaries = {plan.short: summarise(plan, leakage[plan.short], delays[plan.short])
                 for plan in plans}
    return summaries, netlists


def split_chosen(plans, netlists, choices, run_folder=RUN_FOLDER):
    """The chosen candidates' worst states split by device, checked against the totals."""
    splits = {}
    for plan in plans:
        chosen = choices[plan.short].chosen
        found = []
        for temp in TEMPERATURES:
            split = run_breakdown(plan, netlists[plan.short], chosen.candidate,
                                  chosen.worst[temp].state, temp,
                                  run_folder / f"{plan.short}_breakdown_{temp}C")
            check_split(split)
            found.append(split)
        splits[plan.short] = found
    return splits


def write_schematics(plans, choices, netlists, folder=CELL_FOLDER):
    for plan in plans:
        path = Path(folder) / f"{plan.name}.spice"
        path.write_text(rewrite_schematic(path.read_text(), plan, netlists[plan.short],
                                          choices[plan.short].chosen.candidate))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Whole-cell leakage study")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice sessions at a time")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        version = ngspice_version()
        summaries, netlists = run_study(arguments.jobs)
        choices = {plan.short: choose(summaries[plan.short]) for plan in CELLS}
        splits = split_chosen(CELLS, netlists, choices)
    except (SpiceError, StudyError, pdk.PdkError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        print(f"leakage: stopped after {time.monotonic() - started:.0f} s, nothing written",
              file=sys.stderr)
        return 1
    wall_s = time.monotonic() - started

    for plan in CELLS:
        write_csv(plan, summaries[plan.short], csv_path(plan))
    write_doc(CELLS, netlists, choices, splits, arguments.jobs, wall_s, version)
    write_schematics(CELLS, choices, netlists)
    for short, choice in choices.items():
        print(f"leakage: {short}: chose {choice.chosen.candidate.label}, worst-state total at "
              f"{TARGET_TEMP} C {figure_text(choice.chosen.worst[TARGET_TEMP].total)} pW against "
              f"the kit cell's {figure_text(choice.kit.worst[TARGET_TEMP].total)} pW (target "
              f"{choice.target})")
    print(f"leakage: wrote the CSV files, {DOC_PATH.relative_to(ROOT)} and the mux2_1 and einvp_1 "
          f"schematics in {wall_s:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
