# =============================================================================
# sizing_time.py : wall time of the sizing report
# =============================================================================

import os
import statistics
import subprocess
import sys
import time

RUNS = 3

# the search is timed on one thread, as the Makefile runs it
ONE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}


def main():
    environment = dict(os.environ, **ONE_THREAD)
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        subprocess.run([sys.executable, "-m", "inshape.sizing"], check=True, stdout=subprocess.DEVNULL,
                       env=environment)
        times.append(time.perf_counter() - start)
    print(f"runs                                   {RUNS}")
    print(f"median of python -m inshape.sizing, s  {statistics.median(times):.2f}")
    print(f"slowest, s                             {max(times):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
