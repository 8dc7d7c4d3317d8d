# =============================================================================
# test_compcap.py : drawn compensation capacitance bench
# =============================================================================

import os
import subprocess
import sys

import pytest

from inshape.primitives import mimarray
from inshape.regulator import ldo
from inshape.sizing import search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import compcap  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def run(tmp_path, text=None, environment=None):
    """Exit code, standard output and error of the bench on one netlist."""
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    if text is not None:
        path = tmp_path / "netlist.spice"
        path.write_text(text)
        env["SIGNOFF_NETLIST"] = str(path)
    env.update(environment or {})
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "compcap.py")], env=env,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


# -----------------------------------------------------------------------------
# The regulator
# -----------------------------------------------------------------------------

def test_regulator_netlist_gives_the_drawn_arrays(tmp_path):
    with open(ldo.write(str(tmp_path))) as stream:
        code, out, err = run(tmp_path, stream.read())
    assert code == 0, err
    found = figures(out)
    committed = search.read_point(search.POINT_FILE)
    cc, cm = mimarray.choose(committed.cc), mimarray.choose(committed.cm)
    assert found["cc_pf"] == pytest.approx(cc.value * 1e12, rel=1e-5)
    assert found["cm_pf"] == pytest.approx(cm.value * 1e12, rel=1e-5)
    assert found["ccomp_pf"] == pytest.approx(search.drawn_capacitance(committed) * 1e12, rel=1e-5)
    assert found["mim_units"] == cc.units + cm.units


def test_regulator_without_cm_fails(tmp_path):
    with open(ldo.write(str(tmp_path))) as stream:
        text = stream.read()
    assert "XCM GATE VOUT ldo_cm\n" in text
    code, _, err = run(tmp_path, text.replace("XCM GATE VOUT ldo_cm\n", ""))
    assert code == 1
    assert "cm (GATE to VOUT)" in err and "cc (" not in err


# -----------------------------------------------------------------------------
# Counting
# -----------------------------------------------------------------------------

def test_nested_cells_either_orientation_and_multiplier(tmp_path):
    code, out, err = run(tmp_path, case("compcap_nested.sp"))
    assert code == 0, err
    found = figures(out)
    unit = mimarray.unit_value(10, 10) * 1e12
    assert found["cc_pf"] == pytest.approx(unit)
    assert found["cm_pf"] == pytest.approx(2 * unit + 2 * mimarray.unit_value(5, 5) * 1e12)
    # the bias generator's capacitor and the plain capacitor are not compensation
    assert found["mim_units"] == 4


def test_flat_extracted_names_and_units(tmp_path):
    code, out, err = run(tmp_path, case("compcap_flat.sp"))
    assert code == 0, err
    found = figures(out)
    assert found["cc_pf"] == pytest.approx(mimarray.unit_value(10, 10) * 1e12)
    assert found["cm_pf"] == pytest.approx(mimarray.unit_value(20, 20) * 1e12)


def test_unit_by_hand():
    # 2 fF/um2 over (10 + 0.15) um squared
    assert compcap.mim_value(["XC1", "A", "B", compcap.MIM, "w=10", "l=10"], "here") == pytest.approx(206.045e-15)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_neither_capacitor_fails(tmp_path):
    text = case("compcap_nested.sp").replace("XCC CAX VOUT unit\n", "").replace("XCM GATE VOUT pair\n", "")
    text = text.replace("XCM2 VOUT GATE", "XCM2 VOUT VSS")
    code, out, err = run(tmp_path, text)
    assert code == 1 and out == ""
    assert "cc (CAX to VOUT) and cm (GATE to VOUT)" in err


@pytest.mark.parametrize("change, message", [
    (("w=10 l=10", "w=ten l=10"), "unreadable size 'ten'"),
    (("w=10 l=10", "l=10"), "without w"),
    (("XCC CAX VOUT unit", "XCC CAX VOUT nosuch"), "subcircuit nosuch is not in the netlist"),
    (("XCC CAX VOUT unit", "XCC CAX unit"), "1 nodes for unit's 2 ports"),
    (("XCC CAX VOUT unit", "XCC unit"), "too few nodes"),
    (("XA TOP BOT unit", "XA TOP BOT pair"), "hierarchy deeper"),
    (("+ m=2", "+ m=0"), "multiplier"),
    ((".ends ldo\n", ""), ".subckt ldo has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    text = case("compcap_nested.sp")
    assert change[0] in text
    code, out, err = run(tmp_path, text.replace(*change, 1))
    assert code == 1 and out == ""
    assert message in err


def test_netlist_without_the_cell_fails(tmp_path):
    code, _, err = run(tmp_path, case("compcap_nested.sp").replace(".subckt ldo ", ".subckt other "))
    assert code == 1 and "no .subckt ldo" in err


def test_missing_netlist_fails(tmp_path):
    code, _, err = run(tmp_path, environment={"SIGNOFF_NETLIST": str(tmp_path / "nosuch.spice")})
    assert code == 2 and "nosuch.spice" in err
    code, _, err = run(tmp_path)
    assert code == 2 and "SIGNOFF_NETLIST is not set" in err
