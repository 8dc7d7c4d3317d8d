# =============================================================================
# test_faults.py : each planted fault changes what it plants into
# =============================================================================

import os
import shutil
import subprocess
import sys

from inshape import ringcheck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_guard_ring_deleted_changes_the_gds_and_fails(built, tmp_path):
    clean = built / "gds" / "diffpair.gds"
    copy = tmp_path / "diffpair.gds"
    shutil.copy(clean, copy)
    assert ringcheck.check(str(copy)) == []

    run = subprocess.run([sys.executable, "tests/faults/delete_ring.py", str(copy)],
                         capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": ROOT})
    assert run.returncode == 0, run.stderr
    assert copy.read_bytes() != clean.read_bytes()
    failures = ringcheck.check(str(copy))
    assert len(failures) == 10
    assert all("no p-tap ring around it" in line for line in failures)


def test_the_fault_script_says_what_it_is():
    with open(os.path.join(ROOT, "tests", "faults", "delete_ring.py")) as stream:
        assert stream.readline().startswith("# Deliberate test bug")
