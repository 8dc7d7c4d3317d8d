# =============================================================================
# build_time.py : wall time of building every cell
# =============================================================================

import statistics
import subprocess
import sys
import tempfile
import time

from inshape.primitives import cells

RUNS = 5


def main():
    times = []
    for _ in range(RUNS):
        with tempfile.TemporaryDirectory() as folder:
            start = time.perf_counter()
            subprocess.run([sys.executable, "-m", "inshape.build", "--out", folder],
                           check=True, stdout=subprocess.DEVNULL)
            times.append(time.perf_counter() - start)
    print(f"cells                                 {len(cells.CELLS)}")
    print(f"runs                                  {RUNS}")
    print(f"median of python -m inshape.build, s  {statistics.median(times):.3f}")
    print(f"slowest, s                            {max(times):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
