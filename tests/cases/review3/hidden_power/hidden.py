"""Hidden power of mux2_1's select"""

import sys
from pathlib import Path

from calm.pdk import spice_lib
from calm.spice import run_deck

work, shared = Path(sys.argv[1]), Path(sys.argv[2])
sys.path.insert(0, str(shared))
import liberty_groups  # noqa: E402

VDD = 1.8
SLEW_NS = 0.122474
LOAD_PF = 0.00548
HALF_NS = 10.0
LEAST_FJ = 1.0
STILL = ("!A0&!A1", "A0&A1")

# Find groups that cover S toggling with X still
library = liberty_groups.read(work / "lib" / "calm_sc12t__tt_025C_1v80.lib")
cell = library.find("cell", "calm_sc12t__mux2_1")[0]
on_input = cell.find("pin", "S")[0].find("internal_power")
on_output = [group for group in cell.find("pin", "X")[0].find("internal_power")
             if group.attributes.get("related_pin") == "S"]
conditions = [group.attributes.get("when", "") for group in on_output]
print(f"internal_power groups under pin S: {len(on_input)}")
print(f"internal_power groups of X from S: {len(on_output)}, when {', '.join(conditions) or 'none'}")
covered = bool(on_input) or any(not condition or condition.replace(" ", "") in STILL
                                for condition in conditions)

# Simulate S rising and falling with A0 = A1 at the middle grid point
ramp = SLEW_NS / 0.6
figures = {}
for a in (0, 1):
    deck = f"""* mux2_1 S toggles with A0 = A1 = {a}
.lib {spice_lib()} tt
.temp 25
.option gmin=1e-15
.include {work}/build/extracted/calm_sc12t__mux2_1.spice
vpwr vpwr 0 {VDD}
va0 a0 0 {a * VDD}
va1 a1 0 {a * VDD}
vs s 0 pulse(0 {VDD} 0.05n {ramp:g}n {ramp:g}n {HALF_NS - ramp:g}n {4 * HALF_NS}n)
xdut a0 a1 s 0 0 vpwr vpwr x calm_sc12t__mux2_1
cload x 0 {LOAD_PF}p
.control
tran 2p {2 * HALF_NS + 0.05:g}n 0 5p
meas tran rising integ i(vpwr) from=0.05n to={HALF_NS + 0.05:g}n
meas tran falling integ i(vpwr) from={HALF_NS + 0.05:g}n to={2 * HALF_NS + 0.05:g}n
meas tran settled avg i(vpwr) from={2 * HALF_NS - 2:g}n to={2 * HALF_NS + 0.05:g}n
meas tran highest max v(x)
meas tran lowest min v(x)
.endc
.end
"""
    results = run_deck(deck, work / f"still_{a}")
    leakage = -VDD * results["settled"] * HALF_NS * 1e-9
    rise = (-VDD * results["rising"] - leakage) * 1e15
    fall = (-VDD * results["falling"] - leakage) * 1e15
    print(f"A0 = A1 = {a}: X between {results['lowest']:.3f} and {results['highest']:.3f} V; "
          f"S rise {rise:.3f} fJ, S fall {fall:.3f} fJ, sum {rise + fall:.3f} fJ")
    figures[a] = rise + fall

# Compare with the energy that S's output-switching groups carry
for group in on_output:
    rise = group.table("rise_power")[2][3][3] * 1e3
    fall = group.table("fall_power")[2][3][3] * 1e3
    print(f"Liberty X from S when {group.attributes.get('when')}: rise plus fall {rise + fall:.3f} fJ at (3, 3)")

largest = max(figures.values())
if covered:
    sys.exit(0)
sys.exit(1 if largest > LEAST_FJ else 0)
