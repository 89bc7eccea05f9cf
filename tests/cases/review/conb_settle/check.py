"""conb_1 start-up case"""

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from calm import pdk
from calm.char.run import workers
from calm.spice import run_deck

HERE = Path(__file__).resolve().parent
NETLIST = Path("build/extracted/calm_sc12t__conb_1.spice")
TOLERANCE = 0.10

# Documented figures: HI at 90 % of VDD and LO's peak
RUNS = [
    ("supply ramp, tt 25 C 1.8 V", "tt", 25, 1.8, "20n", "10p", {"hi_settled": 1.11e-9, "lo_peak": 0.79}),
    ("supply ramp, ss 100 C 1.6 V", "ss", 100, 1.6, "20n", "10p", {"hi_settled": 1.37e-9, "lo_peak": 0.72}),
]


def deck(corner, temp, vdd, stop, step):
    text = (HERE / "ramp.spice").read_text()
    for key, value in (("SPICE_LIB", pdk.spice_lib()), ("NETLIST", NETLIST.resolve()), ("CORNER", corner),
                       ("TEMP", temp), ("VDD", vdd), ("STOP", stop), ("STEP", step)):
        text = text.replace(f"@{key}@", str(value))
    return text


def simulate(out, index, run):
    name, corner, temp, vdd, stop, step, _ = run
    return run_deck(deck(corner, temp, vdd, stop, step), out / f"run_{index}")


def main(out):
    out = Path(out)
    if not NETLIST.is_file():
        print(f"conb_settle: {NETLIST} is missing: run signoff extract signoff/calm.toml calm_sc12t__conb_1")
        return 2
    shutil.rmtree(out, ignore_errors=True)
    print(f"conb_settle: {len(RUNS)} ngspice runs on {NETLIST}")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(lambda item: simulate(out, *item), enumerate(RUNS)))

    # Compare each figure with the documented one
    misses = 0
    for (name, *_, documented), results in zip(RUNS, found):
        for figure, expected in documented.items():
            value = results[figure]
            status = "ok" if abs(value - expected) <= TOLERANCE * expected else "MISS"
            misses += status == "MISS"
            print(f"{status:4}  {name}: {figure} {value:.4g}, documented {expected:.4g}")
    if misses:
        print(f"conb_settle: {misses} figures moved more than {TOLERANCE:.0%} from the documented ones")
        return 1
    print("conb_settle: every figure is within 10 % of the documented one")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/review/conb_settle"))
