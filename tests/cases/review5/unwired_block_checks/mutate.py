# Block check mutations

import sys
from pathlib import Path

MUTATIONS = {
    "supply_pins": ("calm/block/flow.py", "    check_supply_pins(def_text)\n", ""),
    "reach_units": ("calm/block/flow.py", "    reach = reach_nm() / 1000\n", "    reach = reach_nm()\n"),
    "merge_refusal": ("flow/merge.py", "if unknown:\n", "if False:\n"),
}

root, name = Path(sys.argv[1]), sys.argv[2]
path, old, new = MUTATIONS[name]
text = (root / path).read_text()
if text.count(old) != 1:
    print(f"mutate.py: '{old.strip()}' is not once in {path}")
    sys.exit(1)
(root / path).write_text(text.replace(old, new))
print(f"mutate.py: {name}: {path}: '{old.strip()}' -> '{new.strip()}'")
