# =============================================================================
# test_faults.py : each planted fault changes what it plants into
# =============================================================================

import os
import shutil
import subprocess
import sys

from inshape.checks import ringcheck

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


def _patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "inshape"), copy / "inshape",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(os.path.join(ROOT, "tests", "cases"), copy / "tests" / "cases")
    shutil.copytree(os.path.join(ROOT, "signoff"), copy / "signoff")
    run = subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", patch)],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy


def _ldo_netlist(root, out):
    run = subprocess.run([sys.executable, "-m", "inshape.regulator.ldo", "--out", str(out)], cwd=root,
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(root)))
    assert run.returncode == 0, run.stdout + run.stderr
    return (out / "spice" / "ldo.spice").read_text()


def _subcircuit(netlist, name):
    lines = netlist.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0].splitlines()
    return [line for line in lines[1:] if line.startswith("X")]


def test_mirror_ratio_quarter_cuts_the_ratio_and_keeps_the_balance(tmp_path):
    clean = _ldo_netlist(ROOT, tmp_path / "clean")
    copy = _patched_copy(tmp_path, "mirror_ratio_quarter.patch")
    cut = _ldo_netlist(copy, tmp_path / "cut")
    assert cut != clean

    def ratio(netlist):
        fingers = _subcircuit(netlist, "ldo_ca_mirror")
        out = sum(1 for line in fingers if line.split()[1] == "OUT")
        into = sum(1 for line in fingers if line.split()[1] == "IN")
        return out / into

    assert ratio(clean) == 4 * ratio(cut)
    # the cancelling source carries as many Ib units as the mirror's output
    def sources(netlist):
        return sum(1 for line in _subcircuit(netlist, "ldo_ca_cancel") if line.split()[2] == "G")

    cancel_clean, cancel_cut = sources(clean), sources(cut)
    assert cancel_clean == 4 * cancel_cut


def test_mirror_ratio_quarter_patch_says_what_it_is():
    with open(os.path.join(ROOT, "tests", "faults", "mirror_ratio_quarter.patch")) as stream:
        assert stream.readline().startswith("# Deliberate test bug")
