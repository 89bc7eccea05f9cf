"""Device model bins"""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import pdk


class ModelError(ValueError):
    pass


# ngspice stretches every bin by about 1 nm past both edges and evaluates a size that
# two bins hold in the lower one, so L = 0.181 um still takes the 0.15 to 0.18 um
# bin. Sizes off the 5 nm drawing grid are refused, because there the stretch
# and its rounding in metres decide the bin.
GRID_UM = 0.005
EDGE_UM = 1e-6


@dataclass(frozen=True)
class Bin:
    lmin_um: float
    lmax_um: float
    wmin_um: float
    wmax_um: float

    def holds_width(self, width_um):
        return self.wmin_um - EDGE_UM <= width_um <= self.wmax_um + EDGE_UM

    def holds(self, width_um, length_um):
        return self.holds_width(width_um) and self.lmin_um - EDGE_UM <= length_um <= self.lmax_um + EDGE_UM


def _included_files(lib_path, section):
    inside = False
    found = []
    for line in lib_path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif keyword == ".endl" and inside:
            return found
        elif inside and keyword in (".include", ".inc") and len(words) >= 2:
            found.append(lib_path.parent / words[1].strip("\"'"))
    raise ModelError(f"section '{section}' not found or not closed in {lib_path}")


def _nested_files(path, seen):
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    yield path
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            yield from _nested_files(path.parent / words[1].strip("\"'"), seen)


def _read_bins(text, device):
    entries = []
    inside = False
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == device:
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword == ".model":
            current = {}
            entries.append(current)
        elif current is None or not words[0].startswith("+"):
            continue
        for name, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", line):
            try:
                current[name] = float(value)
            except ValueError:
                raise ModelError(f"unreadable {name} in a bin of {device}: {line.strip()!r}") from None
    return inside, entries


@lru_cache(maxsize=None)
def device_bins(device, corner="tt", lib_path=None):
    """Every W and L bin of one device in one corner section of the model library."""
    lib_path = Path(lib_path) if lib_path else pdk.spice_lib()
    seen = set()
    definitions = []
    for path in (p for included in _included_files(lib_path, corner) for p in _nested_files(included, seen)):
        text = path.read_text(errors="replace")
        if device not in text:
            continue
        inside, entries = _read_bins(text, device)
        if inside:
            definitions.append((path, entries))
    if len(definitions) != 1:
        raise ModelError(f"expected one definition of {device} in the {corner} section of "
                         f"{lib_path.name}, found {len(definitions)}")
    path, entries = definitions[0]
    bins = []
    for entry in entries:
        if set(entry) != {"lmin", "lmax", "wmin", "wmax"}:
            raise ModelError(f"a bin of {device} in {path.name} lacks lmin, lmax, wmin or wmax")
        bins.append(Bin(*(round(entry[key] * 1e6, 4) for key in ("lmin", "lmax", "wmin", "wmax"))))
    if not bins:
        raise ModelError(f"{device} in {path.name} has no bins")
    return tuple(bins)


def on_grid(size_um):
    steps = size_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def bin_of(device, width_um, length_um, corner="tt"):
    """The bin ngspice evaluates a size in, or an error where none holds it."""
    for name, size in (("W", width_um), ("L", length_um)):
        if not on_grid(size):
            raise ModelError(f"{device} {name} = {size} um is off the 5 nm drawing grid, "
                             f"where ngspice's 1 nm bin stretch picks the bin")
    holding = [entry for entry in device_bins(device, corner) if entry.holds(width_um, length_um)]
    if not holding:
        raise ModelError(f"{device} W = {width_um} um, L = {length_um} um has no model bin "
                         f"(ngspice: could not find a valid modelname)")
    return min(holding, key=lambda entry: (entry.lmin_um, entry.wmin_um))


def check_size(device, width_um, length_um, corner="tt"):
    """Refuse a size that no model bin holds, as ngspice would."""
    bin_of(device, width_um, length_um, corner)
