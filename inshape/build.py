# =============================================================================
# build.py : build every layout and netlist into build/
# =============================================================================

import argparse
import sys

from inshape import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m inshape.build")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        paths = cells.build_all(args.out)
    except (OSError, ValueError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for gds, spice in paths:
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
