# Pending rows for an antenna report

import sys
from pathlib import Path

from calm.block.antennas import entries, read_report


def main():
    report, pending, form = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    nets = read_report(report.read_text())
    rows = []

    # Write one row per violating net, with its worst entry
    for net, pins in sorted(nets.items()):
        found = [entry for entry in entries(pins) if entry.violated]
        if not found:
            continue
        worst = max(found, key=lambda entry: entry.excess)
        if form == "ratio":
            rows.append(f"gap:antenna:{net}  {worst.layer} {worst.kind.lower()} ratio {worst.ratio:.2f}"
                        f" against {worst.required:.2f}; needs a diode")
        else:
            rows.append(f"gap:antenna:{net}")
    pending.write_text(pending.read_text() + "".join(f"{row}\n" for row in rows))
    print(f"{len(rows)} rows, first: {rows[0]}")


if __name__ == "__main__":
    main()
