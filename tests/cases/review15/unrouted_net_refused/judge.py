# Judge an OpenROAD antenna report as calm block does

import sys
from pathlib import Path

from calm.block.antennas import AntennaReportError, check

folder, root = Path(sys.argv[1]), Path(sys.argv[2])
lefs = [(root / "lef" / name).read_text() for name in ("calm12t.lef", "calm_sc12t__inv_1.lef")]
try:
    nets = check((folder / "antenna.rpt").read_text(), (folder / "openroad.log").read_text(),
                 (folder / "one_pin.def").read_text(), lefs, "")
except AntennaReportError as error:
    print(f"  calm block's check refuses it: {error}")
    sys.exit(1)
print(f"  calm block's check reads it: {len(nets)} nets, {sum(len(pins) for pins in nets.values())} gate pins")
