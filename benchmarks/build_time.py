# =============================================================================
# build_time.py : wall time of building every cell
# =============================================================================

import statistics
import sys
import tempfile
import time

from inshape import cells

RUNS = 5


def main():
    times = []
    for _ in range(RUNS):
        with tempfile.TemporaryDirectory() as folder:
            start = time.perf_counter()
            cells.build_all(folder)
            times.append(time.perf_counter() - start)
    print(f"cells             {len(cells.CELLS)}")
    print(f"runs              {RUNS}")
    print(f"median build, s   {statistics.median(times):.3f}")
    print(f"slowest build, s  {max(times):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
