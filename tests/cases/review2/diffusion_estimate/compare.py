"""Study diffusion against the drawn cells"""

import re
import subprocess
import sys
from pathlib import Path

from calm import pdk
from calm.schematic import load
from calm.study import leakage as study

GMINS = ("1e-15", "1e-16")


def chosen():
    """The committed study's chosen candidate of each cell."""
    plans = {plan.short: plan for plan in study.CELLS}
    return {short: (plans[short], choice.chosen.candidate)
            for short, choice in study.committed_choices().items()}


def estimated(plan, candidate, project):
    """The study's own subcircuit of the chosen candidate."""
    netlist = study.drafted_base(plan, load(project / "cells" / f"{plan.name}.spice"))
    lines = study.slot_subckt(plan, netlist, candidate.order, 0, candidate)
    lines[0] = lines[0].replace(study.slot_name(plan, candidate.order, 0), "estimate")
    return lines, netlist


def extracted(name, rename, project):
    text = (project / "build" / "extracted" / f"{name}.spice").read_text()
    return [line.replace(f".subckt {name} ", f".subckt {rename} ") for line in text.splitlines()
            if not line.startswith("*")]


def worst_states(plan, netlist, lines, designs, temp, run):
    """Worst-state total leakage of each design, the larger of the two gmin values, in pW."""
    deck = [f"* {plan.short} diffusion case, {temp} C", f".lib {pdk.spice_lib()} tt", f".temp {temp}",
            ".option gmin=1e-15 itl1=500", *lines]
    copies = []
    for design in designs:
        for state in study.static_states(plan):
            index = len(copies)
            nodes = {"VGND": "0", "VNB": "0", "VPB": f"p{index}", "VPWR": f"p{index}",
                     plan.output: f"o{index}"}
            deck.append(f"Vp{index} p{index} 0 1.8")
            sources = [(f"vp{index}", 1.8)]
            for pin, value in state.values:
                deck.append(f"V{pin}{index} {pin}{index} 0 {value * 1.8:g}")
                nodes[pin] = f"{pin}{index}"
                sources.append((f"v{pin}{index}".lower(), value * 1.8))
            if state.hold:
                deck.append(f"Vh{index} o{index} 0 {state.hold}")
                sources.append((f"vh{index}", float(state.hold)))
            deck.append(f"X{index} {' '.join(nodes[port] for port in netlist.ports)} {design}")
            copies.append((design, state.name, sources))
    deck.append(".control")
    for gmin in GMINS:
        deck += [f"option gmin={gmin}", "op"]
        deck += [f"print i({name})" for _, _, sources in copies for name, _ in sources]
    deck += [".endc", ".end"]
    path = run / f"{plan.short}_{temp}C.spice"
    path.write_text("\n".join(deck) + "\n")

    # Sum each copy's source powers at both gmin values
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    currents = [float(value) for value in re.findall(r"^i\(\S+\)\s*=\s*(\S+)", output, re.MULTILINE)]
    count = sum(len(sources) for _, _, sources in copies)
    if len(currents) != len(GMINS) * count:
        sys.exit(f"ngspice gave {len(currents)} currents, not {len(GMINS) * count}:\n{output[-1500:]}")
    totals = {}
    cursor = 0
    for _ in GMINS:
        for design, state, sources in copies:
            power = sum(-volts * current for (_, volts), current in zip(sources, currents[cursor:]))
            cursor += len(sources)
            totals.setdefault((design, state), []).append(power * 1e12)
    worst = {}
    for (design, state), values in totals.items():
        worst[design] = max(worst.get(design, (-1.0, "")), (max(values), state))
    return worst


def main(project, run):
    run.mkdir(parents=True, exist_ok=True)
    status = 0
    for short, (plan, candidate) in chosen().items():
        print(f"{short}: the study chose {candidate.label}")
        lines, netlist = estimated(plan, candidate, project)
        lines += extracted(plan.name, "drawn", project) + extracted(plan.kit, "kit", project)
        for temp in study.TEMPERATURES:
            print(f"simulating {short} at {temp} C")
            worst = worst_states(plan, netlist, lines, ("estimate", "drawn", "kit"), temp, run)
            for design, label in (("estimate", "study estimate"), ("drawn", "drawn cell, extracted"),
                                  ("kit", "kit cell, extracted")):
                figure, state = worst[design]
                print(f"  {label:26s} {figure:9.4g} pW  worst {state}")
            ratio = worst["drawn"][0] / worst["estimate"][0]
            print(f"  drawn over estimate {ratio:.2f}, kit over drawn {worst['kit'][0] / worst['drawn'][0]:.2f}")
            if abs(ratio - 1) > 0.05:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2])))
