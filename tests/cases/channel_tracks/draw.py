"""Channel track test layout"""

import sys
from pathlib import Path

from calm import cells, views
from calm.cells import Cell, frame, place, signal_pin, supply_pins
from calm.cells.inv import draw, span
from calm.schematic import load

HERE = Path(__file__).resolve().parent


def build():
    netlist = load(HERE / "calm_case__tracks.spice")
    slots = [place(span(netlist.device(f"XN{k}"), netlist.device(f"XP{k}"))) for k in range(3)]
    width = sum(slot_width for slot_width, _ in slots)
    shapes = frame(width)
    pins = supply_pins(shapes, width)

    # Draw one inverter per contact track
    offset = 0
    for track, (slot_width, x0) in enumerate(slots):
        pull_down, pull_up = netlist.device(f"XN{track}"), netlist.device(f"XP{track}")
        input_li, output_li = draw(shapes, offset + x0, (0, width), pull_down, pull_up, track,
                                   f"A{track}", f"Y{track}")
        pins[f"A{track}"] = signal_pin(shapes, f"A{track}", "INPUT", *input_li)
        pins[f"Y{track}"] = signal_pin(shapes, f"Y{track}", "OUTPUT", output_li)
        offset += slot_width
    return Cell("tracks", width, shapes, pins, netlist.ports, {}, library="calm_case")


def main(out):
    out = Path(out)
    for cell in (build(), cells.build("tapvpwrvgnd_1")):
        views.write_gds(cell, out / f"{cell.name}.gds")
        views.write_lef(cell, out / f"{cell.name}.lef")
    views.write_site_lef(out / "calm12t.lef")
    print(f"channel track case written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/cases/channel_tracks")
