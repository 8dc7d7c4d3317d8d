# =============================================================================
# build.py : build every layout and netlist into build/
# =============================================================================

import argparse
import sys

from inshape.primitives import cells
from inshape.sizing import point


def build_all(out, path=point.FILE):
    """Every signed-off cell into out, Cc and Cm from the design point at path."""
    return cells.build_all(out, point.tables(path), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inshape.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--point", default=point.FILE, help="design-point file")
    args = parser.parse_args(argv)
    try:
        paths = build_all(args.out, args.point)
    except (OSError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for gds, spice in paths:
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
