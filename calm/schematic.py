"""Cell schematic reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import nm

# Pull-ups are hvt in every cell, and the generator draws hvtp over every P band
DEVICES = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int
    length: int

    @property
    def kind(self):
        return DEVICES[self.model]


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    text: str = ""

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.name} has no device {name}")


SIZE = re.compile(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)u?")


def _size(text, key, where):
    match = SIZE.fullmatch(text)
    if not match:
        raise SchematicError(f"{where}: {key}={text} is not a size in um")
    value = float(match.group(1)) * 1000
    if abs(value - round(value / 5) * 5) > 1e-6:
        raise SchematicError(f"{where}: {key}={text} is off the 5 nm drawing grid")
    return nm(value / 1000)


def parse(text, source="schematic"):
    """Read one .subckt with X-device lines of the kit's FET models."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{source} line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    schematic = None
    ended = False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if schematic is not None:
                raise SchematicError(f"{source} line {number}: one subcircuit per schematic")
            if len(words) < 2:
                raise SchematicError(f"{source} line {number}: .subckt without a name")
            schematic = Schematic(words[1], words[2:], text=text)
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            if schematic is None or ended:
                raise SchematicError(f"{source} line {number}: device outside the subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise SchematicError(f"{source} line {number}: a FET needs d g s b and a model")
            model = nodes[4]
            if model not in DEVICES:
                raise SchematicError(f"{source} line {number}: model {model} is not a library device")
            for key in ("w", "l"):
                if key not in params:
                    raise SchematicError(f"{source} line {number}: {words[0]} has no {key}")
            unknown = set(params) - {"w", "l", "m", "nf"}
            if unknown or params.get("m", "1") != "1" or params.get("nf", "1") != "1":
                raise SchematicError(f"{source} line {number}: only w and l are read ({sorted(params)})")
            schematic.devices.append(Device(
                words[0], *nodes[:4], model,
                _size(params["w"], "w", f"{source} line {number}"),
                _size(params["l"], "l", f"{source} line {number}")))
        elif keyword.startswith("."):
            raise SchematicError(f"{source} line {number}: {words[0]} is not read in a cell schematic")
        else:
            raise SchematicError(f"{source} line {number}: cannot read '{line}'")

    if schematic is None:
        raise SchematicError(f"{source}: no .subckt")
    if not ended:
        raise SchematicError(f"{source}: .subckt {schematic.name} has no .ends")
    for device in schematic.devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node):
                raise SchematicError(f"{source}: net name '{node}' of {device.name} is not plain")
    return schematic


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} is missing")
    return parse(path.read_text(), str(path))
