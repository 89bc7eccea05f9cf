# lvs faults of the signoff configuration

import sys
import tomllib
from pathlib import Path

config = tomllib.loads(Path(sys.argv[1]).read_text())
found = 0
for fault in config.get("fault", []):
    name = fault.get("name", Path(fault["patch"]).stem)
    judged = fault.get("fails") or f"says '{fault.get('says')}' after '{fault.get('command')}'"
    print(f"  {name}: {fault['patch']}, {judged}")
    if fault.get("fails") == "lvs" and "einvp_1" in fault["patch"]:
        found += 1
print(f"einvp_1 faults that lvs must catch: {found}")
sys.exit(0 if found else 1)
