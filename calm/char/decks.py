"""Characterisation benches"""

import re
from dataclasses import dataclass

from ..pdk import spice_lib
from ..spice import GMIN

CHECK_GMIN = 1e-16
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.00111, 0.00247, 0.00548, 0.0122, 0.027, 0.06)
RAMP_SHARE = 0.6
EDGE_START_NS = 0.05
PULL_OHMS = 100e3
SETTLE_OHMS = 200e3
STILL_LOAD = 0
DISABLE_SHARE = 0.1
SETTLED_SHARE = 0.02
NEWTON_STEPS = 500
SETTLE_MARGIN_NS = 0.001
CORNER_NAME = re.compile(r"([A-Za-z0-9]+)_(n?)(\d+)C_(\d)v(\d\d)", re.ASCII)
PROCESS_FIELD = re.compile(r"([A-Za-z0-9]+)_", re.ASCII)

# Characterise the five FET corners only, because the kit's ll, hh, hl and lh sections hold
# typical FETs and move only resistors and capacitors, which no cell holds
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Reach from the kit's coldest cell corner up to the library's own 125 C point, 25 C above the
# kit's hottest corner
TEMPERATURES_C = (-40, 125)

# Span the supplies of the kit's own cell corners, 1.28 V (ss_n40C_1v28) to 1.95 V (ff_n40C_1v95)
SUPPLIES_V = (1.28, 1.95)


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float


def checked_temperature(temp_c):
    """The temperature, refused outside the range in which the library is simulated."""
    low, high = TEMPERATURES_C
    if not low <= temp_c <= high:
        raise BenchError(f"temperature {temp_c:g} C is outside the range {low} C to {high} C")
    return temp_c


def checked_supply(vdd):
    """The supply, refused outside the kit's corners."""
    low, high = SUPPLIES_V
    if not low <= vdd <= high:
        raise BenchError(f"supply {vdd:.2f} V is outside the range {low:.2f} V to {high:.2f} V")
    return vdd


def listed(names):
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else "".join(names)


def kit_processes(path=None):
    """Process sections of the kit's model library, less the mismatch and Monte Carlo ones."""
    path = path or spice_lib()
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            found.append(words[1])
    processes = [name for name in found if not name.endswith("_mm") and name != "mc"]
    if not any(name in processes for name in PROCESSES):
        raise BenchError(f"{path} holds none of the process sections {listed(PROCESSES)} (.lib NAME)")
    return processes


def corner(name):
    """Process, temperature and supply from a corner name such as tt_025C_1v80."""
    match = CORNER_NAME.fullmatch(name or "")
    field = match or PROCESS_FIELD.match(name or "")

    # Name the processes for a bad one, even where the rest of the name is garbled too
    if field:
        process = field.group(1)
        kit = kit_processes()
        accepted = [entry for entry in PROCESSES if entry in kit]
        if process in kit and process not in accepted:
            raise BenchError(f"corner '{name}': process '{process}' is the kit's, but CALM characterises "
                             f"only {listed(accepted)}")
        if process not in kit:
            raise BenchError(f"corner '{name}': process '{process}' is unknown: the kit's processes are "
                             f"{listed(kit)}, of which CALM characterises {listed(accepted)}")
    if not match:
        raise BenchError(f"corner '{name}' is not PROCESS_TEMPC_VvMV, for example tt_025C_1v80 "
                         "or ss_n40C_1v60")
    process, minus, temp, volts, hundredths = match.groups()
    temp_c = -int(temp) if minus else int(temp)
    vdd = int(volts) + int(hundredths) / 100
    try:
        checked_temperature(temp_c)
        checked_supply(vdd)
    except BenchError as error:
        raise BenchError(f"corner '{name}': {error}") from None
    return Corner(name, process, temp_c, vdd)


def node(pin):
    return pin.lower()


def ramp_ns(slew_ns):
    """Full 0 to 100 % time of a ramp whose 20 % to 80 % time is the table slew."""
    return slew_ns / RAMP_SHARE


def settle_ns(slew_ns, load_pf):
    """Time after an edge's start within which every output must settle."""
    return 1.0 + 2 * ramp_ns(slew_ns) + load_pf * SETTLE_OHMS * 1e-3


def step_ns(slew_ns):
    return min(max(ramp_ns(slew_ns) / 20, 0.0005), 0.01)


def head(title, corner_, spice_lib, netlist_path):
    return [
        title,
        f".lib {spice_lib} {corner_.process}",
        f".temp {corner_.temp_c:g}",
        "* Allow more Newton steps, because the floating stack nodes of a disabled output",
        "* otherwise send ngspice into gmin stepping",
        f".option gmin={GMIN} itl1={NEWTON_STEPS}",
        f".include {netlist_path}",
        "",
    ]


def instance(cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{cell}: no bench node for port {', '.join(missing)}")
    return f"xdut {' '.join(connections[port] for port in ports)} {cell}"


def supplies(vdd):
    return [f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]


def supply_nodes():
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def _edge(low, high, start_ns, ramp, width_ns, period_ns):
    return f"{low:g} {high:g} {start_ns:g}n {ramp:g}n {ramp:g}n {width_ns:g}n {period_ns:g}n"


def _threshold_names(corner_, rising):
    low, high = 0.2 * corner_.vdd, 0.8 * corner_.vdd
    return (low, high) if rising else (high, low)


def _edge_measures(tag, arc_pin, arc_output, input_rises, output_rises, corner_, window):
    """Delay, slew, supply and pin charge, and settled level of one edge."""
    half = corner_.vdd / 2
    start, end = window
    first, second = _threshold_names(corner_, output_rises)
    direction = "rise" if output_rises else "fall"
    pin, out = node(arc_pin), node(arc_output)
    return [
        f"meas tran d_{tag} trig v({pin}) val={half:g} {'rise' if input_rises else 'fall'}=1 "
        f"targ v({out}) val={half:g} {direction}=1",
        f"meas tran t_{tag} trig v({out}) val={first:g} {direction}=1 "
        f"targ v({out}) val={second:g} {direction}=1",
        f"meas tran q_{tag} integ i(vpwr) from={start:g}n to={end:g}n",
        f"meas tran c_{tag} integ i(v{pin}) from={start:g}n to={end:g}n",
        f"meas tran v_{tag} find v({out}) at={end - SETTLE_MARGIN_NS:g}n",
    ]


@dataclass(frozen=True)
class Edge:
    """What one measured edge of a session is, for reading its figures back."""
    tag: str
    input_rises: bool
    output_rises: bool
    start_ns: float
    end_ns: float
    load_pf: float
    slew_ns: float
    point: tuple
    kind: str = "driven"


def grid():
    return [(row, column) for row in range(len(SLEWS_NS)) for column in range(len(LOADS_PF))]


def still_points():
    """The slews of a still arc, at the least load."""
    return [(row, STILL_LOAD) for row in range(len(SLEWS_NS))]


def session_deck(cell, ports, arc, corner_, spice_lib, netlist_path, points=None):
    """One ngspice session for one arc and side state, stepping the grid with alter."""
    vdd = corner_.vdd
    if points is None:
        points = still_points() if arc.kind == "still" else grid()
    connections = supply_nodes()
    lines = head(f"* calm char: {cell} {arc.kind} {arc.pin} to {arc.output}, side {arc.label}",
                 corner_, spice_lib, netlist_path)
    lines += supplies(vdd)
    for pin, value in arc.side:
        lines.append(f"v{node(pin)} {node(pin)} 0 {value * vdd:g}")
        connections[pin] = node(pin)
    connections[arc.pin] = node(arc.pin)
    connections[arc.output] = node(arc.output)
    if arc.kind == "enable":
        start_level = 1 - arc.on
    elif arc.kind == "disable":
        start_level = arc.on
    else:
        start_level = 0
    lines.append(f"v{node(arc.pin)} {node(arc.pin)} 0 pulse({_edge(start_level * vdd, (1 - start_level) * vdd, EDGE_START_NS, 0.001, 1, 2)})")
    lines.append(instance(cell, ports, connections))
    out = node(arc.output)
    lines.append(f"cload {out} 0 1f")
    if arc.kind == "enable":
        # Hold the output at the far rail until the enable edge starts
        far = (1 - arc.level) * vdd
        lines += [f"vhold hold 0 {far:g}",
                  f"shold {out} hold release 0 hold_switch",
                  f"vrelease release 0 pwl(0 {vdd:g} {EDGE_START_NS:g}n {vdd:g} {EDGE_START_NS + 0.001:g}n 0)",
                  ".model hold_switch sw vt=0.9 vh=0.1 ron=1 roff=1e15"]
    elif arc.kind == "disable":
        pull = (1 - arc.level) * vdd
        lines += [f"vpull pull 0 {pull:g}", f"rpull {out} pull {PULL_OHMS:g}"]

    edges = []
    lines += ["", ".control"]
    for row, column in points:
        slew, load = SLEWS_NS[row], LOADS_PF[column]
        ramp = ramp_ns(slew)
        settle = settle_ns(slew, load)
        start = EDGE_START_NS
        point = f"{row}_{column}"
        lines.append(f"alter cload = {load:g}p")
        if arc.kind in ("combinational", "still"):
            second = start + ramp + settle
            stop = second + ramp + settle
            lines.append(f"alter @v{node(arc.pin)}[pulse] = [ {_edge(0, vdd, start, ramp, settle, 4 * stop)} ]")
            lines.append(f"tran {step_ns(slew):g}n {stop:g}n 0 {step_ns(slew):g}n")
            rises = arc.sense == "positive_unate"
            kind = "still" if arc.kind == "still" else "driven"
            edges.append(Edge(f"a{point}", True, rises, start, second, load, slew, (row, column), kind))
            edges.append(Edge(f"b{point}", False, not rises, second, stop, load, slew, (row, column),
                              kind))
        elif arc.kind == "enable":
            # Release the output again after it settles, for the disable edge's energy
            second = start + ramp + settle
            stop = second + ramp + settle
            low, high = start_level * vdd, (1 - start_level) * vdd
            lines.append(f"alter @v{node(arc.pin)}[pulse] = [ {_edge(low, high, start, ramp, settle, 4 * stop)} ]")
            lines.append(f"tran {step_ns(slew):g}n {stop:g}n 0 {step_ns(slew):g}n")
            input_rises = start_level == 0
            edges.append(Edge(f"a{point}", input_rises, arc.level == 1, start, second, load, slew,
                              (row, column)))
            edges.append(Edge(f"b{point}", not input_rises, arc.level == 0, second, stop, load, slew,
                              (row, column), "release"))
        else:
            stop = start + ramp + settle
            low, high = start_level * vdd, (1 - start_level) * vdd
            lines.append(f"alter @v{node(arc.pin)}[pulse] = [ {_edge(low, high, start, ramp, 2 * stop, 4 * stop)} ]")
            lines.append(f"tran {step_ns(slew):g}n {stop:g}n 0 {step_ns(slew):g}n")
            edges.append(Edge(f"a{point}", start_level == 0, arc.level == 0, start, stop, load, slew,
                              (row, column), "disable"))
        for edge in edges[-1 if arc.kind == "disable" else -2:]:
            if edge.kind == "disable":
                lines += _disable_measures(edge, arc, corner_)
            elif edge.kind in ("release", "still"):
                lines += _release_measures(edge, arc)
            else:
                lines += _edge_measures(edge.tag, arc.pin, arc.output, edge.input_rises,
                                        edge.output_rises, corner_, (edge.start_ns, edge.end_ns))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), edges


def _disable_measures(edge, arc, corner_):
    """Time from the pin's mid-swing until the output has moved a tenth of VDD toward the pull."""
    half = corner_.vdd / 2
    pin, out = node(arc.pin), node(arc.output)
    step = DISABLE_SHARE * corner_.vdd
    toward = "fall" if arc.level == 1 else "rise"
    sign = "-" if arc.level == 1 else "+"
    tag = edge.tag
    return [
        f"meas tran s_{tag} find v({out}) at={edge.start_ns:g}n",
        f"let g_{tag} = s_{tag} {sign} {step:g}",
        f"meas tran d_{tag} trig v({pin}) val={half:g} {'rise' if edge.input_rises else 'fall'}=1 "
        f"targ v({out}) val=$&g_{tag} {toward}=1",
    ]


def _release_measures(edge, arc):
    """Supply and pin charge of an edge that turns the output off, or moves no output."""
    pin, tag = node(arc.pin), edge.tag
    return [
        f"meas tran q_{tag} integ i(vpwr) from={edge.start_ns:g}n to={edge.end_ns:g}n",
        f"meas tran c_{tag} integ i(v{pin}) from={edge.start_ns:g}n to={edge.end_ns:g}n",
    ]


@dataclass(frozen=True)
class Copy:
    """One instance of a leakage bench: a cell in one static state, its output perhaps held."""
    index: int
    cell: str
    state: tuple
    hold: float | None
    sources: tuple


def leakage_lines(copies_of, corner_):
    """Instances and sources for every (cell, ports, state, hold) entry, one supply each."""
    lines, copies = [], []
    for index, (cell, ports, state, hold, output) in enumerate(copies_of):
        supply = f"vpwr_{index}"
        connections = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
        sources = [("supply", supply, corner_.vdd)]
        lines.append(f"v{supply} {supply} 0 {corner_.vdd:g}")
        for pin, value in state:
            name = f"{node(pin)}_{index}"
            lines.append(f"v{name} {name} 0 {value * corner_.vdd:g}")
            connections[pin] = name
            sources.append(("input", name, value * corner_.vdd))
        for port in ports:
            connections.setdefault(port, f"{node(port)}_{index}")
        if hold is not None:
            name = f"hold_{index}"
            lines.append(f"v{name} {connections[output]} 0 {hold:g}")
            sources.append(("hold", name, hold))
        lines.append(instance(cell, ports, connections).replace("xdut", f"xc{index}", 1))
        copies.append(Copy(index, cell, tuple(state), hold, tuple(sources)))
    return lines, copies


def current_name(copy, number, tag):
    return f"i{copy.index}_{number}_g{tag}"


def leakage_control(copies):
    """An operating point at gmin 1e-15 S and again at 1e-16 S, printing every source current."""
    lines = []
    for tag, gmin in (("15", GMIN), ("16", CHECK_GMIN)):
        lines += [f"option gmin={gmin:g}", "op"]
        for copy in copies:
            names = []
            for number, (_, source, _) in enumerate(copy.sources):
                name = current_name(copy, number, tag)
                lines.append(f"let {name} = i(v{source})")
                names.append(name)
            lines.append(f"print {' '.join(names)}")
    return lines


CAP_RAMP_NS = 0.1
CAP_WIDTH_NS = 2.0


def static_deck(cell, ports, copies_of, off_states, output, corner_, spice_lib, netlist_path):
    """Leakage of every static state, then the output's charge with the driver off."""
    lines = head(f"* calm char: {cell} leakage and three-state output capacitance", corner_,
                 spice_lib, netlist_path)
    body, copies = leakage_lines(copies_of, corner_)
    lines += body
    vdd = corner_.vdd
    start = EDGE_START_NS
    second = start + CAP_RAMP_NS + CAP_WIDTH_NS
    stop = second + CAP_RAMP_NS + CAP_WIDTH_NS
    for number, state in enumerate(off_states):
        connections = {"VPWR": f"cpwr_{number}", "VPB": f"cpwr_{number}", "VGND": "0", "VNB": "0"}
        lines.append(f"vcpwr_{number} cpwr_{number} 0 {vdd:g}")
        for pin, value in state:
            name = f"c{node(pin)}_{number}"
            lines.append(f"v{name} {name} 0 {value * vdd:g}")
            connections[pin] = name
        connections[output] = f"cout_{number}"
        lines.append(f"vcout_{number} cout_{number} 0 pulse(0 {vdd:g} {start:g}n {CAP_RAMP_NS:g}n "
                     f"{CAP_RAMP_NS:g}n {CAP_WIDTH_NS:g}n {4 * stop:g}n)")
        lines.append(instance(cell, ports, connections).replace("xdut", f"xo{number}", 1))
    lines += ["", ".control"]
    lines += leakage_control(copies)
    if off_states:
        lines.append(f"option gmin={GMIN:g}")
        lines.append(f"tran 0.001n {stop:g}n 0 0.001n")
        for number in range(len(off_states)):
            lines.append(f"meas tran zr_{number} integ i(vcout_{number}) from={start:g}n to={second:g}n")
            lines.append(f"meas tran zf_{number} integ i(vcout_{number}) from={second:g}n to={stop:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies
