"""Process kit paths"""

import os
from pathlib import Path

KITS = ("sky130A",)


class PdkError(RuntimeError):
    pass


def kit_name():
    name = os.environ.get("PDK", "sky130A")
    if name not in KITS:
        raise PdkError(f"kit '{name}' is not supported: CALM draws for {', '.join(KITS)} only")
    return name


def kit_root(name=None):
    name = name or kit_name()
    if name not in KITS:
        raise PdkError(f"kit '{name}' is not supported: CALM draws for {', '.join(KITS)} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root) / name
    if not path.is_dir():
        raise PdkError(f"kit folder {path} is missing: check PDK_ROOT")
    return path


def kit_file(relative, name=None):
    path = kit_root(name) / relative
    if not path.is_file():
        raise PdkError(f"kit file {path} is missing: the kit install is incomplete")
    return path


def magic_tech(name=None):
    name = name or kit_name()
    return kit_file(f"libs.tech/magic/{name}.tech", name)


def klayout_deck(name=None):
    name = name or kit_name()
    return kit_file(f"libs.tech/klayout/drc/{name}_mr.drc", name)


def spice_lib(name=None):
    return kit_file("libs.tech/combined/sky130.lib.spice", name)
