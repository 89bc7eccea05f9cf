"""Study delay bench on the drawn cells"""

import sys
from pathlib import Path

from calm import pdk
from calm.spice import run_deck
from calm.study import leakage

work, extracted = Path(sys.argv[1]), Path(sys.argv[2])
DRAWN = "drawn"


def drawn_lines(plan, netlist):
    """An instance of the extracted cell on the bench's inputs, its load and its measurements."""
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", plan.output: f"out_{DRAWN}"}
    nodes.update({pin: f"in_{pin.lower()}" for pin in plan.inputs})
    body = [f"Xd{DRAWN} {' '.join(nodes[port] for port in netlist.ports)} {plan.name}",
            f"Cload_{DRAWN} out_{DRAWN} 0 {leakage.LOAD_FF}f"]
    half = leakage.SUPPLY_V / 2
    measures = []
    for index, arc in enumerate(plan.arcs):
        start = f"{arc.time_ns * 1000:g}p"
        measures.append(f"meas tran d_{DRAWN}_a{index} trig v(in_{arc.pin.lower()}) val={half} td={start} "
                        f"{arc.edge}=1 targ v(out_{DRAWN}) val={half} td={start} {arc.output_edge}=1")
    return body, measures


exceeded = 0
for plan in (leakage.MUX2, leakage.EINVP):
    netlist = leakage.drafted_base(plan, leakage.drafted_schematic(plan))
    candidate = leakage.candidate_of_schematic(plan, netlist)
    kit_lines = leakage.kit_subckt(plan, netlist.ports, extracted)
    deck = leakage.delay_deck(plan, netlist, candidate.order, [[candidate]], kit_lines, pdk.spice_lib())

    # Add the drawn cell beside the study's kit cell and schematic candidate
    body, measures = drawn_lines(plan, netlist)
    ours = (extracted / f"{plan.name}.spice").read_text().strip().splitlines()
    deck = deck.replace("\n.control\n", "\n" + "\n".join(ours + body) + "\n\n.control\n", 1)
    deck = deck.replace("\n.endc\n", "\n" + "\n".join(measures) + "\n.endc\n", 1)
    print(f"running the study's delay bench for {plan.short} with its drawn cell added")
    results = run_deck(deck, work / f"delay_{plan.short}")

    # Compare every arc with the kit cell's
    worst = 0.0
    print(f"{'arc':<18} {'kit ps':>8} {'schematic ps':>13} {'drawn ps':>9} {'drawn/kit':>10}")
    for index, arc in enumerate(plan.arcs):
        kit = results[leakage.delay_name(leakage.KIT_SLOT, index, 0)] * 1e12
        schematic = results[leakage.delay_name(0, index, 0)] * 1e12
        drawn = results[f"d_{DRAWN}_a{index}"] * 1e12
        worst = max(worst, drawn / kit)
        print(f"{arc.name:<18} {kit:8.1f} {schematic:13.1f} {drawn:9.1f} {drawn / kit:10.3f}")
    print(f"{plan.short}: slowest drawn arc {worst:.3f} times the kit cell's, bound {leakage.DELAY_LIMIT}")
    if worst > leakage.DELAY_LIMIT:
        exceeded += 1

sys.exit(1 if exceeded else 0)
