"""calm char: characterise cells on their extracted netlists"""

import hashlib
import json
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells, views
from ..pdk import spice_lib
from ..spice import SpiceError, run_deck
from ..template import LIBRARY, full_name, template
from . import decks, liberty, measure
from .logic import Expression, arcs, states, when

BUILD = Path("build")
CONFIG = "signoff/calm.toml"
SPECIFY_POINT = (3, 3)
VERILOG_CORNER = "tt_025C_1v80"


class CharError(RuntimeError):
    pass


def workers():
    """Worker count: CALM_JOBS if set, else the cores this process may use."""
    forced = os.environ.get("CALM_JOBS")
    if forced:
        if not (forced.isascii() and forced.isdecimal()) or int(forced) < 1:
            raise CharError(f"CALM_JOBS='{forced}' is not a positive whole number")
        return int(forced)
    return len(os.sched_getaffinity(0))


def extract(names, root=cells.ROOT, config=CONFIG, work=None, to=None):
    """Run signoff extract and return each cell's extracted netlist, refusing a missing one.

    Runs at the same time need their own work and netlist folders, because
    signoff extract empties its work folder first.
    """
    if shutil.which("signoff") is None:
        raise CharError("the signoff command is not on PATH, so no netlist can be extracted")
    command = ["signoff", "extract", config, *names]
    if work is not None:
        command += ["--out", str(work)]
    if to is not None:
        command += ["--to", str(to)]
    process = subprocess.run(command, cwd=root, capture_output=True, text=True)
    folder = Path(to) if to is not None else Path(root) / "build" / "extracted"
    paths = {}
    for name in names:
        path = folder / f"{name}.spice"
        if process.returncode != 0 or not path.is_file():
            tail = "\n  ".join((process.stdout + process.stderr).strip().splitlines()[-8:])
            raise CharError(f"signoff extract gave no netlist for {name} (exit {process.returncode}):\n  {tail}")
        paths[name] = path
    return paths


class CellInfo:
    """What characterisation needs of a drawn cell."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.name = cell.name
        self.ports = ports
        signals = [name for name in ports if name in cell.pins and cell.pins[name].use == "SIGNAL"]
        self.inputs = [name for name in signals if cell.pins[name].direction == "INPUT"]
        self.outputs = [name for name in signals if cell.pins[name].direction == "OUTPUT"]
        self.area_um2 = cell.width * template().height / 1e6
        self.arcs = arcs(self.inputs, {name: cell.function[name] for name in self.outputs},
                         cell.three_state) if self.outputs else []

    @property
    def physical_only(self):
        return not self.outputs

    def three_state_outputs(self):
        return [output for output in self.outputs if output in self.cell.three_state]

    def off(self, output, state):
        return bool(Expression(self.cell.three_state[output])(state))

    def off_states(self, output):
        return [tuple(state.items()) for state in states(self.inputs) if self.off(output, state)]


def cell_info(short):
    return CellInfo(cells.build(short), cells.schematic(short).ports)


def held_copies(info, vdd):
    """Leakage copies with a disabled output held at 0 V and at VDD."""
    copies = []
    for state in states(info.inputs):
        items = tuple(state.items())
        held = [output for output in info.three_state_outputs() if info.off(output, state)]
        if len(held) > 1:
            raise CharError(f"{info.name}: more than one three-state output is not handled")
        if held:
            copies += [(info.name, info.ports, items, 0.0, held[0]),
                       (info.name, info.ports, items, vdd, held[0])]
        else:
            copies.append((info.name, info.ports, items, None, None))
    return copies


def plan_sessions(infos, corner, netlists, lib):
    """One session for each cell, arc and side state, and one static session for each cell."""
    sessions = []
    for info in infos:
        netlist = netlists[info.name]
        for arc in info.arcs:
            text, edges = decks.session_deck(info.name, info.ports, arc, corner, lib, netlist)
            sessions.append((info, arc.label, text, ("arc", arc, edges)))
        three_state = info.three_state_outputs()
        if len(three_state) > 1:
            raise CharError(f"{info.name}: more than one three-state output is not handled")
        off = info.off_states(three_state[0]) if three_state else []
        text, copies = decks.static_deck(info.name, info.ports, held_copies(info, corner.vdd), off,
                                         three_state[0] if three_state else None, corner, lib, netlist)
        sessions.append((info, "static", text, ("static", copies, len(off))))
    return sessions


def run_sessions(sessions, folder, jobs, report=print):
    """Run every session in its own folder over jobs workers, each ngspice on one thread."""
    def work(session):
        info, label, text, _ = session
        where = Path(folder) / info.name / label
        if where.exists():
            shutil.rmtree(where)
        start = time.monotonic()
        results = run_deck(text, where)
        report(f"calm char: {info.name} {label} in {time.monotonic() - start:.1f} s")
        return results

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, sessions))


def final_state(info, arc, edge):
    """The static input state an edge ends in, in the cell's input order."""
    values = dict(arc.side)
    values[arc.pin] = 1 if edge.input_rises else 0
    return tuple((pin, values[pin]) for pin in info.inputs)


def cell_result(info, corner, sessions, outputs):
    """Tables, capacitances, energies and leakage of one cell from its sessions' results."""
    static = None
    for (session_info, _, _, detail), results in zip(sessions, outputs):
        if session_info is info and detail[0] == "static":
            static = (results, detail[1], detail[2])
    if static is None:
        raise CharError(f"{info.name}: no leakage session")
    results, copies, off_count = static
    states_ = measure.state_leakage(results, copies, info.name)
    for figure in ("cell", "total"):
        measure.resolved(states_, figure, info.name)
    leakage = []
    for (_, state), entry in states_.items():
        leakage.append({"when": when(dict(state)), "value_nw": entry["cell"].figure * 1e9,
                        "supply_pw": entry["supply"].figure * 1e12,
                        "total_pw": entry["total"].figure * 1e12,
                        "holds": [hold for hold in entry["holds"] if hold is not None],
                        "bound": not entry["cell"].accepted})

    # Count a three-state output's own capacitance as load, as its tables do
    own = {output: measure.output_capacitance(results, off_count, corner.vdd, info.name)
           for output in info.three_state_outputs()}

    measured = []
    for (session_info, label, _, detail), session_results in zip(sessions, outputs):
        if session_info is not info or detail[0] != "arc":
            continue
        _, arc, edges = detail
        figures = []
        for edge in edges:
            state = states_.get((info.name, final_state(info, arc, edge)))
            if state is None:
                raise CharError(f"{info.name} {label}: no leakage for the state an edge ends in")
            figures.append(measure.edge_figures(session_results, edge, arc, corner.vdd,
                                                f"{info.name} {label}", state["supply"].figure,
                                                own.get(arc.output, 0.0)))
        measured.append((arc, figures))

    pins = {}
    capacitances = measure.pin_capacitances(measured) if measured else {}
    for pin in info.inputs:
        if pin not in capacitances:
            raise CharError(f"{info.name}: input {pin} is in no arc, so it has no capacitance")
        pins[pin] = {"direction": "input", **capacitances[pin]}
    for output in info.outputs:
        entry = {"direction": "output", "function": info.cell.function[output]}
        if output in info.cell.three_state:
            entry["three_state"] = info.cell.three_state[output]
            entry["capacitance"] = own[output]
        pins[output] = entry
    return {
        "cell": info.name,
        "corner": corner.name,
        "area_um2": info.area_um2,
        "pins": pins,
        "timing": measure.timing_groups(measured) if measured else [],
        "power": measure.power_groups(measured, info.inputs) if measured else [],
        "input_power": measure.input_power_groups(measured, info.inputs) if measured else [],
        "leakage": leakage,
    }


def physical_result(info):
    return {"cell": info.name, "area_um2": info.area_um2, "physical_only": True, "pins": {}}


def supplies(info):
    return [port for port in info.ports if port in ("VGND", "VNB", "VPB", "VPWR")]


def layout_digest(name, out=BUILD):
    """The hash of a cell's built GDS, which ties a result to the layout it came from."""
    path = out / "gds" / f"{name}.gds"
    if not path.is_file():
        raise CharError(f"{path} is missing: run calm build first")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def library_name(corner_name):
    return f"{LIBRARY}__{corner_name}"


def specify_paths(library, cell):
    """Verilog path delays read from the Liberty at one grid point.

    A path takes the slower of its timing groups' rise and fall, and a disable
    arc gives the turn-off delay.
    """
    row, column = SPECIFY_POINT
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise CharError(f"the Liberty holds {len(groups)} cells named {cell}")
    paths = {}
    for pin in groups[0].find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if not related:
                raise CharError(f"{cell} pin {pin.names[0]}: a timing group has no related_pin")
            delays = {}
            for table in ("cell_rise", "cell_fall"):
                found = timing.find(table)
                if len(found) != 1:
                    raise CharError(f"{cell} {related} to {pin.names[0]}: no single {table} table")
                delays[table] = liberty.values(found[0])[row][column]
            path = paths.setdefault((related, pin.names[0]), {"rise": None, "fall": None, "off": None})
            if kind == "three_state_disable":
                path["off"] = max(delays.values()) if path["off"] is None else max(path["off"], *delays.values())
                continue
            for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
                value = delays[table]
                path[edge] = value if path[edge] is None else max(path[edge], value)
    result = []
    for (pin, output), path in paths.items():
        if path["rise"] is None or path["fall"] is None:
            raise CharError(f"{cell} {pin} to {output}: a disable arc with no enable arc")
        result.append((pin, output, path["rise"], path["fall"], path["off"]))
    return result


def library_cells():
    return sorted(cells.builders())


def write_views(corner, out=BUILD, report=print):
    """The library's Liberty and Verilog models, once every cell has a result at this corner."""
    folder = out / "char" / corner.name
    results, missing = [], []
    for short in library_cells():
        path = folder / f"{full_name(short)}.json"
        if not path.is_file():
            missing.append(short)
            continue
        result = json.loads(path.read_text())
        if result.get("layout_sha256") != layout_digest(full_name(short), out):
            raise CharError(f"{path} was characterised on another layout of {short}: "
                            f"run calm char --corner {corner.name} {short}")
        results.append(result)
    if missing:
        report(f"calm char: Liberty not written, because {', '.join(missing)} "
               f"{'is' if len(missing) == 1 else 'are'} not characterised at {corner.name}")
        return None
    name = library_name(corner.name)
    run = (f"calm char --corner {corner.name}, on the netlists of signoff extract, "
           f"{len(decks.SLEWS_NS)} slews by {len(decks.LOADS_PF)} loads")
    path = out / "views" / "lib" / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = liberty.library_text(name, corner, results, run)
    path.write_text(text)
    report(f"calm char: wrote {path}")

    # Read the typical corner's delays back from the Liberty just written
    if corner.name != VERILOG_CORNER:
        return path
    library = liberty.read(text)
    for result in results:
        short = result["cell"].split("__", 1)[1]
        cell = cells.build(short)
        views.write_verilog(cell, out / "views" / "verilog" / f"{cell.name}.v",
                            specify_paths(library, cell.name), specify_source())
    return path


def specify_source():
    return f"{library_name(VERILOG_CORNER)}.lib at grid point {SPECIFY_POINT}"


def characterised_paths(name, out=BUILD):
    """Path delays of a cell from its typical result on the layout now built, else None and the reason."""
    path = out / "char" / VERILOG_CORNER / f"{name}.json"
    if not path.is_file():
        return None, f"it is not characterised at {VERILOG_CORNER}"
    try:
        result = json.loads(path.read_text())
        digest = result["layout_sha256"]
    except (ValueError, KeyError, TypeError) as error:
        raise CharError(f"{path} cannot be read ({error!r}): run calm char --corner {VERILOG_CORNER} again") from None
    if digest != layout_digest(name, out):
        return None, f"its layout changed since calm char --corner {VERILOG_CORNER}"

    # Write the cell's own Liberty text and read it back, as write_views does
    corner = decks.corner(VERILOG_CORNER)
    text = liberty.library_text(library_name(VERILOG_CORNER), corner, [result], "calm build")
    return specify_paths(liberty.read(text), name), None


def characterise(shorts, corner_name, jobs=None, out=BUILD, report=print):
    corner = decks.corner(corner_name)
    jobs = jobs or workers()
    start = time.monotonic()
    infos = [cell_info(short) for short in shorts]
    digests = {info.name: layout_digest(info.name, out) for info in infos}
    logical = [info for info in infos if not info.physical_only]
    netlists = extract([info.name for info in logical]) if logical else {}
    lib = spice_lib()
    sessions = plan_sessions(logical, corner, netlists, lib)
    report(f"calm char: {len(sessions)} sessions on {jobs} workers at {corner.name}")
    try:
        outputs = run_sessions(sessions, out / "char" / corner.name / "runs", jobs, report)
    except SpiceError as error:
        raise CharError(str(error)) from None
    folder = out / "char" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for info in infos:
        result = physical_result(info) if info.physical_only else cell_result(info, corner, sessions, outputs)
        result["supplies"] = supplies(info)
        result["layout_sha256"] = digests[info.name]
        (folder / f"{info.name}.json").write_text(json.dumps(result, indent=1))
    path = write_views(corner, out, report)
    report(f"calm char: {len(infos)} cells at {corner.name} in {time.monotonic() - start:.0f} s "
           f"on {jobs} workers")
    return path
