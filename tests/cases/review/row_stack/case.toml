# Stacked rows of every cell, every flip, at random offsets
kind = "cells"
kit = "sky130"
name = "review_row_stack"

[library]
cells = ["review_stack"]
layout = "build/review/row_stack/{cell}.gds"
schematic = "tests/cases/review/row_stack/{cell}.spice"

[[cell]]
name = "review_stack"
row = false
