"""Redrawn cells beside the kit"""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

from . import ROOT, CellError
from ..char import leak, liberty
from ..char.decks import BenchError
from ..char.liberty import LibertyError
from ..char.measure import MeasureError
from ..char.run import CONFIG, CharError, extract
from ..pdk import PdkError, kit_file
from ..spice import SpiceError
from ..template import SITE, full_name

COMMAND = "python -m calm.cells.figures"
ARCS = {"mux2_1": ("A0", "X", "A0 to X"), "einvp_1": ("A", "Z", "A to Z with TE high")}
TEMPERATURES_C = (25, 125)
SLEW_NS = 0.1
LOAD_PF = 0.010
LABELS = ("before", "after")
LIBERTY = "lib/calm_sc12t__tt_025C_1v80.lib"
KIT = "libs.ref/sky130_fd_sc_hd"
KIT_LEF = f"{KIT}/lef/sky130_fd_sc_hd.lef"
KIT_SITES = f"{KIT}/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_LIBERTY = f"{KIT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DATA = "calm/data"
PAGE = "doc/cell_figures.rst"
OWN_OUTPUTS = re.compile(r"calm/data/cell_figures_\w+\.toml|doc/cell_figures\.rst")

# Liberty areas are printed to 6 digits, and one site of either library is above 1.2 um2
AREA_TOLERANCE_UM2 = 1e-3

TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS_PF = {"pf": 1.0, "ff": 0.001}
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
DIFFUSION_KEYS = {"ad", "as", "pd", "ps", "w", "l"}
WORST = re.compile(r"worst state: (\S+) at (\S+) pW; kit (\S+) at (\S+) pW; ")
LEAKAGE = re.compile(r"<?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
LABEL = re.compile(r"[a-z][a-z0-9_]*")

FIGURES = {
    "cell": str, "sites": int, "area_um2": float, "size_source": str, "transistors": int,
    "diffusion_area_um2": float, "diffusion_perimeter_um": float, "netlist": str,
    "leakage_25C_pw": str, "worst_state_25C": str, "leakage_125C_pw": str, "worst_state_125C": str,
    "arc": str, "rise_ps": float, "fall_ps": float, "load_index_pf": float, "liberty": str,
}
RUN_KEYS = {"label": str, "commit": str, "changes": list, "runs": list, "slew_ns": float, "load_pf": float}

# Figures that depend on the kit's files alone, so that both runs must agree on them
KIT_FIXED = ("sites", "area_um2", "transistors", "diffusion_area_um2", "diffusion_perimeter_um",
             "rise_ps", "fall_ps", "load_index_pf")

ROWS = (
    ("Sites", "sites", "{}"),
    ("Area (um2)", "area_um2", "{:.4f}"),
    ("Transistors", "transistors", "{}"),
    ("Summed AD+AS (um2)", "diffusion_area_um2", "{:.4f}"),
    ("Summed PD+PS (um)", "diffusion_perimeter_um", "{:.3f}"),
    ("Worst-state leakage at 25 C (pW)", "leakage_25C_pw", "{}"),
    ("Worst-state leakage at 125 C (pW)", "leakage_125C_pw", "{}"),
    ("Rise delay, {arc} (ps)", "rise_ps", "{:.1f}"),
    ("Fall delay, {arc} (ps)", "fall_ps", "{:.1f}"),
)


class FigureError(ValueError):
    pass


def report(message):
    print(f"figures: {message}", flush=True)


# Sites and area

def _block(text, keyword, name, where):
    pattern = rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$"
    found = re.findall(pattern, text, re.M | re.S)
    if len(found) != 1:
        raise FigureError(f"{where}: {len(found)} {keyword} {name} blocks, not one")
    return found[0]


def _size(body, where):
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if len(found) != 1:
        raise FigureError(f"{where}: {len(found)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        raise FigureError(f"{where}: SIZE {' BY '.join(found[0])} is not a pair of numbers") from None
    if not (width > 0 and height > 0):
        raise FigureError(f"{where}: SIZE {width} BY {height} is not a size")
    return width, height


def sites_and_area(lef_text, macro, site_text, where="LEF"):
    """Width in sites and area in um2 of a macro, on the site its LEF names."""
    body = _block(lef_text, "MACRO", macro, where)
    width, height = _size(body, f"{where} {macro}")
    named = re.findall(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if len(named) != 1:
        raise FigureError(f"{where} {macro}: {len(named)} SITE lines, not one")
    site_width, site_height = _size(_block(site_text, "SITE", named[0], where), f"{where} site {named[0]}")
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(height - site_height) > 1e-6:
        raise FigureError(f"{where} {macro}: {width} x {height} um is not a row of {named[0]} sites "
                          f"({site_width} x {site_height} um)")
    return round(sites), width * height


def same_area(lef_area, liberty_area, name):
    """Refuse a Liberty written for another width of the cell."""
    if not abs(lef_area - liberty_area) <= AREA_TOLERANCE_UM2:
        raise FigureError(f"{name}: the Liberty gives {liberty_area} um2 and the LEF {lef_area:.4f} um2, so "
                          "the Liberty belongs to another layout: run make views")


# Drain and source diffusion

def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        else:
            lines.append((number, line))
    return lines


def diffusion_sums(text, name, where="netlist"):
    """Transistor count, summed AD+AS (um2) and summed PD+PS (um) of one extracted subcircuit."""
    count, area, perimeter = 0, 0.0, 0.0
    inside, seen = False, False
    for number, line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        place = f"{where} line {number}"

        # Open and close the subcircuit
        if head == ".subckt":
            if inside or seen or len(words) < 2 or words[1] != name:
                raise FigureError(f"{place}: unexpected '{line.strip()}'")
            inside = seen = True
            continue
        if head == ".ends":
            if not inside:
                raise FigureError(f"{place}: .ends outside {name}")
            inside = False
            continue
        if not inside:
            raise FigureError(f"{place}: '{line.strip()}' lies outside {name}")

        # Skip parasitic capacitors
        if head.startswith("c") and len(words) == 4:
            try:
                float(words[3])
                continue
            except ValueError:
                pass

        # Add one transistor's drain and source
        if head.startswith("x") and len(words) > 6 and TRANSISTOR.fullmatch(words[5]):
            pairs = [word.split("=", 1) for word in words[6:]]
            if any(len(pair) != 2 for pair in pairs) or {key.lower() for key, _ in pairs} != DIFFUSION_KEYS \
                    or len(pairs) != len(DIFFUSION_KEYS):
                raise FigureError(f"{place}: cannot read '{line.strip()}', which must give exactly "
                                  f"{', '.join(sorted(DIFFUSION_KEYS))}")
            try:
                values = {key.lower(): float(value) for key, value in pairs}
            except ValueError:
                raise FigureError(f"{place}: a value of '{line.strip()}' is not a number") from None
            if not all(math.isfinite(value) and value >= 0 for value in values.values()):
                raise FigureError(f"{place}: '{line.strip()}' holds a value that is no size")
            count += 1
            area += values["ad"] + values["as"]
            perimeter += values["pd"] + values["ps"]
            continue
        raise FigureError(f"{place}: cannot read '{line.strip()}'")
    if not seen or inside:
        raise FigureError(f"{where}: no whole subcircuit {name}")
    if not count:
        raise FigureError(f"{where}: {name} holds no transistor")
    return count, area, perimeter


# Liberty delay

def units(library, where):
    """ns per time unit and pF per capacitance unit of a library."""
    time_unit = library.attributes.get("time_unit", "").replace(" ", "").lower()
    if time_unit not in TIME_UNITS_NS:
        raise FigureError(f"{where}: time_unit '{time_unit}' is not one of {', '.join(TIME_UNITS_NS)}")
    load_unit = library.complex.get("capacitive_load_unit")
    try:
        (scale, unit), = load_unit
        load = float(scale) * LOAD_UNITS_PF[unit.lower()]
    except (TypeError, ValueError, KeyError):
        raise FigureError(f"{where}: cannot read capacitive_load_unit {load_unit}") from None
    return TIME_UNITS_NS[time_unit], load


def _interval(axis, point, label):
    if len(axis) < 2 or any(after <= before for before, after in zip(axis, axis[1:])):
        raise FigureError(f"{label} {axis} does not rise through two or more points")
    if not axis[0] <= point <= axis[-1]:
        raise FigureError(f"{point:g} lies outside {label} from {axis[0]:g} to {axis[-1]:g}")
    for index in range(len(axis) - 2, -1, -1):
        if axis[index] <= point:
            return index
    return 0


def bilinear(first, second, values, x, y):
    """A table's value at (x, y) from its four neighbours, as OpenSTA reads a 2-D table inside its indices."""
    row, column = _interval(first, x, "index_1"), _interval(second, y, "index_2")
    if len(values) != len(first) or any(len(line) != len(second) for line in values):
        raise FigureError(f"values are not {len(first)} x {len(second)}")
    dx = (x - first[row]) / (first[row + 1] - first[row])
    dy = (y - second[column]) / (second[column + 1] - second[column])
    return ((1 - dx) * (1 - dy) * values[row][column] + dx * (1 - dy) * values[row + 1][column]
            + (1 - dx) * dy * values[row][column + 1] + dx * dy * values[row + 1][column + 1])


def _numbers(group, name):
    rows = group.complex.get(name)
    if not rows or len(rows) != 1 or len(rows[0]) != 1:
        return None
    try:
        return [float(item) for item in rows[0][0].split(",")]
    except ValueError:
        raise FigureError(f"{group.kind} {name} holds a value that is not a number") from None


def lookup(library, table, slew, load, where):
    """One table at a slew and load in the library's own units, read by its template's variables."""
    templates = [group for group in library.find("lu_table_template") if group.names == table.names]
    if len(templates) != 1:
        raise FigureError(f"{where}: {table.kind} names template {table.names}, found {len(templates)} times")
    template = templates[0]
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if set(variables) != {SLEW, LOAD}:
        raise FigureError(f"{where}: template {template.names[0]} is indexed by {variables}, not slew and load")
    indices = []
    for name in ("index_1", "index_2"):
        found = _numbers(table, name) or _numbers(template, name)
        if found is None:
            raise FigureError(f"{where}: {table.kind} has no {name}")
        indices.append(found)
    point = {SLEW: slew, LOAD: load}
    try:
        return bilinear(*indices, liberty.values(table), point[variables[0]], point[variables[1]])
    except (FigureError, LibertyError) as error:
        raise FigureError(f"{where}: {table.kind}: {error}") from None


def arc_delays(library, cell_name, related, output, slew_ns=SLEW_NS, load_pf=LOAD_PF, where="Liberty"):
    """Rise and fall delay (ps) of one combinational arc and the load index it was read at (pF).

    A three-state output's tables are indexed by the whole load on its net,
    so the output pin's own capacitance is added to the external load.
    """
    ns, pf = units(library, where)
    cells = library.find("cell", cell_name)
    if len(cells) != 1:
        raise FigureError(f"{where}: {len(cells)} cells named {cell_name}")
    pins = cells[0].find("pin", output)
    if len(pins) != 1:
        raise FigureError(f"{where}: {cell_name} has {len(pins)} pins named {output}")
    pin = pins[0]
    arcs = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related
            and group.attributes.get("timing_type", "combinational") == "combinational"]
    if len(arcs) != 1:
        raise FigureError(f"{where}: {cell_name} has {len(arcs)} combinational arcs from {related} to {output}")

    # Add the pin's own capacitance on a three-state output
    index_pf = load_pf
    if "three_state" in pin.attributes:
        try:
            own = float(pin.attributes["capacitance"]) * pf
        except (KeyError, ValueError):
            raise FigureError(f"{where}: three-state pin {cell_name} {output} has no capacitance") from None
        if not (math.isfinite(own) and own > 0):
            raise FigureError(f"{where}: three-state pin {cell_name} {output} has capacitance {own}")
        index_pf += own

    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = arcs[0].find(kind)
        if len(tables) != 1:
            raise FigureError(f"{where}: {cell_name} {related} to {output} has {len(tables)} {kind} tables")
        value = lookup(library, tables[0], slew_ns / ns, index_pf / pf, f"{where} {cell_name} {related} to {output}")
        delays[kind] = value * ns * 1000
    return delays["cell_rise"], delays["cell_fall"], index_pf


def read_liberty(path):
    try:
        return liberty.read(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


# Leakage

def worst_leakage(lines):
    """Worst states and totals (pW, with < on a bound) of ours and the kit's, from calm leak's report."""
    found = [WORST.match(line) for line in lines if line.startswith("worst state:")]
    if len(found) != 1 or found[0] is None:
        raise FigureError(f"calm leak printed {len(found)} readable worst-state lines, not one")
    ours_state, ours, kit_state, kit = found[0].groups()
    for figure in (ours, kit):
        if not LEAKAGE.fullmatch(figure):
            raise FigureError(f"calm leak's worst figure '{figure}' is not a number of pW")
    return (ours_state, ours), (kit_state, kit)


def run_leak(short, temp_c):
    lines = []
    leak.leak(short, float(temp_c), report=lines.append)
    for line in lines:
        print(f"  {line}", flush=True)
    return worst_leakage(lines)


# Provenance

def git(*arguments):
    process = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if process.returncode != 0:
        raise FigureError(f"git {' '.join(arguments)} failed in {ROOT}: {process.stderr.strip()}")
    return process.stdout


def changes_of(status):
    """Lines of git status --porcelain other than this module's own outputs."""
    kept = []
    for line in status.splitlines():
        if not line.strip():
            continue
        path = line[3:].split(" -> ")[-1].strip('"')
        if not OWN_OUTPUTS.fullmatch(path):
            kept.append(line)
    return kept


def provenance():
    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit, changes_of(git("status", "--porcelain", "--untracked-files=all"))


def made_on(commit, changes):
    if not changes:
        return f"commit {commit}"
    paths = ", ".join(line[3:] for line in changes)
    return f"commit {commit} with uncommitted changes in {paths}"


# Collect

def step(text, started):
    report(f"{text} in {time.monotonic() - started:.1f} s")


def collect(label):
    """Build, extract, leak and look up both cells and their kit counterparts."""
    commit, changes = provenance()
    runs = []
    shorts = list(ARCS)

    # Draw both cells in this tree
    started = time.monotonic()
    built = subprocess.run([sys.executable, "-m", "calm.cli", "build", *shorts], cwd=ROOT,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise FigureError(f"calm build failed:\n{built.stdout}{built.stderr}")
    runs.append(f"calm build {' '.join(shorts)}")
    step(f"built {', '.join(shorts)}", started)

    # Extract ours and the kit's
    started = time.monotonic()
    names = {short: (full_name(short), leak.kit_name(short)) for short in shorts}
    everyone = [name for pair in names.values() for name in pair]
    netlists = extract(everyone)
    runs.append(f"signoff extract {CONFIG} {' '.join(everyone)}")
    step(f"extracted {', '.join(everyone)}", started)

    # Read sizes and Liberty
    ours_lef = ROOT / "build" / "views" / "lef"
    site_text = (ours_lef / f"{SITE}.lef").read_text()
    kit_lef, kit_sites = kit_file(KIT_LEF).read_text(), kit_file(KIT_SITES).read_text()
    started = time.monotonic()
    libraries = {"ours": read_liberty(ROOT / LIBERTY), "kit": read_liberty(kit_file(KIT_LIBERTY))}
    step("read both Liberty files", started)

    cells = {}
    for short, (ours, kit) in names.items():
        related, output, arc = ARCS[short]
        entries = {}

        # Size, diffuse and time each side from its own files
        for side, name in (("ours", ours), ("kit", kit)):
            if side == "ours":
                lef_path = ours_lef / f"{name}.lef"
                sites, area = sites_and_area(lef_path.read_text(), name, site_text, str(lef_path))
                size_source = str(lef_path.relative_to(ROOT))
                liberty_source = LIBERTY
            else:
                sites, area = sites_and_area(kit_lef, name, kit_sites, KIT_LEF)
                size_source = f"$PDK_ROOT/sky130A/{KIT_LEF}"
                liberty_source = f"$PDK_ROOT/sky130A/{KIT_LIBERTY}"
            library = libraries[side]
            listed = library.find("cell", name)
            if len(listed) != 1 or "area" not in listed[0].attributes:
                raise FigureError(f"{liberty_source}: no single cell {name} with an area")
            same_area(area, float(listed[0].attributes["area"]), name)
            count, diffusion_area, diffusion_perimeter = diffusion_sums(
                Path(netlists[name]).read_text(), name, str(netlists[name]))
            rise, fall, index = arc_delays(library, name, related, output, where=liberty_source)
            entries[side] = {
                "cell": name, "sites": sites, "area_um2": area, "size_source": size_source,
                "transistors": count, "diffusion_area_um2": diffusion_area,
                "diffusion_perimeter_um": diffusion_perimeter,
                "netlist": str(Path(netlists[name]).resolve().relative_to(ROOT)),
                "arc": arc, "rise_ps": rise, "fall_ps": fall, "load_index_pf": index,
                "liberty": liberty_source,
            }
            report(f"{name}: {sites} sites, {area:.4f} um2, AD+AS {diffusion_area:.4f} um2, "
                   f"PD+PS {diffusion_perimeter:.3f} um, rise {rise:.1f} ps, fall {fall:.1f} ps")

        # Run calm leak at each temperature
        for temp_c in TEMPERATURES_C:
            started = time.monotonic()
            worst = run_leak(short, temp_c)
            runs.append(f"calm leak {short} --temp {temp_c}")
            step(f"calm leak {short} --temp {temp_c}", started)
            for side, (state, figure) in zip(("ours", "kit"), worst):
                entries[side][f"leakage_{temp_c}C_pw"] = figure
                entries[side][f"worst_state_{temp_c}C"] = state
        cells[short] = entries

    runs.append(f"Liberty at {SLEW_NS:g} ns and {LOAD_PF * 1000:g} fF: {LIBERTY}, $PDK_ROOT/sky130A/{KIT_LIBERTY}")
    return {"label": label, "commit": commit, "changes": changes, "runs": runs,
            "slew_ns": SLEW_NS, "load_pf": LOAD_PF, "cells": cells}


# TOML

def _value(value):
    if isinstance(value, bool):
        raise FigureError(f"no TOML form for {value!r}")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise FigureError(f"{value} is no figure")
        return repr(float(f"{value:.7g}"))
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise FigureError(f"no TOML form for {value!r}")


def toml_text(figures):
    label = figures["label"]
    lines = [f"# Generated by {COMMAND} --label {label}, rerun it instead of editing this file",
             f"# Made on the layout of {made_on(figures['commit'], figures['changes'])}",
             "# Runs:", *(f"#   {run}" for run in figures["runs"])]
    lines += [f"{key} = {_value(figures[key])}" for key in RUN_KEYS]
    for short, entries in figures["cells"].items():
        for side in ("ours", "kit"):
            lines += ["", f"[{short}.{side}]"]
            lines += [f"{key} = {_value(entries[side][key])}" for key in FIGURES]
    return "\n".join(lines) + "\n"


def _checked(table, keys, where):
    missing = [key for key in keys if key not in table]
    if missing:
        raise FigureError(f"{where}: no {', '.join(missing)}")
    for key, kind in keys.items():
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise FigureError(f"{where}: {key} = {value!r} is not a {kind.__name__}")
        if kind is float and not math.isfinite(value):
            raise FigureError(f"{where}: {key} = {value!r} is no figure")


def read_figures(path):
    """One run's figures, refusing a missing, garbled or incomplete file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FigureError(f"{path} is missing: run {COMMAND} --label {path.stem.rsplit('_', 1)[-1]}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"{path} cannot be read: {error}") from None
    _checked(data, RUN_KEYS, str(path))
    for short in ARCS:
        if not isinstance(data.get(short), dict):
            raise FigureError(f"{path}: no [{short}] tables")
        for side in ("ours", "kit"):
            entry = data[short].get(side)
            if not isinstance(entry, dict):
                raise FigureError(f"{path}: no [{short}.{side}] table")
            _checked(entry, FIGURES, f"{path} [{short}.{side}]")
            for temp_c in TEMPERATURES_C:
                figure = entry[f"leakage_{temp_c}C_pw"]
                if not LEAKAGE.fullmatch(figure):
                    raise FigureError(f"{path} [{short}.{side}]: leakage '{figure}' is not a number of pW")
    return data


# Page

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), border]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [border]


def _paragraph(text):
    text = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), text)
    return textwrap.fill(text, width=96, break_long_words=False, break_on_hyphens=False).replace("\0", " ")


def agreed(before, after):
    """Refuse two runs that read the kit, or the table points, differently."""
    for key in ("slew_ns", "load_pf"):
        if before[key] != after[key]:
            raise FigureError(f"the runs differ in {key}: before {before[key]}, after {after[key]}")
    for short in ARCS:
        first, second = before[short]["kit"], after[short]["kit"]
        for key in ("cell", *KIT_FIXED):
            if first[key] != second[key] and not (
                    isinstance(first[key], float) and math.isclose(first[key], second[key], rel_tol=1e-9)):
                raise FigureError(f"{first['cell']}: the runs give {key} {first[key]} before and "
                                  f"{second[key]} after, though the kit did not change")


def page_text(before, after):
    agreed(before, after)
    slew, load = before["slew_ns"], before["load_pf"] * 1000
    sources = [
        ["Sites, area", "the cell's LEF, built by ``calm build`` for CALM, ``sky130_fd_sc_hd.lef`` for the kit"],
        ["Transistors, AD+AS, PD+PS", f"every transistor of the netlist that ``signoff extract {CONFIG}`` writes"],
        ["Leakage", "the worst static state that ``calm leak NAME --temp T`` reports at tt and 1.80 V"],
        ["Delay", f"``cell_rise`` and ``cell_fall`` of the tt 25 C Liberty at {slew:g} ns and {load:g} fF"],
    ]
    lines = [
        f".. Generated by {COMMAND} --table from {DATA}/cell_figures_before.toml and "
        f"{DATA}/cell_figures_after.toml. Rerun that command instead of editing this page.",
        "",
        "Redrawn cells beside the kit",
        "============================",
        "",
        _paragraph(
            "The shared-diffusion redraw moved mux2_1 and einvp_1 into fewer sites. Each table gives a cell's figures "
            f"on its layout before the redraw (commit {before['commit']}) and after it "
            f"(commit {after['commit']}), beside those of its kit counterpart. You can remake either "
            f"column with ``{COMMAND} --label before`` or ``--label after`` in a tree of that commit, "
            f"and this page with ``{COMMAND} --table``."),
        "",
        *_table(["Figure", "Source"], sources),
        "",
        _paragraph(
            "Delays are read between the four nearest table points, as OpenSTA reads them, on the data "
            f"arc at {slew:g} ns input slew and {load:g} fF of external load. A three-state output's "
            "tables are indexed by the whole load on the net, so the load index of einvp_1 adds the "
            "capacitance of its own Z pin, which differs between CALM and the kit. A point outside a "
            "table's indices is refused. A leakage figure marked < is an upper bound, because gmin does "
            "not resolve it. The kit column comes from the after run, and both runs must agree on every "
            "kit figure but leakage."),
        "",
    ]
    for label, data in (("Before", before), ("After", after)):
        if data["changes"]:
            lines += [_paragraph(f"The {label.lower()} run was made on "
                                 f"{made_on(data['commit'], data['changes'])}."), ""]

    for short, (_, _, arc) in ARCS.items():
        columns = [before[short]["ours"], after[short]["ours"], after[short]["kit"]]
        header = ["Figure", f"Before, {before['commit']}", f"After, {after['commit']}",
                  f"Kit, {columns[2]['cell']}"]
        rows = [[name.format(arc=arc), *(form.format(column[key]) for column in columns)]
                for name, key, form in ROWS]
        rows.append(["Load index (fF)", *(f"{column['load_index_pf'] * 1000:.2f}" for column in columns)])
        lines += [short, "-" * len(short), "", *_table(header, rows), ""]
    return "\n".join(lines)


# Command

def data_path(label, root=None):
    return Path(root or ROOT) / DATA / f"cell_figures_{label}.toml"


def write_table(root=None):
    before, after = (read_figures(data_path(label, root)) for label in LABELS)
    path = Path(root or ROOT) / PAGE
    path.write_text(page_text(before, after))
    report(f"wrote {PAGE}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Figures of the redrawn cells beside the kit")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--label", help="name of this run's file, for example before or after")
    choice.add_argument("--table", action="store_true", help=f"write {PAGE} from the before and after files")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.table:
            write_table()
            return 0
        if not LABEL.fullmatch(arguments.label):
            raise FigureError(f"label '{arguments.label}' must be a lower-case word, for example before")

        # Run from the tree's root, where calm leak and signoff resolve their folders
        if Path.cwd().resolve() != ROOT:
            raise FigureError(f"run {COMMAND} from the tree's root, {ROOT}")
        figures = collect(arguments.label)
        path = data_path(arguments.label)
        path.write_text(toml_text(figures))
        read_figures(path)
        report(f"wrote {path.relative_to(ROOT)} in {time.monotonic() - started:.0f} s")
        return 0
    except (FigureError, CellError, CharError, BenchError, MeasureError, LibertyError, PdkError, SpiceError,
            OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
