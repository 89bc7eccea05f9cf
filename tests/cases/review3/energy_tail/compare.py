"""Energy tail comparison"""

import sys
from pathlib import Path

from calm.pdk import spice_lib
from calm.spice import run_deck

work, shared = Path(sys.argv[1]), Path(sys.argv[2])
sys.path.insert(0, str(shared))
import liberty_groups  # noqa: E402

VDD = 1.8
TOLERANCE = 0.10
WINDOW_NS = 60.0
START_NS = 0.05

# Read the table point: lightest slew, heaviest load
library = liberty_groups.read(work / "lib" / "calm_sc12t__tt_025C_1v80.lib")
pin = library.find("cell", "calm_sc12t__einvp_1")[0].find("pin", "Z")[0]
groups = [group for group in pin.find("internal_power")
          if group.attributes.get("related_pin") == "A" and group.attributes.get("when") == "TE"]
if len(groups) != 1:
    print(f"cannot judge: {len(groups)} internal_power groups of Z from A when TE")
    sys.exit(2)
slews, loads, values = groups[0].table("rise_power")
slew_ns, index_pf = slews[0], loads[-1]
table_fj = values[0][-1] * 1e3
print(f"Liberty rise_power from A when TE at slew {slew_ns:g} ns, load index {index_pf:g} pF: {table_fj:.3f} fJ")

# Take the external load from the index, which holds Z's own capacitance, and add that
# capacitance's C V^2 back to the table, so both sides are the energy beyond the external load's
own_pf = float(pin.attributes["capacitance"])
load_pf = index_pf - own_pf
table_fj += own_pf * VDD * VDD * 1e3
print(f"Z's own {own_pf:g} pF added back: {table_fj:.3f} fJ beyond the C V^2 of {load_pf:g} pF external")

# Simulate A falling with Z rising, until long after the load has charged
ramp = slew_ns / 0.6
deck = f"""* einvp_1 A fall, Z rise, TE high, long window
.lib {spice_lib()} tt
.temp 25
.option gmin=1e-15
.include {work}/build/extracted/calm_sc12t__einvp_1.spice
vpwr vpwr 0 {VDD}
va a 0 pulse({VDD} 0 {START_NS}n {ramp:g}n {ramp:g}n 200n 400n)
vte te 0 {VDD}
xdut a te 0 0 vpwr vpwr z calm_sc12t__einvp_1
cload z 0 {load_pf:g}p
.control
tran 1p {START_NS + WINDOW_NS:g}n 0 5p
meas tran charge integ i(vpwr) from={START_NS}n to={START_NS + WINDOW_NS:g}n
meas tran settled avg i(vpwr) from={START_NS + WINDOW_NS - 5:g}n to={START_NS + WINDOW_NS:g}n
meas tran tail avg i(vpwr) from={START_NS + 0.9 * WINDOW_NS:g}n to={START_NS + WINDOW_NS:g}n
.endc
.end
"""
results = run_deck(deck, work / "reference")
supplied = -VDD * results["charge"]
leakage = -VDD * results["settled"] * WINDOW_NS * 1e-9
load = load_pf * 1e-12 * VDD * VDD
reference_fj = (supplied - leakage - load) * 1e15
print(f"reference: supply {supplied * 1e15:.3f} fJ, less leakage {leakage * 1e15:.2e} fJ "
      f"(settled supply current {-results['settled'] * 1e12:.3f} pA), less C V^2 {load * 1e15:.3f} fJ: "
      f"{reference_fj:.3f} fJ")

error = (table_fj - reference_fj) / reference_fj
print(f"Liberty against reference: {error:+.1%} (allowed {TOLERANCE:.0%})")
sys.exit(1 if abs(error) > TOLERANCE else 0)
