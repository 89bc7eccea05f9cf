"""Characterisation against independent benches"""

import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from calm.char import decks, leak, liberty, measure, run
from calm.pdk import spice_lib
from calm.spice import run_deck
from conftest import built_and_extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
LIBERTY = ROOT / "lib" / "calm_sc12t__tt_025C_1v80.lib"
EINVP = "calm_sc12t__einvp_1"
MUX2 = "calm_sc12t__mux2_1"
INV = "calm_sc12t__inv_1"
CONB = "calm_sc12t__conb_1"
HOT = "tt_125C_1v80"
VDD = 1.8
POINT = (3, 3)
EDGE_NS = 0.2
STOP_NS = 2.0
PICO = 1e12
NANO = 1e9

DELAY_TOLERANCE = 0.02
LEAKAGE_TOLERANCE = 0.01
# The Liberty figure is the larger of the rise and fall charges on a 0.1 ns ramp, in
# which the stack nodes behind Z lag the swing, so it reads a few % above the mean of
# the small-signal capacitance over the same swing
CAPACITANCE_TOLERANCE = 0.10


def report(message):
    print(f"char compare: {message}", flush=True)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Build every logic cell and extract it into a folder of this module's own."""
    start = time.monotonic()
    paths = built_and_extracted((INV, MUX2, EINVP, CONB), tmp_path_factory, "compare")
    report(f"built and extracted inv_1, mux2_1, einvp_1, conb_1 in {time.monotonic() - start:.1f} s")
    return paths


def case(name, **values):
    """A hand-written deck with its @NAME@ fields filled in."""
    text = (CASES / name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    assert not left, f"{name}: no value for {', '.join(left)}"
    return text


def simulate(name, folder, netlist=None, **values):
    start = time.monotonic()
    if netlist is not None:
        values["NETLIST"] = netlist
    results = run_deck(case(name, SPICE_LIB=spice_lib(), **values), folder)
    report(f"ran {name} in {time.monotonic() - start:.1f} s")
    return results


def figure(results, name):
    assert name in results, f"ngspice printed no '{name}'"
    return results[name]


def delivered(results, sources):
    """Power delivered by each named source at its voltage, -V I."""
    return {source: -volts * figure(results, f"i({source})") for source, volts in sources.items()}


def relative_gap(first, second):
    return abs(first - second) / min(abs(first), abs(second))


# Liberty

@pytest.fixture(scope="module")
def library():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    return liberty.read(LIBERTY.read_text())


@pytest.fixture(scope="module")
def output_pin(library):
    cells = library.find("cell", EINVP)
    assert len(cells) == 1, f"the Liberty holds {len(cells)} cells named {EINVP}"
    pins = cells[0].find("pin", "Z")
    assert len(pins) == 1, f"{EINVP} has {len(pins)} pins named Z"
    return pins[0]


def numbers(text):
    return [float(item) for item in text.split(",")]


def table_point(pin, kind, table, related="TE"):
    """The value of one timing table at POINT, checked to lie at the bench's slew and load."""
    groups = [group for group in pin.find("timing")
              if group.attributes.get("timing_type") == kind and group.attributes.get("related_pin") == related]
    assert len(groups) == 1, f"{EINVP} Z has {len(groups)} {kind} groups from {related}"
    found = groups[0].find(table)
    assert len(found) == 1, f"{kind} has {len(found)} {table} tables"
    row, column = POINT
    slew, load = numbers(found[0].complex["index_1"][0][0]), numbers(found[0].complex["index_2"][0][0])
    assert slew[row] == pytest.approx(decks.SLEWS_NS[row], rel=1e-5)

    # Take off Z's own capacitance, which a three-state output's load index holds
    own = float(pin.attributes["capacitance"])
    assert load[column] - own == pytest.approx(decks.LOADS_PF[column], rel=1e-5)
    return liberty.values(found[0])[row][column]


def point_values():
    """Slew, full ramp and load at POINT; a straight ramp spans its 20-80 % slew over 0.6 of it."""
    row, column = POINT
    slew = decks.SLEWS_NS[row]
    return slew, slew / 0.6, decks.LOADS_PF[column]


# Disable delay

def test_disable_delay_matches_liberty(netlists, output_pin, tmp_path):
    slew, ramp, load = point_values()
    results = simulate("einvp_disable.spice", tmp_path / "disable", netlists[EINVP], EDGE_NS=EDGE_NS,
                       EDGE_END_NS=f"{EDGE_NS + ramp:.6g}", LOAD_PF=load, STOP_NS=STOP_NS)
    ours = {"cell_rise": figure(results, "off_from_low") * NANO,
            "cell_fall": figure(results, "off_from_high") * NANO}

    # Compare each edge with its table
    for table, value in ours.items():
        listed = table_point(output_pin, "three_state_disable", table)
        report(f"disable {table} at slew {slew} ns, load {load} pF: bench {value:.5f} ns, "
               f"Liberty {listed:.5f} ns")
        assert value == pytest.approx(listed, rel=DELAY_TOLERANCE)

    # Check that a swap of the edges would show
    gap = relative_gap(ours["cell_rise"], ours["cell_fall"])
    report(f"disable rise and fall differ by {gap:.0%}")
    assert gap > 10 * DELAY_TOLERANCE


# Drive from A, which signoff's arcs loads at the index itself

def test_drive_tables_match_at_the_external_load(netlists, output_pin, tmp_path):
    slew, ramp, load = point_values()
    results = simulate("einvp_drive.spice", tmp_path / "drive", netlists[EINVP], EDGE_NS=EDGE_NS,
                       EDGE_END_NS=f"{EDGE_NS + ramp:.6g}", LOAD_PF=load, STOP_NS=STOP_NS)
    ours = {"cell_rise": figure(results, "delay_rise"), "cell_fall": figure(results, "delay_fall"),
            "rise_transition": figure(results, "slew_rise"), "fall_transition": figure(results, "slew_fall")}
    for table, value in ours.items():
        listed = table_point(output_pin, "combinational", table, related="A")
        report(f"A to Z {table} at slew {slew} ns, {load} pF on Z: bench {value * NANO:.5f} ns, "
               f"Liberty {listed:.5f} ns")
        assert value * NANO == pytest.approx(listed, rel=DELAY_TOLERANCE)


# Three-state output capacitance

def test_output_capacitance_matches_liberty(netlists, output_pin, tmp_path):
    results = simulate("einvp_output_capacitance.spice", tmp_path / "capacitance", netlists[EINVP])
    means = {level: figure(results, f"mean_{level}") * PICO for level in ("low", "high")}
    listed = float(output_pin.attributes["capacitance"])
    report(f"Z capacitance: swing-averaged small-signal {means['low']:.5f} pF (A low), "
           f"{means['high']:.5f} pF (A high); Liberty {listed:.5f} pF")
    assert max(means.values()) == pytest.approx(listed, rel=CAPACITANCE_TOLERANCE)

    # Check that the other A level would fall outside the tolerance
    smaller = min(means.values())
    report(f"Z capacitance at the other A level is {relative_gap(smaller, listed):.0%} from the Liberty")
    assert smaller != pytest.approx(listed, rel=CAPACITANCE_TOLERANCE)


# Disabled-state leakage at 125 C

DISABLED = ({"A": 0, "TE": 0}, {"A": 1, "TE": 0})
HOLDS = {"at0": 0.0, "at1": VDD}
COPY_NAMES = {"floating": "floating", "at0": "held at 0 V", "at1": "held at 1.8 V"}


def einvp_sources(level, copy):
    sources = {f"vpwr_{level}_{copy}": VDD, f"va_{level}_{copy}": VDD if level == "high" else 0.0,
               f"vte_{level}_{copy}": 0.0}
    if copy in HOLDS:
        sources[f"vz_{level}_{copy}"] = HOLDS[copy]
    return sources


@pytest.fixture(scope="module")
def hand_disabled(netlists, tmp_path_factory):
    """Supply-and-hold power of each disabled copy of the hand deck, by A level and copy, in pW."""
    results = simulate("einvp_disabled_leakage.spice", tmp_path_factory.mktemp("hand") / "run",
                       netlists[EINVP])
    powers = {}
    for level in ("low", "high"):
        for copy in ("floating", "at0", "at1"):
            power = delivered(results, einvp_sources(level, copy))
            powers[level, copy] = (power[f"vpwr_{level}_{copy}"] + power.get(f"vz_{level}_{copy}", 0.0)) * PICO
            report(f"hand bench einvp_1 A {level}, Z {COPY_NAMES[copy]}: {powers[level, copy]:.4f} pW")
    return powers


def code_leakage(short, netlist, wanted, folder):
    """calm's own leakage of the wanted states at 125 C, held outputs as calm char holds them."""
    corner = decks.corner(HOT)
    info = run.cell_info(short)
    copies_of = [copy for copy in run.held_copies(info, corner.vdd) if dict(copy[2]) in wanted]
    assert len(copies_of) >= len(wanted), f"{short}: calm holds fewer copies than states asked for"
    text, copies = decks.static_deck(info.name, info.ports, copies_of, [], None, corner, spice_lib(), netlist)
    start = time.monotonic()
    states = measure.state_leakage(run_deck(text, folder), copies, info.name)
    report(f"ran calm's {short} leakage bench at {HOT} in {time.monotonic() - start:.1f} s")
    return {tuple(sorted(dict(key[1]).items())): entry for key, entry in states.items()}


@pytest.fixture(scope="module")
def code_disabled(netlists, tmp_path_factory):
    return code_leakage("einvp_1", netlists[EINVP], DISABLED, tmp_path_factory.mktemp("code") / "run")


def key_of(state):
    return tuple(sorted(state.items()))


def test_disabled_leakage_takes_larger_hold(hand_disabled, code_disabled):
    entry = code_disabled[key_of({"A": 1, "TE": 0})]
    held = {copy: hand_disabled["high", copy] for copy in HOLDS}
    code = entry["cell"].value * PICO
    report(f"einvp_1 A=1 TE=0 at 125 C: hand {held['at0']:.4f} pW (Z at 0 V), {held['at1']:.4f} pW "
           f"(Z at 1.8 V); calm {code:.4f} pW from holds {entry['holds']}")
    assert entry["cell"].accepted, "calm's figure moves with gmin at 125 C"
    assert sorted(entry["holds"]) == [0.0, VDD]
    assert code == pytest.approx(max(held.values()), rel=LEAKAGE_TOLERANCE)

    # Check that the smaller hold would show
    assert relative_gap(held["at0"], held["at1"]) > 2 * LEAKAGE_TOLERANCE


def test_floating_output_leaks_less_than_held(hand_disabled, code_disabled):
    for state, level in zip(DISABLED, ("low", "high")):
        floating = hand_disabled[level, "floating"]
        hand_held = max(hand_disabled[level, copy] for copy in HOLDS)
        code = code_disabled[key_of(state)]["cell"].value * PICO
        report(f"einvp_1 A {level} TE=0 at 125 C: Z floating {floating:.4f} pW, held {hand_held:.4f} pW, "
               f"calm {code:.4f} pW")
        assert code == pytest.approx(hand_held, rel=LEAKAGE_TOLERANCE)
        assert code > floating * (1 + 2 * LEAKAGE_TOLERANCE)


# Leakage read back from the Liberty by its when string

# Read the committed Liberty, because the unit tests run before make char writes one under build/,
# and lib/ is what the library ships. After a change to a cell's netlist, run make views before
# this test can pass.

GMIN_VALUES = ("1e-15", "1e-16")
GMIN_SHIFT = 0.05
FLOOR_W = float(GMIN_VALUES[0]) * VDD ** 2
DECK_PORTS = {INV: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
              MUX2: ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"],
              EINVP: ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"],
              CONB: ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]}


def mux_when(a0, a1, s):
    return "&".join(pin if value else f"!{pin}" for pin, value in (("A0", a0), ("A1", a1), ("S", s)))


# Copies of the read-back deck for each cell and when string, with the voltage that holds the output
READ_BACK = {
    INV: {"!A": {"inv_0": None}, "A": {"inv_1": None}},
    MUX2: {mux_when(a0, a1, s): {f"mux_{a0}{a1}{s}": None}
           for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)},
    EINVP: {"!A&!TE": {"einvp_00_z0": 0.0, "einvp_00_z1": VDD}, "!A&TE": {"einvp_01": None},
            "A&!TE": {"einvp_10_z0": 0.0, "einvp_10_z1": VDD}, "A&TE": {"einvp_11": None}},
    CONB: {"": {"conb": None}},
}


def resolves(at_high_gmin, at_low_gmin):
    """Whether a figure lies above one gmin's power and moves by less than 5 % with gmin."""
    return (abs(at_high_gmin) >= FLOOR_W
            and abs(at_low_gmin - at_high_gmin) < GMIN_SHIFT * abs(at_high_gmin))


@pytest.fixture(scope="module")
def hand_states(netlists, tmp_path_factory):
    """Each state's written figure in W from the hand deck, whether it is accepted, and its two values."""
    for name, ports in DECK_PORTS.items():
        assert leak.kit_ports(netlists[name], name) == ports, f"{name} has other ports than the deck's"
    folder = tmp_path_factory.mktemp("read_back")
    runs = {gmin: simulate("leakage_read_back.spice", folder / f"gmin_{gmin}", GMIN=gmin,
                           INV_1=netlists[INV], MUX2_1=netlists[MUX2], EINVP_1=netlists[EINVP],
                           CONB_1=netlists[CONB])
            for gmin in GMIN_VALUES}

    # Take the larger hold at each gmin, as the Liberty does
    states = {}
    for cell, conditions in READ_BACK.items():
        for condition, copies in conditions.items():
            values, accepted = {gmin: [] for gmin in GMIN_VALUES}, True
            for copy, hold in copies.items():
                sources = {f"vpwr_{copy}": VDD}
                if hold is not None:
                    sources[f"vz_{copy}"] = hold
                pair = [sum(delivered(runs[gmin], sources).values()) for gmin in GMIN_VALUES]
                accepted = accepted and resolves(*pair)
                for gmin, value in zip(GMIN_VALUES, pair):
                    values[gmin].append(value)
            high, low = (max(values[gmin]) for gmin in GMIN_VALUES)
            accepted = accepted and resolves(high, low)
            written = high if accepted else max(abs(high), abs(low))
            states[cell, condition] = (written, accepted, (high, low))
            report(f"hand bench {cell} '{condition}': {written * PICO:.5g} pW, "
                   f"{'accepted' if accepted else 'a bound'}")
    return states


def written_leakage(library, cell):
    """The leakage_power values of one cell in W, by when string."""
    assert library.attributes.get("leakage_power_unit") == "1nW", "the Liberty's leakage unit is not 1nW"
    cells = library.find("cell", cell)
    assert len(cells) == 1, f"the Liberty holds {len(cells)} cells named {cell}"
    found = {}
    for group in cells[0].find("leakage_power"):
        condition = group.attributes.get("when", "")
        assert condition not in found, f"{cell} has two leakage_power groups when '{condition}'"
        found[condition] = float(group.attributes["value"]) / NANO
    return found


@pytest.mark.parametrize("cell", READ_BACK)
def test_leakage_reads_back_by_when(library, hand_states, cell):
    listed = written_leakage(library, cell)
    assert set(listed) == set(READ_BACK[cell]), f"{cell} has leakage_power groups for other states"
    for condition in READ_BACK[cell]:
        hand, accepted, pair = hand_states[cell, condition]
        report(f"{cell} '{condition}': Liberty {listed[condition] * PICO:.5g} pW, hand {hand * PICO:.5g} pW"
               f" ({'accepted' if accepted else 'a bound'})")

        # Compare a figure below one gmin's power only with that floor, since it is round-off
        if max(abs(value) for value in pair) < FLOOR_W:
            assert listed[condition] < FLOOR_W
        else:
            assert listed[condition] * PICO == pytest.approx(hand * PICO, rel=LEAKAGE_TOLERANCE, abs=0)


def test_disabled_states_differ_beyond_the_tolerance(hand_states):
    low, high = (hand_states[EINVP, condition][0] for condition in ("!A&!TE", "A&!TE"))
    gap = relative_gap(low, high)
    report(f"einvp_1 disabled: !A&!TE {low * PICO:.5g} pW, A&!TE {high * PICO:.5g} pW, {gap:.0%} apart")
    assert gap > 2 * LEAKAGE_TOLERANCE


# calm leak on a cell below what gmin resolves

def test_leak_prints_conb_as_bounds(netlists):
    start = time.monotonic()
    process = subprocess.run([sys.executable, "-m", "calm.cli", "leak", "conb_1"], cwd=ROOT,
                             capture_output=True, text=True, timeout=300)
    report(f"calm leak conb_1 in {time.monotonic() - start:.1f} s, exit {process.returncode}:\n"
           f"{process.stdout}{process.stderr}")
    assert process.returncode == 0
    lines = process.stdout.splitlines()
    assert len(lines) == 4, "calm leak printed other than a heading, one state, the worst states and a key"
    state, supply, total = lines[1].split()[:3]
    assert state == "-" and supply.startswith("<") and total.startswith("<")
    assert re.fullmatch(r"worst state: - at <\S+ pW; kit - at \S+ pW; "
                        r"(ratio <\S+|no ratio, because the kit's worst figure is a bound)", lines[2])
    assert lines[3].startswith("< marks an upper bound")


# Total leakage with input sources

def test_mux_total_leakage_counts_inputs(netlists, tmp_path):
    state = {"A0": 1, "A1": 0, "S": 1}
    results = simulate("mux2_leakage.spice", tmp_path / "hand", netlists[MUX2])
    power = delivered(results, {"vpwr": VDD, "va0": VDD, "va1": 0.0, "vs": VDD})
    supply = power["vpwr"] * PICO
    total = sum(power.values()) * PICO

    entry = code_leakage("mux2_1", netlists[MUX2], (state,), tmp_path / "code")[key_of(state)]
    report(f"mux2_1 A0=1 A1=0 S=1 at 125 C: hand supply {supply:.4f} pW, total {total:.4f} pW; "
           f"calm supply {entry['supply'].value * PICO:.4f} pW, total {entry['total'].value * PICO:.4f} pW")
    assert entry["supply"].accepted and entry["total"].accepted
    assert entry["supply"].value * PICO == pytest.approx(supply, rel=LEAKAGE_TOLERANCE)
    assert entry["total"].value * PICO == pytest.approx(total, rel=LEAKAGE_TOLERANCE)

    # Check that a swap of supply and total would show
    assert relative_gap(supply, total) > 5 * LEAKAGE_TOLERANCE


def test_corners_row_names_the_hot_figures(netlists, tmp_path):
    row = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
           if line.startswith("plan:char:corners ")]
    assert len(row) == 1, "signoff/pending has no single plan:char:corners row"
    found = re.search(r"A0&A1&!S draws ([\d.]+) pW from VPWR against ([\d.]+) pW in all", row[0])
    assert found, f"the corners row names no A0&A1&!S figures: {row[0]}"
    listed_supply, listed_total = (float(value) for value in found.groups())

    state = {"A0": 1, "A1": 1, "S": 0}
    entry = code_leakage("mux2_1", netlists[MUX2], (state,), tmp_path / "code")[key_of(state)]
    supply, total = entry["supply"].value * PICO, entry["total"].value * PICO
    report(f"mux2_1 A0&A1&!S at 125 C: supply {supply:.2f} pW, total {total:.2f} pW; "
           f"the corners row gives {listed_supply} and {listed_total} pW")
    assert supply == pytest.approx(listed_supply, rel=LEAKAGE_TOLERANCE)
    assert total == pytest.approx(listed_total, rel=LEAKAGE_TOLERANCE)


# Enable delay with Z held until the edge

def waveforms(path):
    assert path.is_file(), f"ngspice wrote no {path.name}"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(item) for item in line.split()] for line in lines[1:] if line.strip()]
    assert rows, f"{path.name} holds no samples"
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def arrival(times, volts, level, rising, after):
    """When a waveform last reaches level in the given direction after a time, else that time."""
    found = after
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = volts[index - 1], volts[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            found = times[index - 1] + share * (times[index] - times[index - 1])
    return found


def test_enable_delay_needs_held_output(netlists, output_pin, tmp_path):
    slew, ramp, load = point_values()
    folder = tmp_path / "enable"
    results = simulate("einvp_enable.spice", folder, netlists[EINVP], EDGE_NS=EDGE_NS,
                       EDGE_END_NS=f"{EDGE_NS + ramp:.6g}", OPEN_NS=EDGE_NS + 0.001, LOAD_PF=load,
                       STOP_NS=STOP_NS)
    waves = waveforms(folder / "enable.txt")
    times, half = waves["time"], VDD / 2
    edge = EDGE_NS / NANO
    te_mid = arrival(times, waves["v(te)"], half, True, 0.0)
    assert te_mid > edge, "TE never reached mid-swing"

    # Time Z to mid-swing from TE's, held and floating
    for table, name, rising in (("cell_rise", "rise", True), ("cell_fall", "fall", False)):
        delays = {}
        for copy in ("held", "floating"):
            reached = arrival(times, waves[f"v(z_{name}_{copy})"], half, rising, edge)
            delays[copy] = (reached - te_mid) * NANO
        start = figure(results, f"start_{name}_floating")
        listed = table_point(output_pin, "three_state_enable", table)
        report(f"enable {table} at slew {slew} ns, load {load} pF: held {delays['held']:.5f} ns, "
               f"floating from {start:.3f} V {delays['floating']:.5f} ns, Liberty {listed:.5f} ns")
        assert delays["held"] == pytest.approx(listed, rel=DELAY_TOLERANCE)

        # Check that a bench starting from the floating level would miss the Liberty figure
        assert delays["floating"] != pytest.approx(listed, rel=DELAY_TOLERANCE)

        # Time the held output's 20 % to 80 % slew
        wave = waves[f"v(z_{name}_held)"]
        low, high = (arrival(times, wave, share * VDD, rising, edge) for share in (0.2, 0.8))
        held_slew = abs(high - low) * NANO
        listed_slew = table_point(output_pin, "three_state_enable", f"{name}_transition")
        report(f"enable {name}_transition: held {held_slew:.5f} ns, Liberty {listed_slew:.5f} ns")
        assert held_slew == pytest.approx(listed_slew, rel=DELAY_TOLERANCE)


# Enable and disable energy

ENERGY_TOLERANCE = 0.03
WINDOW_NS = 5.0


def power_point(pin, related, condition, table):
    """The value of one internal_power table at POINT."""
    groups = [group for group in pin.find("internal_power")
              if group.attributes.get("related_pin") == related and group.attributes.get("when") == condition]
    assert len(groups) == 1, f"{EINVP} Z has {len(groups)} internal_power groups from {related} when {condition}"
    found = groups[0].find(table)
    assert len(found) == 1, f"internal_power has {len(found)} {table} tables"
    return liberty.values(found[0])[POINT[0]][POINT[1]]


def test_enable_and_disable_energy_match_liberty(netlists, output_pin, tmp_path):
    slew, ramp, load = point_values()
    second = EDGE_NS + ramp + WINDOW_NS
    stop = second + ramp + WINDOW_NS
    results = simulate("einvp_enable_energy.spice", tmp_path / "energy", netlists[EINVP], EDGE_NS=EDGE_NS,
                       EDGE_END_NS=f"{EDGE_NS + ramp:.6g}", OPEN_NS=EDGE_NS + 0.001, SECOND_NS=f"{second:.6g}",
                       SECOND_END_NS=f"{second + ramp:.6g}", LOAD_PF=load, STOP_NS=f"{stop:.6g}")
    assert figure(results, "on_level") == pytest.approx(VDD, abs=0.01), "Z did not reach VDD"

    # Take off the C V^2 of the load and of Z's own capacitance, which the tables count as load, from the
    # turn-on, whose supply charges both
    own = float(output_pin.attributes["capacitance"])
    turn_on = (-VDD * figure(results, "on_charge") - (load + own) / PICO * VDD * VDD) * PICO
    turn_off = -VDD * figure(results, "off_charge") * PICO
    listed_on = power_point(output_pin, "TE", "!A", "rise_power")
    listed_off = power_point(output_pin, "TE", "!A", "fall_power")
    report(f"TE energy when !A at slew {slew} ns, load {load} pF: turn-on {turn_on * 1e3:.3f} fJ "
           f"(Liberty {listed_on * 1e3:.3f} fJ), turn-off {turn_off * 1e3:.3f} fJ (Liberty {listed_off * 1e3:.3f} fJ)")
    assert turn_on == pytest.approx(listed_on, rel=ENERGY_TOLERANCE)
    assert turn_off == pytest.approx(listed_off, rel=ENERGY_TOLERANCE)

    # Check that a swap of the two would be caught
    assert relative_gap(turn_on, turn_off) > 2 * ENERGY_TOLERANCE
