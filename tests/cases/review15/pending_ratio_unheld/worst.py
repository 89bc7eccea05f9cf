# Worst antenna entry of a report

import sys
from pathlib import Path

from calm.block.antennas import read_report, worst

entry = worst(read_report(Path(sys.argv[1]).read_text()))
print(f"{entry.net} {entry.kind} ratio {entry.ratio:.2f} on {entry.layer} against {entry.required:.2f}"
      f" ({entry.excess:.1f} times its limit) at {entry.pin}")
