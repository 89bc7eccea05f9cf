"""calm command line"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import access, cells, checks, views
from .access import AccessError
from .block import flow, netlist, sim
from .char.decks import TEMPERATURES_C, BenchError
from .char.leak import bench, leak
from .char.liberty import LibertyError
from .char.logic import LogicError
from .char.measure import MeasureError
from .char.run import VERILOG_CORNER, CharError, characterise, characterised_paths, specify_source
from .pdk import PdkError
from .rules import RuleError
from .schematic import SchematicError
from .spice import SpiceError
from .signoff_config import cell_entries
from .template import SITE, full_name, template

BUILD = Path("build")
TAP = "tapvpwrvgnd_1"
BLOCKS = (netlist.NAME,)
DRAWN_CHECKS = "drc,abutment,lvs,pex,lef,original"
TEMPERATURE = re.compile(r"[+-]?\d+(\.\d+)?", re.ASCII)


def build_cell(short, out=BUILD):
    start = time.monotonic()
    cell = cells.build(short)
    schematic = cells.schematic(short)

    # Hold poly contacts off drawn psdm, which signoff's DRC does not
    neighbours = [cell] if short == TAP else [cell, cells.build(TAP)]
    misses = checks.psdm_clearance(cell, neighbours)
    if misses:
        licon, implant, gap = misses[0]
        raise cells.CellError(f"{cell.name}: {len(misses)} poly contacts within licon.9 of psdm,"
                              f" first {licon} at {gap:.0f} nm from {implant}")
    views.write_gds(cell, out / "gds" / f"{cell.name}.gds")
    views.write_lef(cell, out / "views" / "lef" / f"{cell.name}.lef")
    views.write_site_lef(out / "views" / "lef" / f"{SITE}.lef")
    write_model(cell, out)
    views.write_cdl(cell, schematic, out / "views" / "cdl" / f"{cell.name}.cdl")
    height = template().height / 1000
    print(f"calm build: {cell.name} {cell.width / 1000:.2f} x {height:.2f} um in {time.monotonic() - start:.1f} s")
    return cell


def write_model(cell, out=BUILD):
    """The Verilog model, keeping the specify delays of a characterisation of this very layout."""
    path = out / "views" / "verilog" / f"{cell.name}.v"
    paths, reason = characterised_paths(cell.name, out)
    if paths is not None:
        views.write_verilog(cell, path, paths, specify_source())
        return
    had_delays = path.is_file() and "specify" in path.read_text()
    views.write_verilog(cell, path)
    if had_delays:
        print(f"calm build: {path} no longer has specify delays, because {reason}; "
              f"run calm char --corner {VERILOG_CORNER} {cell.name.split('__', 1)[1]}")


def _from_root(path):
    """A path as signoff reads it from the project root."""
    path = path.resolve()
    try:
        return path.relative_to(cells.ROOT)
    except ValueError:
        return path


def check_config(short, out=BUILD):
    """One-cell signoff configuration: the cell and the tap cell."""
    names = [full_name(short)]
    if short != TAP:
        names.append(full_name(TAP))
    built = _from_root(Path(out))
    lines = [
        f"# One-cell drawn checks for {full_name(short)}, written by calm check",
        'kind = "cells"',
        'kit = "sky130"',
        f'name = "check_{short}"',
        "",
        "[library]",
        f"cells = [{', '.join(f'{chr(34)}{name}{chr(34)}' for name in names)}]",
        f'layout = "{built}/gds/{{cell}}.gds"',
        'schematic = "cells/{cell}.spice"',
        f'lef = ["{built}/views/lef/{{cell}}.lef", "{built}/views/lef/{SITE}.lef"]',
        f'verilog = "{built}/views/verilog/{{cell}}.v"',
        f'tap = "{full_name(TAP)}"',
        "",
    ]
    lines += cell_entries(names)
    path = Path(out) / "check" / f"{short}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return _from_root(path)


def run_check(short):
    for needed in (full_name(short), full_name(TAP)):
        if not (BUILD / "gds" / f"{needed}.gds").is_file():
            hint = needed.split("__", 1)[1]
            print(f"calm check: {BUILD}/gds/{needed}.gds is missing; run calm build {hint}", file=sys.stderr)
            return 2
    if shutil.which("signoff") is None:
        print("calm check: the signoff command is not on PATH", file=sys.stderr)
        return 2

    # Run from the project root, where signoff resolves every path
    config = check_config(short)
    return subprocess.run(["signoff", "run", str(config), "--only", DRAWN_CHECKS], cwd=cells.ROOT).returncode


def run_access(names, out=BUILD):
    lefs = Path(out) / "views" / "lef"
    results = access.check(lefs / f"{SITE}.lef", [lefs / f"{full_name(name)}.lef" for name in names],
                           Path(out) / "access")
    print(access.table(results))
    failures = [item.failure for item in results if item.failure]
    for failure in failures:
        print(f"calm access: {failure}", file=sys.stderr)
    return 1 if failures else 0


def run_block(name, sim_only=False, path=None, out=BUILD, no_signoff=False):
    if name not in BLOCKS:
        print(f"calm block: no block '{name}': CALM has {', '.join(BLOCKS)}", file=sys.stderr)
        return 2
    folder = Path(out) / "block" / name
    if path is None:
        path = folder / f"{name}.v"
        netlist.main([str(path)])
    elif not Path(path).is_file():
        print(f"calm block: no netlist {path}", file=sys.stderr)
        return 2

    # Check the netlist against its model before any flow step
    try:
        sim.run(path, folder / "sim")
    except sim.SimError as error:
        print(f"calm block: {error}", file=sys.stderr)
        return 1
    if sim_only:
        return 0

    # Place, route and merge
    if not no_signoff and shutil.which("signoff") is None:
        print("calm block: signoff is not on PATH", file=sys.stderr)
        return 1
    try:
        flow.run(path, folder)
    except (flow.FlowError, PdkError, RuleError, CharError) as error:
        print(f"calm block: {error}", file=sys.stderr)
        return 1
    if no_signoff:
        return 0

    # Judge the block just routed, wherever it lies
    command = ["signoff", "run", "signoff/calm.toml", "--only", "routed", "-D", f"block={folder.resolve()}"]
    return subprocess.run(command, cwd=cells.ROOT).returncode


def known(name):
    if name not in cells.builders():
        raise cells.CellError(f"no cell '{name}': CALM has {', '.join(sorted(cells.builders()))}")


def temperature(text):
    """A temperature in C as plain decimal digits, refusing nan, inf and 1_25."""
    if not TEMPERATURE.fullmatch(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a temperature in C, for example 25 or -40.5")
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calm", description="CALM cell library tools")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw a cell and write its views under build/")
    build.add_argument("names", nargs="+", help="short cell names (inv_1), or all")
    check = commands.add_parser("check", help="run signoff's drawn checks on one built cell")
    check.add_argument("name")
    char = commands.add_parser("char", help="characterise cells on their extracted netlists")
    char.add_argument("--corner", required=True, help="corner name, for example tt_025C_1v80")
    char.add_argument("--jobs", type=int, help="ngspice workers (default: CALM_JOBS, else the cores)")
    char.add_argument("names", nargs="+", help="short cell names (mux2_1), or all")
    leak_command = commands.add_parser("leak", help="leakage per static state beside the kit counterpart")
    low, high = TEMPERATURES_C
    leak_command.add_argument("--temp", type=temperature, default=25.0,
                              help=f"temperature in C, from {low} to {high} (default 25)")
    leak_command.add_argument("--bench", action="store_true",
                              help="run as signoff's [[bench]] command, on signoff's header and netlist")
    leak_command.add_argument("name")
    access_command = commands.add_parser("access", help="run OpenROAD's pin access on built cells in R0 and MX")
    access_command.add_argument("names", nargs="+", help="short cell names (mux2_1), or all")
    block = commands.add_parser("block", help="check a proving block on its model, then run its flow")
    block.add_argument("name", help=f"block name ({', '.join(BLOCKS)})")
    block.add_argument("--sim-only", action="store_true", help="stop after the Icarus check")
    block.add_argument("--netlist", type=Path, help="structural Verilog to check instead of a fresh generation")
    block.add_argument("--no-signoff", action="store_true", help="stop after the merge, before signoff's routed check")
    arguments = parser.parse_args(argv)

    if arguments.command == "block":
        return run_block(arguments.name, arguments.sim_only, arguments.netlist, no_signoff=arguments.no_signoff)

    try:
        if arguments.command == "build":
            names = sorted(cells.builders()) if arguments.names == ["all"] else arguments.names
            # Build the tap cell too, which every check needs
            if TAP not in names:
                names.append(TAP)
            for name in names:
                build_cell(name)
            return 0
        if arguments.command == "check":
            known(arguments.name)
            return run_check(arguments.name)
        if arguments.command == "char":
            names = sorted(cells.builders()) if arguments.names == ["all"] else arguments.names
            for name in names:
                known(name)
            if arguments.jobs is not None and arguments.jobs < 1:
                raise ValueError(f"--jobs {arguments.jobs}: give at least one worker")
            characterise(names, arguments.corner, arguments.jobs)
            return 0
        if arguments.command == "access":
            names = sorted(cells.builders()) if arguments.names == ["all"] else arguments.names
            for name in names:
                known(name)
            return run_access(names)
        if arguments.command == "leak":
            known(arguments.name)
            if arguments.bench:
                bench(arguments.name)
            else:
                leak(arguments.name, arguments.temp)
            return 0
    except (cells.CellError, PdkError, RuleError, SchematicError, FileNotFoundError, ValueError,
            CharError, LogicError, MeasureError, BenchError, LibertyError, SpiceError, AccessError) as error:
        print(f"calm {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
