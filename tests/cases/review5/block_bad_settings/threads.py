# OpenROAD thread count of calm block

import sys

from calm.block import flow


class Stop(Exception):
    pass


def capture(command, *_, **__):
    print(f"threads: {command[command.index('-threads') + 1]}")
    raise Stop


# Stop at the OpenROAD call, after the flow has read its settings
flow._run = capture
try:
    flow.run(sys.argv[1], sys.argv[2])
except Stop:
    sys.exit(0)
except Exception as error:
    print(f"refused: {type(error).__name__}: {error}")
    sys.exit(3)
print("threads.py: the flow never reached OpenROAD")
sys.exit(1)
