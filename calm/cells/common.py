"""Shared cell checks"""

from ..template import pulldown_length
from . import CellError


def expect(schematic, kind, gate, drain, source):
    """Find the one device of a kind on the given nets."""
    bulk = "VNB" if kind == "nfet" else "VPB"
    found = [device for device in schematic.devices
             if device.kind == kind and device.gate == gate
             and {device.drain, device.source} == {drain, source} and device.bulk == bulk]
    if len(found) != 1:
        raise CellError(f"{schematic.name}: expected one {kind} gate {gate} between {drain} and {source}"
                        f" with bulk {bulk}, found {len(found)}")
    device = found[0]
    if kind == "nfet" and device.length != pulldown_length():
        raise CellError(f"{schematic.name}: {device.name} L = {device.length} nm, but the library"
                        f" pull-down length is {pulldown_length()} nm")
    return device


def only(schematic, devices):
    extra = [device.name for device in schematic.devices if device not in devices]
    if extra:
        raise CellError(f"{schematic.name}: devices {extra} are not drawn by this cell's generator")
