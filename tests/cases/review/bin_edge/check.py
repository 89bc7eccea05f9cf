"""Bin edge case"""

import shutil
import sys
from pathlib import Path

from calm import pdk
from calm.models import ModelError, bin_of
from calm.spice import run_deck

HERE = Path(__file__).resolve().parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Sizes on and just past each edge, with the lower edge ngspice must pick
SIZES = [
    (NFET, 0.65, 0.18, 0.15), (NFET, 0.65, 0.181, 0.15), (NFET, 0.65, 0.182, 0.18),
    (NFET, 0.65, 0.185, 0.18), (NFET, 0.65, 0.50, 0.25), (NFET, 0.65, 0.501, 0.25),
    (NFET, 0.65, 0.502, 0.50), (NFET, 0.65, 0.15, 0.15), (NFET, 0.65, 0.149, 0.15),
    (PFET, 1.0, 0.15, 0.15), (PFET, 1.005, 0.15, 0.15), (PFET, 0.42, 0.181, 0.15),
]


def deck():
    devices, shows = [], []
    for index, (device, width, length, _) in enumerate(SIZES):
        devices.append(f"x{index} d 0 0 0 {device} w={width} l={length}")
        shows += [f"echo size {index}", f"showmod m.x{index}.m{device} : lmin lmax wmin wmax"]
    text = (HERE / "edges.spice").read_text()
    return (text.replace("@SPICE_LIB@", str(pdk.spice_lib()))
                .replace("@DEVICES@", "\n".join(devices)).replace("@SHOWMOD@", "\n".join(shows)))


def read_bins(text):
    """Bin edges in um that showmod printed after each size tag."""
    bins, index = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["size"]:
            index = int(words[1])
            bins[index] = {}
        elif index is not None and len(words) == 2 and words[0] in ("lmin", "lmax", "wmin", "wmax"):
            bins[index][words[0]] = round(float(words[1]) * 1e6, 4)
    missing = [index for index in range(len(SIZES)) if len(bins.get(index, {})) != 4]
    if missing:
        raise SystemExit(f"bin_edge: showmod printed no bin for sizes {missing}")
    return bins


def main(out):
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    print("bin_edge: running ngspice on sizes either side of the bin edges")
    run_deck(deck(), out)
    bins = read_bins((out / "ngspice.out").read_text())

    # Compare each bin with calm.models
    misses = 0
    for index, (device, width, length, lower) in enumerate(SIZES):
        seen = bins[index]
        picked = f"L {seen['lmin']:.3f} to {seen['lmax']:.3f}, W {seen['wmin']:.2f} to {seen['wmax']:.2f}"
        try:
            ours = bin_of(device, width, length)
            answer = f"L {ours.lmin_um:.3f} to {ours.lmax_um:.3f}, W {ours.wmin_um:.2f} to {ours.wmax_um:.2f}"
            agrees = (ours.lmin_um, ours.lmax_um, ours.wmin_um, ours.wmax_um) == \
                (seen["lmin"], seen["lmax"], seen["wmin"], seen["wmax"])
        except ModelError as error:
            answer = "refused, off the grid" if "drawing grid" in str(error) else f"refused: {error}"
            agrees = "drawing grid" in str(error)
        expected = seen["lmin"] == lower
        status = "ok" if agrees and expected else "MISS"
        misses += status == "MISS"
        print(f"{status:4}  {device.split('__')[1]} W {width} L {length}: ngspice {picked}; calm.models {answer}")
    if misses:
        print(f"bin_edge: {misses} sizes where ngspice and calm.models disagree, or ngspice moved its edge")
        return 1
    print("bin_edge: calm.models agrees with ngspice on every size on the grid and refuses the rest")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/review/bin_edge"))
