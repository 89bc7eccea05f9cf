"""Wrong-sign leakage carried as a bound"""

import sys

from calm.char.decks import Copy, current_name
from calm.char.measure import MeasureError, resolved, state_leakage, worst

VDD = 1.8
CELL = "calm_sc12t__mux2_1"

# Take the committed mux2_1's worst and best states at 25 C, in W at each gmin
FIGURES = {(("A0", 0), ("A1", 0), ("S", 1)): (0.1867e-12, 0.1665e-12),
           (("A0", 1), ("A1", 1), ("S", 0)): (0.0786e-12, 0.0590e-12)}


def states(sign):
    """Leakage states from one supply per copy, its power given the sign asked for."""
    copies, results = [], {}
    for index, (state, pair) in enumerate(FIGURES.items()):
        copy = Copy(index, CELL, state, None, (("supply", f"vpwr_{index}", VDD),))
        copies.append(copy)

        # ngspice gives a delivering source a negative current
        for tag, power in zip(("15", "16"), pair):
            results[current_name(copy, 0, tag)] = -sign * power / VDD
    return state_leakage(results, copies, CELL)


def judged(sign):
    found = states(sign)
    try:
        resolved(found, "total", CELL)
    except MeasureError as error:
        return found, str(error)
    return found, None


# Judge the true sign first, then the turned one
faults = 0
for sign, label in ((1, "as simulated"), (-1, "with the sign turned")):
    found, error = judged(sign)
    print(f"mux2_1 figures {label}:")
    for (_, state), entry in found.items():
        total = entry["total"]
        print(f"  {state}: {total.value * 1e12:+.4f} pW at 1e-15 S, {total.lower_gmin_value * 1e12:+.4f} pW "
              f"at 1e-16 S, floor {total.floor * 1e15:.2f} fW, accepted {total.accepted}, "
              f"carried as {total.figure * 1e12:+.4f} pW")
    if error:
        print(f"  refused: {error}")
        continue
    key = worst(found)
    print(f"  accepted by resolved(); worst state {key[1]} at {found[key]['total'].figure * 1e12:+.4f} pW")
    if sign < 0:
        faults += 1

if faults:
    print("a figure 50 times the floor below zero passes as a positive bound")
    sys.exit(1)
sys.exit(0)
