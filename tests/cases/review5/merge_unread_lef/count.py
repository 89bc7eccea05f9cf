# Via count of a merged block

import sys

import gdstk

library = gdstk.read_gds(sys.argv[1])
tops = [cell for cell in library.top_level() if cell.name == sys.argv[2]]
if not tops:
    print(f"count.py: no top cell {sys.argv[2]} in {sys.argv[1]}")
    sys.exit(1)

# Count via instances in the top cell
names = [reference.cell.name for reference in tops[0].references]
print(sum(1 for name in names if name.startswith("VIA_")))
