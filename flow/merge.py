# alu8_sel GDS merge

import os
import sys

import klayout.db as db

# Read the run's arguments, given by klayout -rd
arguments = {name: globals().get(name) for name in ("tech", "lefs", "gds_files", "def_file", "top", "out")}
missing = [name for name, value in arguments.items() if not value]
if missing:
    print(f"merge.py: missing -rd {', '.join(missing)}", file=sys.stderr)
    sys.exit(2)

# Refuse a missing input, which KLayout would pass over with a warning
for path in [tech, def_file, *lefs.split(), *gds_files.split()]:
    if not os.path.isfile(path):
        print(f"merge.py: {path} is missing", file=sys.stderr)
        sys.exit(1)

# Load each cell's own GDS
cells = {}
layouts = []
for path in gds_files.split():
    layout = db.Layout()
    layout.read(path)
    layouts.append(layout)
    for cell in layout.top_cells():
        cells[cell.name] = layout

# Read the DEF with the cells' GDS in place of their LEF
technology = db.Technology()
technology.load(tech)
options = technology.load_layout_options
config = options.lefdef_config
config.lef_files = lefs.split()
config.macro_layouts = layouts
config.macro_resolution_mode = 2
config.read_lef_with_def = False
merged = db.Layout()
merged.read(def_file, options)

# Refuse a placed cell that has no GDS
top_cell = merged.cell(top)
if top_cell is None:
    print(f"merge.py: {def_file} has no top cell {top}", file=sys.stderr)
    sys.exit(1)
placed = {merged.cell(index).name for index in top_cell.each_child_cell()}
unknown = sorted(name for name in placed if name.startswith("calm_sc12t__") and name not in cells)
if unknown:
    print(f"merge.py: no GDS for {', '.join(unknown)}", file=sys.stderr)
    sys.exit(1)
for name in sorted(name for name in placed if name in cells):
    cell = merged.cell(name)
    if cell.is_empty():
        print(f"merge.py: {name} is empty after the merge", file=sys.stderr)
        sys.exit(1)

# Write without timestamps, so that one DEF gives one GDS
save = db.SaveLayoutOptions()
save.gds2_write_timestamps = False
merged.write(out, save)
print(f"merge.py: wrote {out} with {len(placed)} cell kinds under {top}")
