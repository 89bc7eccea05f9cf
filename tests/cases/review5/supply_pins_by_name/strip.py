# Strap removal for the supply pins case

import sys
from pathlib import Path

path = Path(sys.argv[1])
text = path.read_text()
drops = [
    "add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57\n",
    "add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6\n",
    "add_pdn_connect -grid grid -layers {met1 met4}\n",
    "add_pdn_connect -grid grid -layers {met4 met5}\n",
]
pins = ("-voltage_domains CORE -pins met5", "-voltage_domains CORE -pins met1")
for line in drops + [pins[0]]:
    if line not in text:
        print(f"strip.py: {line.strip()} is not in {path}")
        sys.exit(1)
for line in drops:
    text = text.replace(line, "")
path.write_text(text.replace(*pins))
print(f"strip.py: {path} keeps the met1 follow-pins alone, with pins on them")
