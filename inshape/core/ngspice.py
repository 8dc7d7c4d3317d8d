# =============================================================================
# ngspice.py : one-thread ngspice runs with the kit's models
# =============================================================================

import os
import re
import shutil
import subprocess

FAILURE = re.compile(r"error|abort|could not|cannot|not found|unknown|fatal|singular", re.I)


class SimulationError(RuntimeError):
    pass


def kit_file(*parts):
    """A file of the kit's combined models, or a clear error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", *parts)
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file in the kit")
    return path


def library():
    return kit_file("sky130.lib.spice")


def run(folder, deck, limit=300):
    """Run ngspice on one deck in folder, on one thread, and return its output.

    limit is a time-out in seconds for a run that hangs, not a pass mark.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT", "")
    spinit = os.path.join(root, "sky130A", "libs.tech", "combined", "spinit")
    if not os.path.isfile(spinit):
        raise SimulationError(f"{spinit}: no such file in the kit")
    os.makedirs(folder, exist_ok=True)
    with open(spinit) as stream:
        start = stream.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(start.rstrip("\n") + "\nset num_threads=1\n")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {folder}/run.sp within {limit} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with status {done.returncode}:\n{output[-2000:]}")
    # the title line is echoed as it stands, so a cell name cannot pass for a failure
    failures = [line.strip() for line in output.splitlines()
                if FAILURE.search(line) and not line.startswith("Circuit:")]
    if failures:
        raise SimulationError(f"ngspice reported {failures[0]!r}"
                              + (f" and {len(failures) - 1} more" if len(failures) > 1 else ""))
    return output
