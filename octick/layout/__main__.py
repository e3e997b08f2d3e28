import sys

from . import LayoutError
from .build import build


def main(argv):
    if not argv:
        print("usage: python3 -m octick.layout NAME [NAME ...]", file=sys.stderr)
        return 2
    for name in argv:
        try:
            drc = build(name)
        except LayoutError as e:
            print(f"octick.layout: {name}: {e}", file=sys.stderr)
            return 1
        print(f"octick.layout: {name}: built ({drc})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
