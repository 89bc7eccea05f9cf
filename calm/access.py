"""Pin access check"""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .template import SITE, SITE_WIDTH

PLATFORM = "sky130hd"
TECH_LEF = "lef/sky130_fd_sc_hd.tlef"
TRACKS = "make_tracks.tcl"
ROUTING = ("met1", "met2", "met3", "met4", "met5")
PLANAR = ("NORTH", "SOUTH", "EAST", "WEST")
ORIENTATIONS = {"R0": "N", "MX": "FS"}
GAP_SITES = 4
PROBE = Path(__file__).with_name("access_probe.py")

# Watchdog for one orientation. OpenROAD finds the access points of the release cells' 11
# signal pins in about 1.5 s, so 10 s per pin over a 60 s floor for its start keeps a wide
# margin on a loaded 2-core machine.
FLOOR_S = 60
PIN_S = 10


class AccessError(RuntimeError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    height: int
    signals: tuple


@dataclass(frozen=True)
class PinAccess:
    """Access points of one pin in one orientation, counted on and off the pin."""

    cell: str
    pin: str
    orientation: str
    on: int
    off: int
    preferred_on: int
    preferred_off: int

    @property
    def failure(self):
        if self.on:
            return None
        if self.off:
            return f"{self.cell} {self.pin} in {self.orientation}: {self.off} access points, none on the pin"
        return f"{self.cell} {self.pin} in {self.orientation}: no access point"


def platform():
    """Technology LEF and track script of the kit's OpenROAD platform."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise AccessError("FLOW_HOME is not set: point it at the OpenROAD flow that holds platforms/sky130hd")
    root = Path(flow) / "platforms" / PLATFORM
    paths = (root / TECH_LEF, root / TRACKS)
    for path in paths:
        if not path.is_file():
            raise AccessError(f"{path} is missing: check FLOW_HOME")
    return paths


def _nm(text):
    return round(float(text) * 1000)


def macros(text):
    """Name, size and signal pins of every macro in a LEF."""
    found = []
    for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        name, body = match.groups()
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise AccessError(f"macro {name} has no SIZE")
        signals = []
        for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            use = re.search(r"^\s*USE\s+(\S+)\s*;", pin_body, re.M)
            if use is None or use.group(1) == "SIGNAL":
                signals.append(pin)
        found.append(Macro(name, _nm(size.group(1)), _nm(size.group(2)), tuple(signals)))
    if not found:
        raise AccessError("no MACRO in the LEF")
    return found


def block_def(cells, orientation):
    """One row of sites holding every cell once, in one orientation, with empty sites between."""
    if orientation not in ORIENTATIONS:
        raise AccessError(f"orientation {orientation}: choose from {', '.join(ORIENTATIONS)}")
    placements, cursor = [], GAP_SITES * SITE_WIDTH
    for index, cell in enumerate(cells):
        if cell.width % SITE_WIDTH:
            raise AccessError(f"{cell.name} is {cell.width} nm wide, not a whole number of {SITE} sites")
        placements.append(f"  - cell{index} {cell.name} + PLACED ( {cursor} 0 ) {ORIENTATIONS[orientation]} ;")
        cursor += cell.width + GAP_SITES * SITE_WIDTH
    height = max(cell.height for cell in cells)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN access_{orientation} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {cursor} {height} ) ;",
             f"ROW row0 {SITE} 0 0 {ORIENTATIONS[orientation]} DO {cursor // SITE_WIDTH} BY 1 STEP {SITE_WIDTH} 0 ;",
             f"COMPONENTS {len(cells)} ;", *placements, "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def time_limit(cells):
    """Seconds allowed for one orientation, growing with the signal pins, and how they were reckoned."""
    pins = sum(len(cell.signals) for cell in cells)
    return FLOOR_S + PIN_S * pins, f"{FLOOR_S:g} s and {PIN_S:g} s for each of {pins} signal pins"


def run(site_lef, lefs, folder, orientation):
    """Run OpenROAD's pin access on a block of the cells in the LEFs and return its report."""
    if shutil.which("openroad") is None:
        raise AccessError("openroad is not on PATH")
    tech, tracks = platform()
    for path in (site_lef, *lefs):
        if not Path(path).is_file():
            raise AccessError(f"{path} is missing: run calm build first")
    cells = [cell for lef in lefs for cell in macros(Path(lef).read_text())]
    run_folder = Path(folder) / orientation
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)

    # Write the block and the job
    block = run_folder / "block.def"
    block.write_text(block_def(cells, orientation))
    report = run_folder / "access.json"
    job = {"lefs": [str(tech)] + [str(Path(lef).resolve()) for lef in (site_lef, *lefs)],
           "def": str(block.resolve()), "tracks": str(tracks), "layers": f"{ROUTING[0]}-{ROUTING[-1]}",
           "orientation": orientation, "report": str(report.resolve())}
    job_file = (run_folder / "job.json").resolve()
    job_file.write_text(json.dumps(job, indent=1))

    # Run the probe in OpenROAD's own Python
    log = run_folder / "openroad.log"
    command = ["openroad", "-python", "-no_splash", "-exit", "-threads", "1", str(PROBE), str(job_file)]
    limit, reckoned = time_limit(cells)
    try:
        with log.open("w") as handle:
            result = subprocess.run(command, cwd=run_folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=limit)
    except subprocess.TimeoutExpired:
        raise AccessError(f"openroad pin access in {orientation} ran past {limit:g} s ({reckoned}),"
                          f" see {log}") from None
    if result.returncode != 0:
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "ERROR" in line]
        raise AccessError(f"openroad pin access in {orientation} exited with {result.returncode}"
                          f" ({'; '.join(errors[-3:]) or 'no error line'}), see {log}")
    return report, cells


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise AccessError(f"{where}: {value!r} is not a whole number of nm")
    return value


def _shape(value, where):
    if not isinstance(value, list) or len(value) != 5 or not isinstance(value[0], str):
        raise AccessError(f"{where}: shape {value!r} is not [layer, x0, y0, x1, y1]")
    layer, *box = value
    x0, y0, x1, y1 = (_number(item, where) for item in box)
    if x1 <= x0 or y1 <= y0:
        raise AccessError(f"{where}: shape {value!r} is empty")
    return layer, x0, y0, x1, y1


def _point(value, where):
    if not isinstance(value, dict) or set(value) != {"layer", "x", "y", "access"}:
        raise AccessError(f"{where}: access point {value!r} lacks layer, x, y or access")
    access = value["access"]
    if not isinstance(access, list) or not all(isinstance(item, str) for item in access):
        raise AccessError(f"{where}: access {access!r} is not a list of directions")
    return value["layer"], _number(value["x"], where), _number(value["y"], where), tuple(access)


def read(path, orientation):
    """The probe's report for one orientation, refused unless every field reads."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path} is missing: pin access did not report")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise AccessError(f"{path} does not read as JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("cells"), dict):
        raise AccessError(f"{path} has no cells")
    if report.get("orientation") != orientation:
        raise AccessError(f"{path} is for orientation {report.get('orientation')!r}, not {orientation}")
    cells = {}
    for cell, entry in report["cells"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("pins"), dict):
            raise AccessError(f"{path}: {cell} has no pins")
        pins = {}
        for pin, data in entry["pins"].items():
            where = f"{path}: {cell} {pin}"
            if not isinstance(data, dict) or not all(isinstance(data.get(key), list)
                                                    for key in ("shapes", "points", "preferred")):
                raise AccessError(f"{where} lacks shapes, points or preferred")
            shapes = [_shape(shape, where) for shape in data["shapes"]]
            if not shapes:
                raise AccessError(f"{where} has no shapes")
            points = [_point(point, where) for point in data["points"]]
            preferred = []
            for point in data["preferred"]:
                if not isinstance(point, list) or len(point) != 2:
                    raise AccessError(f"{where}: preferred point {point!r} is not [x, y]")
                preferred.append(tuple(_number(value, where) for value in point))
            pins[pin] = (shapes, points, preferred)
        cells[cell] = pins
    return cells


def on_pin(point, shapes):
    """True if the point lies on one of the pin's own shapes and is reached from there.

    The point must lie on a shape of its own layer, edges included. Below the
    routing layers only a via up counts, because a planar access there runs
    li1 out of the pin.
    """
    layer, x, y, access = point
    if not any(shape_layer == layer and x0 <= x <= x1 and y0 <= y <= y1
               for shape_layer, x0, y0, x1, y1 in shapes):
        return False
    return "UP" in access or (layer in ROUTING and any(direction in access for direction in PLANAR))


def judge(cells, orientation, expected):
    """Count access points on and off each expected signal pin."""
    results = []
    for macro in expected:
        if macro.name not in cells:
            raise AccessError(f"{macro.name} is missing from the {orientation} report")
        pins = cells[macro.name]
        missing = [pin for pin in macro.signals if pin not in pins]
        if missing:
            raise AccessError(f"{macro.name} in {orientation}: the report lacks pins {', '.join(missing)}")
        for pin in macro.signals:
            shapes, points, preferred = pins[pin]
            on = sum(on_pin(point, shapes) for point in points)
            landed = {(point[1], point[2]) for point in points if on_pin(point, shapes)}
            preferred_on = sum(point in landed for point in preferred)
            results.append(PinAccess(macro.name, pin, orientation, on, len(points) - on,
                                     preferred_on, len(preferred) - preferred_on))
    return results


def check(site_lef, lefs, folder):
    """Judge every signal pin of the cells in the LEFs, in R0 and in MX."""
    results = []
    for orientation in ORIENTATIONS:
        report, cells = run(site_lef, lefs, folder, orientation)
        print(f"calm access: pin access in {orientation} on {len(cells)} cells")
        results += judge(read(report, orientation), orientation, cells)
    return results


def table(results):
    """Access points on and off each pin, and where OpenROAD's preferred points lie."""
    lines = [f"{'cell':<28} {'pin':<5} {'orient':<6} {'on':>3} {'off':>4} {'preferred on':>13} {'preferred off':>14}"]
    for item in results:
        lines.append(f"{item.cell:<28} {item.pin:<5} {item.orientation:<6} {item.on:>3} {item.off:>4}"
                     f" {item.preferred_on:>13} {item.preferred_off:>14}")
    return "\n".join(lines)
