# =============================================================================
# sizing_time.py : wall time of the sizing report
# =============================================================================

import statistics
import subprocess
import sys
import time

RUNS = 3


def main():
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        subprocess.run([sys.executable, "-m", "inshape.sizing"], check=True, stdout=subprocess.DEVNULL)
        times.append(time.perf_counter() - start)
    print(f"runs                                   {RUNS}")
    print(f"median of python -m inshape.sizing, s  {statistics.median(times):.2f}")
    print(f"slowest, s                             {max(times):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
