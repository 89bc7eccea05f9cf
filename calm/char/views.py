"""Liberty and models from the results at hand"""

import sys

from .decks import BenchError, corner
from .liberty import LibertyError
from .run import CharError, write_views


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m calm.char.views CORNER", file=sys.stderr)
        return 2

    # Write from build/char without simulating again
    try:
        path = write_views(corner(arguments[0]))
    except (BenchError, CharError, LibertyError) as error:
        print(f"calm.char.views: {error}", file=sys.stderr)
        return 2
    return 0 if path is not None else 1


if __name__ == "__main__":
    sys.exit(main())
