# Cut einvp_1's enable poly between the stack and the enable inverter

import sys
from pathlib import Path

MARK = "    shapes.extend(drawing.shapes)\n"
CUT = """
    # Review case break: drop the enable poly between the stack and the enable inverter
    shapes.items = [shape for shape in shapes.items
                    if not (shape.layer == "poly" and shape.net == "TE" and shape.rect.y0 == 1035
                            and shape.rect.x0 < 1600 and shape.rect.x1 > 1250)]
"""

path = Path(sys.argv[1]) / "calm" / "cells" / "einvp.py"
text = path.read_text()
if text.count(MARK) != 1:
    sys.exit("the einvp module has changed, so the cut does not apply")
path.write_text(text.replace(MARK, MARK + CUT))
