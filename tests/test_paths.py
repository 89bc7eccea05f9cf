"""Whole paths in OpenSTA against ngspice"""

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from calm.char import decks, leak, liberty
from calm.pdk import spice_lib
from calm.spice import run_deck
from conftest import built_and_extracted

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "calm_sc12t__tt_025C_1v80.lib"
INV = "calm_sc12t__inv_1"
MUX2 = "calm_sc12t__mux2_1"
EINVP = "calm_sc12t__einvp_1"
VDD = 1.8
NANO = 1e9
MICRO = 1e6

# Input edges: 100 ps from 20 % to 80 %, so a straight ramp of 166.7 ps from rail to rail
SLEW_NS = 0.1
RAMP_NS = decks.ramp_ns(SLEW_NS)
RISE_NS = 0.2
FALL_NS = 2.2
STOP_NS = 4.2
STEP_PS = 1
LOAD_PF = 0.01
FANOUT_LOAD_PF = 0.005

# Half the smaller error that einvp_1's double-counted pin capacitance gave (+16 %), so that
# error fails with room, while the interpolation and ramp-shape errors of a sound table pass
PATH_TOLERANCE = 0.08

# A node counts as settled within 2 % of VDD of its rail
SETTLED_SHARE = 0.02

# Stop sta after 120 s, a wide margin over the second that a chain of a few cells takes on a
# loaded 2-core machine
STA_TIMEOUT_S = 120
TIE_PINS = {"tie_high": 1, "tie_low": 0}
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def report(message):
    print(f"paths: {message}", flush=True)


class MeasureError(ValueError):
    pass


# Chains

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Stage:
    label: str
    pin: str
    node: str
    inverted: bool


@dataclass(frozen=True)
class Chain:
    name: str
    instances: tuple
    loads: tuple
    sink: str
    stages: tuple
    sensed: tuple = None


CHAINS = (
    Chain("einvp_1",
          (Instance("driver", EINVP, (("A", "source"), ("TE", "tie_high"), ("Z", "sink"))),),
          (("sink", LOAD_PF),), "sink",
          (Stage("einvp_1 Z", "driver/Z", "sink", True),)),
    Chain("inv_1_mux2_1",
          (Instance("inverter", INV, (("A", "source"), ("Y", "middle"))),
           Instance("mux", MUX2, (("A0", "middle"), ("A1", "tie_low"), ("S", "tie_low"), ("X", "sink")))),
          (("sink", LOAD_PF),), "sink",
          (Stage("inv_1 Y, mux2_1 A0", "inverter/Y", "middle", True),
           Stage("mux2_1 X", "mux/X", "sink", True)),
          ("mux", "A0")),
    Chain("mux2_1_fanout_4",
          (Instance("driver", MUX2, (("A0", "source"), ("A1", "tie_low"), ("S", "tie_low"), ("X", "fanout"))),
           *(Instance(f"load_{number}", MUX2, (("A0", "fanout"), ("A1", "tie_low"), ("S", "tie_low"),
                                               ("X", f"sink_{number}")))
             for number in range(1, 5))),
          tuple((f"sink_{number}", FANOUT_LOAD_PF) for number in range(1, 5)), "sink_1",
          (Stage("mux2_1 X, fanout node", "driver/X", "fanout", False),
           Stage("load_1 mux2_1 X", "load_1/X", "sink_1", False)),
          ("load_1", "A0")),
)
CHAIN_NAMES = [chain.name for chain in CHAINS]
EDGES = ("rise", "fall")


def chain_named(name):
    return next(chain for chain in CHAINS if chain.name == name)


def nets(chain):
    """Signal nets of a chain, in order of first use, without the ties."""
    found = []
    for instance in chain.instances:
        for _, net in instance.pins:
            if net not in found and net not in TIE_PINS:
                found.append(net)
    return found


def outputs(chain):
    return [net for net, _ in chain.loads]


def verilog(chain):
    inputs = ["source", *TIE_PINS]
    lines = [f"module {chain.name} ({', '.join(inputs + outputs(chain))});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs(chain)]
    inner = [net for net in nets(chain) if net not in inputs and net not in outputs(chain)]
    lines += [f"  wire {name};" for name in inner]
    for instance in chain.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sense_source(chain):
    instance, pin = chain.sensed
    return f"vsense_{instance}_{pin.lower()}"


def sensed_node(chain):
    instance, pin = chain.sensed
    return dict(next(item for item in chain.instances if item.name == instance).pins)[pin]


def spice_deck(chain, netlists):
    lines = [f"* {chain.name}: whole path from an ideal ramp at source to {chain.sink}",
             f".lib {spice_lib()} tt", ".temp 25"]
    lines += [f".include {netlists[cell]}" for cell in sorted({item.cell for item in chain.instances})]

    # Supply, ties and input ramp
    rise_end, fall_end = RISE_NS + RAMP_NS, FALL_NS + RAMP_NS
    lines += ["", f"vpwr vpwr 0 {VDD:g}", f"vtie_high tie_high 0 {VDD:g}", "vtie_low tie_low 0 0",
              f"vsource source 0 pwl(0 0 {RISE_NS:g}n 0 {rise_end:.6g}n {VDD:g} {FALL_NS:g}n {VDD:g} "
              f"{fall_end:.6g}n 0)", ""]

    # Instances, with a zero-volt source in series with the sensed pin
    for instance in chain.instances:
        pins = dict(instance.pins)
        if chain.sensed and chain.sensed[0] == instance.name:
            pin = chain.sensed[1]
            branch = f"{pins[pin]}_{instance.name}"
            lines.append(f"{sense_source(chain)} {pins[pin]} {branch} 0")
            pins[pin] = branch
        pins.update(SUPPLY_NODES)
        order = leak.kit_ports(netlists[instance.cell], instance.cell)
        missing = [port for port in order if port not in pins]
        assert not missing, f"{instance.name}: no node for port {', '.join(missing)}"
        lines.append(f"x{instance.name} {' '.join(pins[port] for port in order)} {instance.cell}")
    lines += [f"cload_{net} {net} 0 {load:g}p" for net, load in chain.loads]

    # Run and write the waveforms
    vectors = [f"v({net})" for net in nets(chain)]
    if chain.sensed:
        vectors.append(f"i({sense_source(chain)})")
    lines += ["", ".control", f"tran {STEP_PS}p {STOP_NS:g}n 0 {STEP_PS}p", "set wr_singlescale",
              "set wr_vecnames", f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def sta_script(chain, liberty_path):
    lines = [f"read_liberty {liberty_path}", "read_verilog chain.v", f"link_design {chain.name}"]
    lines += [f"set_case_analysis {value} [get_ports {name}]" for name, value in TIE_PINS.items()]
    lines += [f"set_input_transition {SLEW_NS:g} [get_ports source]", "set_input_delay 0 [get_ports source]"]
    lines += [f"set_load {load:g} [get_ports {net}]" for net, load in chain.loads]
    for edge in EDGES:
        lines += [f'puts "== path {edge}"',
                  f"report_checks -unconstrained -{edge}_from [get_ports source] -to [get_ports {chain.sink}] "
                  "-digits 5 -fields {input_pins}"]
    lines += ['puts "== done"', "exit", ""]
    return "\n".join(lines)


# Waveforms

def read_waves(text):
    """Columns of an ngspice wrdata file with one time column and a header."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the waveform file holds fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"the waveform header is not a time column and named vectors: {lines[0]!r}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"a waveform row has {len(words)} columns, not {len(names)}: {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"garbled waveform row: {line!r}") from None
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the waveform's time column does not increase")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def crossing(times, values, level, rising, start, stop):
    """The one time in [start, stop] at which a waveform passes level, in the given direction."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the waveform")
    found = []
    for index in range(1, len(times)):
        if times[index - 1] < start or times[index] > stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        share = (level - before) / (after - before)
        found.append((times[index - 1] + share * (times[index] - times[index - 1]), after > before))
    if len(found) != 1:
        raise MeasureError(f"the waveform passes {level:g} {len(found)} times between {start:g} and {stop:g}")
    when, went_up = found[0]
    if went_up != rising:
        raise MeasureError(f"the waveform passes {level:g} {'falling' if rising else 'rising'} at {when:g}")
    return when


def value_at(times, values, when):
    """A waveform's value at a time, linear between samples."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"time {when:g} lies outside the waveform")


def charge(times, currents, start, stop):
    """The integral of a current from start to stop, trapezoidal between samples."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the waveform")
    points = [(start, value_at(times, currents, start))]
    points += [(when, value) for when, value in zip(times, currents) if start < when < stop]
    points.append((stop, value_at(times, currents, stop)))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def settled(times, values, when, high):
    """Refuse a node that is not within SETTLED_SHARE of VDD of its rail at a time."""
    value = value_at(times, values, when)
    rail = VDD if high else 0.0
    if abs(value - rail) > SETTLED_SHARE * VDD:
        raise MeasureError(f"the node is at {value:.3f} V at {when:g}, not settled at {rail:g} V")


# OpenSTA report

PATH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
EXTERNAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+input external delay\s*$")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
RULE_LINE = re.compile(r"^-{20,}$")
ROUNDING_NS = 2e-5


def read_path(text):
    """Arrival and edge at every pin of one report_checks path, and the path's data arrival time."""
    lines = [line.rstrip() for line in text.splitlines()]
    rules = [index for index, line in enumerate(lines) if RULE_LINE.match(line.strip())]
    if len(rules) < 2:
        raise MeasureError("the path report has no table")
    if not any(line.strip().startswith("Startpoint:") for line in lines[:rules[0]]):
        raise MeasureError("the path report names no startpoint")
    pins, arrival, external, previous = {}, None, False, 0.0
    for line in lines[rules[0] + 1:rules[1]]:
        if not line.strip():
            continue
        if EXTERNAL_LINE.match(line) and not pins:
            external = True
            previous = float(EXTERNAL_LINE.match(line).group(2))
            continue
        match = PATH_LINE.match(line)
        if match and external:
            delay, at, edge, pin, _ = match.groups()
            if arrival is not None:
                raise MeasureError(f"pin line after the data arrival time: {line!r}")
            if pin in pins:
                raise MeasureError(f"the path passes {pin} twice")

            # Refuse a time that is not the previous one plus the delay, to the report's five digits
            if abs(previous + float(delay) - float(at)) > ROUNDING_NS:
                raise MeasureError(f"the time on this line is not the sum of the path so far: {line!r}")
            previous = float(at)
            pins[pin] = ("rise" if edge == "^" else "fall", previous)
            continue
        match = ARRIVAL_LINE.match(line)
        if match and arrival is None:
            arrival = float(match.group(1))
            continue
        raise MeasureError(f"unread line in the path report: {line!r}")
    if not external:
        raise MeasureError("the path report has no input external delay")
    if not pins:
        raise MeasureError("the path report lists no pins")
    if arrival is None:
        raise MeasureError("the path report has no data arrival time")
    last = list(pins.values())[-1][1]
    if abs(last - arrival) > ROUNDING_NS / 2:
        raise MeasureError(f"the data arrival time {arrival} is not the last pin's {last}")
    return pins, arrival


def read_sta_output(text):
    """Both edges' paths from one OpenSTA run, refusing a warning, an error or an unfinished run."""
    for line in text.splitlines():
        if line.lstrip().startswith(("Warning", "Error")):
            raise MeasureError(f"OpenSTA: {line.strip()}")
    if not text.rstrip().endswith("== done"):
        raise MeasureError("OpenSTA did not reach the end of its script")
    paths = {}
    sections = re.split(r"^== path (\w+)\s*$", text.rstrip()[:-len("== done")], flags=re.M)
    if sections[0].strip():
        raise MeasureError(f"OpenSTA printed before the first path: {sections[0].strip()[:80]!r}")
    for edge, body in zip(sections[1::2], sections[2::2]):
        if edge in paths:
            raise MeasureError(f"OpenSTA reported the {edge} path twice")
        paths[edge] = read_path(body)
    if set(paths) != set(EDGES):
        raise MeasureError(f"OpenSTA reported paths for {sorted(paths)}, not {list(EDGES)}")
    return paths


# Runs

def run_sta(chain, liberty_path, folder):
    program = shutil.which("sta")
    assert program is not None, "sta is not on PATH"
    folder.mkdir(parents=True)
    (folder / "chain.v").write_text(verilog(chain))
    (folder / "run.tcl").write_text(sta_script(chain, liberty_path))
    process = subprocess.run([program, "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True,
                             text=True, timeout=STA_TIMEOUT_S)
    (folder / "sta.log").write_text(process.stdout + process.stderr)
    assert process.returncode == 0, f"sta exited with {process.returncode}:\n{process.stdout}{process.stderr}"
    return read_sta_output(process.stdout + process.stderr)


@dataclass
class Figures:
    """ngspice arrivals after the source's 50 % point, by edge and stage node, in ps."""
    arrivals: dict
    sensed: dict


def measure_chain(chain, waves):
    times = [when * NANO for when in waves["time"]]
    half = VDD / 2
    windows = {"rise": (RISE_NS, FALL_NS), "fall": (FALL_NS, STOP_NS)}
    arrivals, sensed = {}, {}
    for edge, (start, stop) in windows.items():
        rising = edge == "rise"
        origin = crossing(times, waves["v(source)"], half, rising, start, stop)
        for stage in chain.stages:
            values = waves[f"v({stage.node})"]
            goes_up = rising != stage.inverted
            settled(times, values, start, not goes_up)
            settled(times, values, stop, goes_up)
            when = crossing(times, values, half, goes_up, start, stop)
            arrivals[edge, stage.node] = (when - origin) * 1e3

        # Take the charge into the sensed pin up to its driver's 50 % point and over the whole edge, in fC
        if chain.sensed:
            node = sensed_node(chain)
            stage = next(item for item in chain.stages if item.node == node)
            goes_up = rising != stage.inverted
            values = waves[f"v({node})"]
            microamps = [value * MICRO for value in waves[f"i({sense_source(chain)})"]]
            middle = crossing(times, values, half, goes_up, start, stop)
            swing = value_at(times, values, middle) - value_at(times, values, start)
            early = charge(times, microamps, start, middle)
            whole = charge(times, microamps, start, stop)
            sensed[edge] = {"early_fc": early, "whole_fc": whole,
                            "effective_ff": early / swing,
                            "whole_ff": whole / (value_at(times, values, stop) - value_at(times, values, start))}
    return Figures(arrivals, sensed)


def run_chain(chain, netlists, folder):
    start = time.monotonic()
    run_deck(spice_deck(chain, netlists), folder)
    path = folder / "waves.txt"
    assert path.is_file(), f"ngspice wrote no waveforms for {chain.name}"
    figures = measure_chain(chain, read_waves(path.read_text()))
    report(f"ran ngspice on {chain.name} in {time.monotonic() - start:.1f} s")
    return figures


# Fixtures

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Build the chain's cells and extract them into a folder of this module's own."""
    start = time.monotonic()
    paths = built_and_extracted((INV, MUX2, EINVP), tmp_path_factory, "paths")
    report(f"built and extracted inv_1, mux2_1, einvp_1 in {time.monotonic() - start:.1f} s")
    return paths


@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    """ngspice figures of every chain, one thread each, side by side."""
    folder = tmp_path_factory.mktemp("paths_ngspice")
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        futures = {chain.name: pool.submit(run_chain, chain, netlists, folder / chain.name) for chain in CHAINS}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """OpenSTA paths of every chain on the committed Liberty."""
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    folder = tmp_path_factory.mktemp("paths_sta")
    return {chain.name: run_sta(chain, LIBERTY, folder / chain.name) for chain in CHAINS}


def stage_rows(chain, paths, figures):
    """Chain, edge, stage, OpenSTA and ngspice arrival in ps, and the error, for every stage."""
    rows = []
    for edge in EDGES:
        pins, _ = paths[edge]
        for stage in chain.stages:
            assert stage.pin in pins, f"the OpenSTA path of {chain.name} does not pass {stage.pin}"
            sta_edge, arrival = pins[stage.pin]
            expected = edge if not stage.inverted else ("fall" if edge == "rise" else "rise")
            assert sta_edge == expected, f"OpenSTA has {stage.pin} {sta_edge} on the {edge} path, not {expected}"
            sta_ps = arrival * 1e3
            spice_ps = figures.arrivals[edge, stage.node]
            rows.append((chain.name, edge, stage.label, sta_ps, spice_ps, sta_ps / spice_ps - 1))
    return rows


def path_error(paths, figures, chain, edge):
    _, arrival = paths[edge]
    spice_ps = figures.arrivals[edge, chain.sink]
    return arrival * 1e3, spice_ps, arrival * 1e3 / spice_ps - 1


# Path delay

MISSES = {
    "mux2_1_fanout_4": "listed miss gap:paths:mux2_1_fanout_4: OpenSTA reads the source rise path 12.6 % slow, "
                       "because the four A0 inputs take much of their charge after the driver's 50 % point",
}


def path_marks(name):
    if name not in MISSES:
        return ()
    return (pytest.mark.miss, pytest.mark.xfail(reason=MISSES[name], strict=False, raises=AssertionError))


@pytest.mark.parametrize("name", [pytest.param(name, marks=path_marks(name)) for name in CHAIN_NAMES])
def test_path_delay_matches_ngspice(name, timed, simulated):
    chain = chain_named(name)
    failed = []
    for edge in EDGES:
        sta_ps, spice_ps, error = path_error(timed[name], simulated[name], chain, edge)
        report(f"{name} source {edge} to {chain.sink}: OpenSTA {sta_ps:.1f} ps, ngspice {spice_ps:.1f} ps, "
               f"{error:+.1%}")
        if abs(error) > PATH_TOLERANCE:
            failed.append(f"{edge} {error:+.1%}")
    assert not failed, f"{name} is outside {PATH_TOLERANCE:.0%}: {', '.join(failed)}"


def plain_load_copy(text):
    """The Liberty with the load index of einvp_1's Z tables set to the external loads alone."""
    plain = ", ".join(liberty.number(load) for load in decks.LOADS_PF)
    start = text.find(f"cell ({EINVP}) {{")
    assert start >= 0, f"the Liberty has no cell {EINVP}"
    cell_end = closing_brace(text, text.index("{", start))
    pin = text.find("pin (Z) {", start, cell_end)
    assert pin >= 0, f"{EINVP} has no pin Z"
    pin_end = closing_brace(text, text.index("{", pin))
    body, count = re.subn(r'index_2 \("[^"]*"\)', f'index_2 ("{plain}")', text[pin:pin_end])
    assert count > 0, f"{EINVP} Z has no tables"
    return text[:pin] + body + text[pin_end:]


def closing_brace(text, opening):
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise AssertionError("the Liberty ends inside a group")


def test_double_count_fails_the_tolerance(simulated, tmp_path):
    copy = tmp_path / "plain_loads.lib"
    copy.write_text(plain_load_copy(LIBERTY.read_text()))
    chain = chain_named("einvp_1")
    paths = run_sta(chain, copy, tmp_path / "sta")
    for edge in EDGES:
        sta_ps, spice_ps, error = path_error(paths, simulated[chain.name], chain, edge)
        report(f"einvp_1 with Z indexed by the external load alone, source {edge}: OpenSTA {sta_ps:.1f} ps, "
               f"ngspice {spice_ps:.1f} ps, {error:+.1%}")
        assert error > PATH_TOLERANCE


# Stage arrivals and the transmission-gate input

@pytest.fixture(scope="module")
def pin_capacitance():
    library = liberty.read(LIBERTY.read_text())
    cells = library.find("cell", MUX2)
    assert len(cells) == 1, f"the Liberty holds {len(cells)} cells named {MUX2}"
    pins = cells[0].find("pin", "A0")
    assert len(pins) == 1, f"{MUX2} has {len(pins)} pins named A0"
    return float(pins[0].attributes["capacitance"]) * 1e3


def test_stage_arrivals(timed, simulated):
    rows, driving = [], []
    for chain in CHAINS:
        found = stage_rows(chain, timed[chain.name], simulated[chain.name])
        rows += found
        if chain.sensed:
            label = next(stage.label for stage in chain.stages if stage.node == sensed_node(chain))
            driving += [row for row in found if row[2] == label]
    report("chain | edge | stage | OpenSTA ps | ngspice ps | error")
    for name, edge, label, sta_ps, spice_ps, error in rows:
        report(f"{name} | source {edge} | {label} | {sta_ps:.1f} | {spice_ps:.1f} | {error:+.1%}")
    assert len(rows) == 2 * sum(len(chain.stages) for chain in CHAINS)

    # Check that OpenSTA reads every driver of an A0 input slow by more than the path tolerance
    assert len(driving) == 2 * sum(1 for chain in CHAINS if chain.sensed)
    for name, edge, label, sta_ps, spice_ps, error in driving:
        assert error > PATH_TOLERANCE, f"{name} {label} on the source {edge} is {error:+.1%}"


# Read the whole edge's charge back as the Liberty's A0 capacitance to 3 %, which shows the
# sense source sits in the A0 branch and not in the driver's own
CHARGE_TOLERANCE = 0.03


def test_transmission_gate_input_charges_late(simulated, pin_capacitance):
    checked = 0
    for chain in CHAINS:
        if not chain.sensed:
            continue
        for edge in EDGES:
            figures = simulated[chain.name].sensed[edge]
            report(f"{chain.name} {'.'.join(chain.sensed)} source {edge}: {figures['early_fc']:+.2f} fC by the "
                   f"driver's 50 % point, {figures['effective_ff']:.2f} fF effective "
                   f"({figures['effective_ff'] / pin_capacitance:.0%} of the Liberty's {pin_capacitance:.2f} fF); "
                   f"{figures['whole_fc']:+.2f} fC over the edge, {figures['whole_ff']:.2f} fF")
            assert figures["whole_ff"] == pytest.approx(pin_capacitance, rel=CHARGE_TOLERANCE)
            assert 0 < figures["effective_ff"] < pin_capacitance * (1 - CHARGE_TOLERANCE)
            checked += 1
    assert checked == 4


# Waveform reader

def waves_text(rows, header="time v(a) i(vsense)"):
    return "\n".join([header, *(" ".join(f"{value:g}" for value in row) for row in rows)]) + "\n"


def test_waves_read_by_column():
    waves = read_waves(waves_text([(0, 0, 1e-6), (1e-9, 0.9, 2e-6), (2e-9, 1.8, 0)]))
    assert waves["time"] == [0, 1e-9, 2e-9]
    assert waves["v(a)"] == [0, 0.9, 1.8]
    assert waves["i(vsense)"] == [1e-6, 2e-6, 0]


@pytest.mark.parametrize("text, message", [
    (waves_text([(0, 0, 0), (1e-9, 0.9, 0)]).replace("0.9", "0.9x"), "garbled"),
    (waves_text([(0, 0, 0), (1e-9, 0.9, 0)]).replace("0.9 0", "0.9"), "columns"),
    (waves_text([(0, 0, 0), (1e-9, 0.9, 0), (1e-9, 1.8, 0)]), "does not increase"),
    (waves_text([(0, 0, 0), (2e-9, 0.9, 0), (1e-9, 1.8, 0)]), "does not increase"),
    (waves_text([(0, 0, 0), (1e-9, 0.9, 0)], header="v(a) time i(vsense)"), "time column"),
    (waves_text([(0, 0, 0), (1e-9, 0.9, 0)], header="time v(a) v(a)"), "time column"),
    (waves_text([(0, 0, 0)]), "fewer than two"),
    ("", "fewer than two"),
])
def test_waves_refuse_bad_files(text, message):
    with pytest.raises(MeasureError, match=message):
        read_waves(text)


# Crossing finder

RAMP_TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP_UP = [0.0, 0.0, 1.8, 1.8, 1.8]
PULSE = [0.0, 1.8, 0.0, 1.8, 1.8]


def test_crossing_interpolates_both_directions():
    assert crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 0.0, 4.0) == pytest.approx(1.5)
    assert crossing(RAMP_TIMES, RAMP_UP, 0.45, True, 0.0, 4.0) == pytest.approx(1.25)
    falling = [VDD - value for value in RAMP_UP]
    assert crossing(RAMP_TIMES, falling, 0.9, False, 0.0, 4.0) == pytest.approx(1.5)


def test_crossing_refuses_the_wrong_direction():
    with pytest.raises(MeasureError, match="rising"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, False, 0.0, 4.0)
    with pytest.raises(MeasureError, match="falling"):
        crossing(RAMP_TIMES, [VDD - value for value in RAMP_UP], 0.9, True, 0.0, 4.0)


def test_crossing_refuses_none_and_two():
    with pytest.raises(MeasureError, match="0 times"):
        crossing(RAMP_TIMES, RAMP_UP, 1.9, True, 0.0, 4.0)
    with pytest.raises(MeasureError, match="3 times"):
        crossing(RAMP_TIMES, PULSE, 0.9, True, 0.0, 4.0)

    # Count only the crossings between whole samples of the window, so a later pulse does not count
    assert crossing(RAMP_TIMES, PULSE, 0.9, True, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="2 times"):
        crossing(RAMP_TIMES, PULSE, 0.9, True, 0.0, 2.0)


def test_crossing_window_limits():
    assert crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 1.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="0 times"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 1.0, 1.999)
    with pytest.raises(MeasureError, match="0 times"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 1.001, 2.0)
    with pytest.raises(MeasureError, match="outside"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, True, -0.001, 4.0)
    with pytest.raises(MeasureError, match="outside"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 0.0, 4.001)
    with pytest.raises(MeasureError, match="empty"):
        crossing(RAMP_TIMES, RAMP_UP, 0.9, True, 2.0, 2.0)


# Charge, values and settling

def test_charge_integrates_between_samples():
    assert charge(RAMP_TIMES, RAMP_UP, 0.0, 4.0) == pytest.approx(0.9 + 2 * 1.8)
    assert charge(RAMP_TIMES, RAMP_UP, 1.0, 1.5) == pytest.approx(0.5 * 0.9 / 2)
    assert charge(RAMP_TIMES, [-value for value in RAMP_UP], 1.5, 3.5) == pytest.approx(-(0.5 * 1.35 + 1.5 * 1.8))


def test_charge_refuses_a_window_outside_the_waveform():
    with pytest.raises(MeasureError, match="outside"):
        charge(RAMP_TIMES, RAMP_UP, -0.5, 1.0)
    with pytest.raises(MeasureError, match="outside"):
        charge(RAMP_TIMES, RAMP_UP, 3.0, 4.5)
    with pytest.raises(MeasureError, match="empty"):
        charge(RAMP_TIMES, RAMP_UP, 3.0, 2.0)


def test_value_at_refuses_a_time_outside():
    assert value_at(RAMP_TIMES, RAMP_UP, 1.25) == pytest.approx(0.45)
    with pytest.raises(MeasureError, match="outside"):
        value_at(RAMP_TIMES, RAMP_UP, 4.5)
    with pytest.raises(MeasureError, match="outside"):
        value_at(RAMP_TIMES, RAMP_UP, -0.5)


@pytest.mark.parametrize("high", [False, True])
def test_settled_limit(high):
    times = [0.0, 1.0]
    margin = SETTLED_SHARE * VDD
    for inside in (0.99 * margin, -0.99 * margin):
        level = (VDD - abs(inside)) if high else abs(inside)
        settled(times, [level, level], 0.5, high)
    level = (VDD - 1.01 * margin) if high else 1.01 * margin
    with pytest.raises(MeasureError, match="not settled"):
        settled(times, [level, level], 0.5, high)
    with pytest.raises(MeasureError, match="not settled"):
        settled(times, [VDD - level, VDD - level], 0.5, high)


# OpenSTA report reader

SAMPLE = (Path(__file__).parent / "cases" / "paths" / "report_checks.txt").read_text()


def test_report_reads_both_paths():
    paths = read_sta_output(SAMPLE)
    pins, arrival = paths["rise"]
    assert arrival == pytest.approx(0.32734)
    assert pins["inverter/Y"] == ("fall", pytest.approx(0.0741))
    assert pins["mux/A0"] == ("fall", pytest.approx(0.0741))
    assert pins["sink"] == ("fall", pytest.approx(0.32734))
    pins, arrival = paths["fall"]
    assert arrival == pytest.approx(0.43747)
    assert pins["inverter/Y"] == ("rise", pytest.approx(0.12504))


def first(text, old, new):
    assert old in text, f"the sample holds no {old!r}"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (("0.07410    0.07410 v inverter/Y", "0.07410    0.07x10 v inverter/Y"), "unread line"),
    (("0.07410    0.07410 v inverter/Y", "0.07410    0.07410 inverter/Y"), "unread line"),
    (("0.07410    0.07410 v inverter/Y", "0.07410    0.07510 v inverter/Y"), "sum of the path"),
    (("0.25324    0.32734 v mux/X", "0.25324    0.32737 v mux/X"), "sum of the path"),
    (("              0.32734   data arrival time\n", ""), "no data arrival time"),
    (("0.32734   data arrival time", "0.32744   data arrival time"), "not the last pin"),
    (("   0.00000    0.00000 ^ input external delay\n", ""), "unread line"),
    (("Startpoint: source (input port)\n", ""), "no startpoint"),
    (("   0.00000    0.32734 v sink (out)\n",
      "   0.00000    0.32734 v sink (out)\n   0.00000    0.32734 v sink (out)\n"), "twice"),
    (("              0.32734   data arrival time\n",
      "              0.32734   data arrival time\n   0.00000    0.32734 v sink2 (out)\n"), "after the data arrival"),
])
def test_report_refuses_a_garbled_path(change, message):
    with pytest.raises(MeasureError, match=message):
        read_sta_output(first(SAMPLE, *change))


def test_report_refuses_a_missing_path():
    fall = SAMPLE.index("== path fall")
    with pytest.raises(MeasureError, match="not"):
        read_sta_output(SAMPLE[:fall] + "== done\n")
    with pytest.raises(MeasureError, match="twice"):
        read_sta_output(SAMPLE.replace("== path fall", "== path rise"))
    no_paths = SAMPLE[:fall] + "== path fall\nNo paths found.\n\n== done\n"
    with pytest.raises(MeasureError, match="no table"):
        read_sta_output(no_paths)


@pytest.mark.parametrize("change, message", [
    (("== done", ""), "end of its script"),
    (("== path rise\n", "Warning: chain.v line 4, module calm_sc12t__mux2_1 not found.\n== path rise\n"),
     "Warning"),
    (("== path fall\n", "== path fall\nError: unknown port sink.\n"), "Error"),
    (("== path rise\n", "read 1 Liberty\n== path rise\n"), "before the first path"),
])
def test_report_refuses_an_unfinished_run(change, message):
    with pytest.raises(MeasureError, match=message):
        read_sta_output(first(SAMPLE, *change))


# Liberty copy with the plain load index

SHIFTED = ", ".join(liberty.number(load + 0.0031) for load in decks.LOADS_PF)
PLAIN = ", ".join(liberty.number(load) for load in decks.LOADS_PF)


def small_liberty(z_index=SHIFTED):
    z_line = f'\n          index_2 ("{z_index}");' if z_index else ""
    return f"""library (small) {{
  cell ({EINVP}) {{
    pin (A) {{
      internal_power () {{
        rise_power ("energy_7") {{
          index_2 ("{SHIFTED}");
        }}
      }}
    }}
    pin (Z) {{
      timing () {{
        cell_rise ("delay_7x7") {{{z_line}
        }}
        cell_fall ("delay_7x7") {{{z_line}
        }}
      }}
    }}
  }}
  cell ({MUX2}) {{
    pin (Z) {{
      timing () {{
        cell_rise ("delay_7x7") {{
          index_2 ("{SHIFTED}");
        }}
      }}
    }}
  }}
}}
"""


def test_plain_load_copy_resets_only_einvp_z():
    copy = plain_load_copy(small_liberty())
    einvp = copy[copy.index(f"cell ({EINVP})"):copy.index(f"cell ({MUX2})")]
    z_pin = einvp[einvp.index("pin (Z)"):]
    assert z_pin.count(f'index_2 ("{PLAIN}")') == 2
    assert einvp.count(f'index_2 ("{SHIFTED}")') == 1
    assert copy[copy.index(f"cell ({MUX2})"):].count(f'index_2 ("{SHIFTED}")') == 1


def test_plain_load_copy_refuses_a_liberty_without_the_tables():
    with pytest.raises(AssertionError, match="no cell"):
        plain_load_copy(small_liberty().replace(EINVP, "calm_sc12t__nokit_1"))
    with pytest.raises(AssertionError, match="no pin Z"):
        plain_load_copy(small_liberty().replace("pin (Z)", "pin (Y)", 1))
    with pytest.raises(AssertionError, match="no tables"):
        plain_load_copy(small_liberty(z_index=None))
    text = small_liberty()
    with pytest.raises(AssertionError, match="ends inside"):
        plain_load_copy(text[:text.index("cell_fall")])
