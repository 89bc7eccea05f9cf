"""alu8_sel place and route"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..char.run import workers
from ..pdk import kit_file
from ..template import SITE_WIDTH, full_name
from .antennas import AntennaReportError, check as check_antennas, entries, worst
from .deffile import entries as def_entries
from .netlist import NAME
from .taps import TapError, farthest_point, reach_nm, tap_distance_um

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
OUT = Path("build") / "block" / NAME
TAP_CELL = full_name("tapvpwrvgnd_1")
TAP_WIDTH_UM = SITE_WIDTH / 1000
UTILISATION = 50
PLATFORM = "sky130hd"
PLATFORM_FILES = ("make_tracks.tcl", "setRC.tcl", "sky130hd.lyt")
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LIBERTY = ROOT / "lib" / "calm_sc12t__tt_025C_1v80.lib"
PENDING = ROOT / "signoff" / "pending"
OUTPUTS = ("platform", "openroad.log", "merge.log", "placed.odb", "route_drc.rpt", "antenna.rpt", "final.odb",
           "final.def",
           "final.v", "final.gds")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
BASE_PATH = re.compile(r"<base-path>.*?</base-path>")
SUPPLY_LAYER = "met5"
INSTANCE = re.compile(r"^\s*calm_sc12t__\w+\s+\S+\s*\(", re.M)

# Watchdog for each tool. OpenROAD places and routes alu8_sel's 167 instances in about 12 s
# and KLayout merges them in a few seconds, so 5 s per instance over a 300 s floor keeps a
# wide margin on a loaded 2-core machine.
FLOOR_S = 300
INSTANCE_S = 5


class FlowError(Exception):
    pass


def make_platform(folder):
    """Copy the kit platform's tracks, RC and KLayout technology into the run folder."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise FlowError("FLOW_HOME is not set: point it at the OpenROAD flow that holds platforms/sky130hd")
    source = Path(flow) / "platforms" / PLATFORM
    for name in PLATFORM_FILES:
        if not (source / name).is_file():
            raise FlowError(f"{source / name} is missing: check FLOW_HOME")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_file(TECH_LEF), folder / "tech.lef")
    shutil.copyfile(source / "make_tracks.tcl", folder / "make_tracks.tcl")
    shutil.copyfile(source / "setRC.tcl", folder / "setRC.tcl")

    # Point the KLayout technology at the platform, which holds its layer properties
    text = (source / "sky130hd.lyt").read_text()
    if not BASE_PATH.search(text):
        raise FlowError(f"{source / 'sky130hd.lyt'} has no base-path")
    (folder / "calm.lyt").write_text(BASE_PATH.sub(f"<base-path>{source}/</base-path>", text, count=1))
    return folder


def router_violations(log_text):
    """Violations left by the last pass of the detailed router."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the OpenROAD log holds no detailed routing pass")
    return int(counts[-1])


def supply_pin_layers(def_text):
    """Layers of the block's supply pins, by net."""
    layers = {}
    for entry in def_entries(def_text, "PINS", FlowError):
        words = entry.split()
        if "USE" not in words or words[words.index("USE") + 1] not in ("POWER", "GROUND"):
            continue
        found = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "LAYER"]
        if not found:
            raise FlowError(f"supply pin {words[1]} has no LAYER")
        layers.setdefault(words[1], set()).update(found)
    if not layers:
        raise FlowError("the DEF has no supply pin")
    return layers


def check_supply_pins(def_text):
    for net, layers in sorted(supply_pin_layers(def_text).items()):
        if layers != {SUPPLY_LAYER}:
            raise FlowError(f"supply pin {net} lies on {', '.join(sorted(layers))}; only {SUPPLY_LAYER} is allowed")


def check_merge_log(text):
    """Refuse a merge that KLayout warned about, because it drops an unknown via or macro and goes on."""
    warnings = [line.strip() for line in text.splitlines() if re.match(r"\s*(warning|error)\b", line, re.IGNORECASE)]
    if warnings:
        raise FlowError(f"KLayout warned {len(warnings)} times in the merge, first: {warnings[0]}")


def time_limit(netlist_text):
    """Seconds allowed for each tool, growing with the instances, and how they were reckoned."""
    instances = len(INSTANCE.findall(netlist_text))
    reckoned = f"{FLOOR_S:g} s and {INSTANCE_S:g} s for each of {instances} instances"
    return FLOOR_S + INSTANCE_S * instances, reckoned


def _run(command, log, what, limit, env=None, cwd=None):
    start = time.monotonic()
    seconds, reckoned = limit
    print(f"calm block: {what}: {' '.join(str(part) for part in command[:3])} ...", flush=True)
    try:
        with log.open("w") as handle:
            result = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT,
                                    env=env, cwd=cwd, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} ran past {seconds:g} s ({reckoned}), see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or line.startswith("Error")]
        raise FlowError(f"{what} exited with {result.returncode} ({'; '.join(errors[-3:]) or 'no error line'}),"
                        f" see {log}")
    print(f"calm block: {what} took {time.monotonic() - start:.0f} s", flush=True)
    return text


def lef_files():
    files = [ROOT / "lef" / "calm12t.lef"] + sorted((ROOT / "lef").glob("calm_sc12t__*.lef"))
    for path in files:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return files


def gds_files(build=Path("build")):
    files = sorted((build / "gds").glob("calm_sc12t__*.gds"))
    if not files:
        raise FlowError(f"no cell GDS in {build / 'gds'}: run calm build all first")
    return files


def run(netlist, out=OUT, threads=None):
    """Place and route the netlist, merge its GDS and return the run folder."""
    for tool in ("openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    if not LIBERTY.is_file():
        raise FlowError(f"{LIBERTY} is missing: run make views")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        path = out / name
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    platform = make_platform(out / "platform")
    lefs = lef_files()
    cells = gds_files()
    distance = tap_distance_um()
    limit = time_limit(netlist.read_text())

    # Place and route
    threads = threads or workers()
    env = dict(os.environ, PLATFORM_DIR=str(platform), LEF_FILES=" ".join(str(path) for path in lefs),
               LIB_FILE=str(LIBERTY), NETLIST=str(netlist), OUT=str(out), TAP_CELL=TAP_CELL,
               TAP_DISTANCE=f"{distance:.2f}", UTILISATION=str(UTILISATION))
    log = _run(["openroad", "-exit", "-no_init", "-threads", threads, FLOW / f"{NAME}.tcl"],
               out / "openroad.log", "OpenROAD", limit, env=env, cwd=out)
    left = router_violations(log)
    print(f"calm block: detailed router violations by pass: {', '.join(VIOLATIONS.findall(log))}")
    if left:
        raise FlowError(f"the detailed router left {left} violations, see {out / 'route_drc.rpt'}")
    for name in ("final.odb", "final.def"):
        if not (out / name).is_file():
            raise FlowError(f"OpenROAD wrote no {name}, see {out / 'openroad.log'}")

    # Keep supply pins on the straps alone, because signoff's LVS joins pins of one name
    def_text = (out / "final.def").read_text()
    check_supply_pins(def_text)

    # Read the antenna check
    report = out / "antenna.rpt"
    if not report.is_file():
        raise FlowError(f"OpenROAD wrote no {report.name}, see {out / 'openroad.log'}")
    if not PENDING.is_file():
        raise FlowError(f"{PENDING} is missing")
    try:
        nets = check_antennas(report.read_text(), log, def_text, [path.read_text() for path in lefs],
                              PENDING.read_text())
    except AntennaReportError as error:
        raise FlowError(f"antennas: {error}, see {report}") from None
    nearest = worst(nets)
    listed = sum(1 for pins in nets.values() if any(entry.violated for entry in entries(pins)))
    gates = sum(len(pins) for pins in nets.values())
    print(f"calm block: antennas on {len(nets)} nets with {gates} gate pins: {listed} violations"
          + (", each listed in signoff/pending" if listed else "") + "; highest ratio to its limit"
          + (f" {nearest.ratio:.2f} against {nearest.required:.2f} ({nearest.kind}, {nearest.layer}) at {nearest.pin}"
             if nearest else " none"))

    # Measure the tap pattern
    try:
        farthest, row, band = farthest_point(def_text, TAP_CELL, TAP_WIDTH_UM)
    except TapError as error:
        raise FlowError(f"tap pattern: {error}") from None
    reach = reach_nm() / 1000
    print(f"calm block: tap distance {distance:.2f} um; farthest point from a tap contact"
          f" {farthest:.2f} um ({row}, {band} band) against a reach of {reach:.2f} um")
    if farthest >= reach:
        raise FlowError(f"{row} has a point {farthest:.2f} um from a tap contact in its {band} band,"
                        f" past the reach of {reach:.2f} um")

    # Merge the cells' GDS
    _run(["klayout", "-zz", "-rd", f"tech={platform / 'calm.lyt'}",
          "-rd", f"lefs={' '.join(str(path) for path in [platform / 'tech.lef', *lefs])}",
          "-rd", f"gds_files={' '.join(str(path.resolve()) for path in cells)}",
          "-rd", f"def_file={out / 'final.def'}", "-rd", f"top={NAME}", "-rd", f"out={out / 'final.gds'}",
          "-r", FLOW / "merge.py"], out / "merge.log", "KLayout merge", limit)
    if not (out / "final.gds").is_file():
        raise FlowError(f"KLayout wrote no final.gds, see {out / 'merge.log'}")
    check_merge_log((out / "merge.log").read_text(errors="replace"))
    return out
