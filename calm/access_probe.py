"""OpenROAD pin access probe"""

import json
import sys

import odb
import openroad
from openroad import Design, Tech

DIRECTIONS = ("NORTH", "SOUTH", "EAST", "WEST", "UP", "DOWN")


def tcl(design, command):
    """Run a Tcl command and stop on its error, which evalTclString would only return as text."""
    design.evalTclString(f"set calm_status [catch {{{command}}} calm_message]")
    if design.evalTclString("set calm_status") != "0":
        raise SystemExit(f"{command} failed: {design.evalTclString('set calm_message')}")


def master_point(inst, point):
    """A point relative to the instance origin, in the master's own frame."""
    x, y = inst.getLocation()
    placed = odb.Point(x + point[0], y + point[1])
    transform = inst.getTransform()
    transform.invert()
    transform.apply(placed)
    return [placed.x(), placed.y()]


def main(job_path):
    with open(job_path) as handle:
        job = json.load(handle)

    # Read the technology, the cells and the block
    tech = Tech()
    for lef in job["lefs"]:
        tech.readLef(lef)
    design = Design(tech)
    design.readDef(job["def"])
    block = design.getBlock()

    # Give each signal pin a net, because pin access passes over unconnected pins
    placed = {}
    for inst in block.getInsts():
        master = inst.getMaster().getName()
        if master in placed:
            raise SystemExit(f"{master} is placed twice, so its access points cannot be told apart")
        placed[master] = inst
        for iterm in inst.getITerms():
            if iterm.getMTerm().getSigType() == "SIGNAL" and iterm.getNet() is None:
                iterm.connect(odb.dbNet_create(block, f"{inst.getName()}_{iterm.getMTerm().getName()}"))

    # Find access points
    tcl(design, f"source {job['tracks']}")
    tcl(design, f"set_routing_layers -signal {job['layers']}")
    tcl(design, "pin_access")

    # List each signal pin with its shapes
    cells = {}
    for master, inst in placed.items():
        pins = {}
        for iterm in inst.getITerms():
            term = iterm.getMTerm()
            if term.getSigType() != "SIGNAL":
                continue
            shapes = [[box.getTechLayer().getName(), box.xMin(), box.yMin(), box.xMax(), box.yMax()]
                      for pin in term.getMPins() for box in pin.getGeometry()]
            preferred = [master_point(inst, point.getPoint()) for point in iterm.getPrefAccessPoints()]
            pins[term.getName()] = {"shapes": shapes, "points": [], "preferred": preferred}
        cells[master] = {"orient": inst.getOrient(), "pins": pins}

    # Add every access point to its pin
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            continue
        term = pin.getMTerm()
        master = term.getMaster().getName()
        if master not in cells or term.getName() not in cells[master]["pins"]:
            continue
        access = [direction for direction in DIRECTIONS if point.hasAccess(direction)]
        x, y = master_point(placed[master], point.getPoint())
        cells[master]["pins"][term.getName()]["points"].append(
            {"layer": point.getLayer().getName(), "x": x, "y": y, "access": access})

    report = {"orientation": job["orientation"], "openroad": openroad.openroad_version(), "cells": cells}
    with open(job["report"], "w") as handle:
        json.dump(report, handle, indent=1)
    print(f"access probe: {sum(len(cell['pins']) for cell in cells.values())} pins of {len(cells)} cells"
          f" written to {job['report']}")


if __name__ == "__main__":
    main(sys.argv[1])
