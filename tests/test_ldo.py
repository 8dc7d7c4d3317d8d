# =============================================================================
# test_ldo.py : regulator netlist, core operating point and CA sense
# =============================================================================

import copy
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import types

import pytest

from inshape.regulator import ldo, schematic
from inshape.core.figures import FigureError
from inshape.primitives import mos
from inshape.sizing import point
from inshape.regulator.schematic import Block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "ca_sense_inverted.patch")

VOUT_TARGET = 1.8
VOUT_WINDOW = 0.02
GATE_GAIN_MIN = 100.0


def bias_source():
    """The real bias block where inshape/regulator/bias.py exists, else the deck's stand-ins."""
    return "block" if importlib.util.find_spec("inshape.regulator.bias") else "ideal"


# -----------------------------------------------------------------------------
# Stand-in blocks for the assembly tests
# -----------------------------------------------------------------------------

UNIT = {"ldo_test_unit_n": (mos.build, dict(kind="nfet", w=2, l=4, fingers=1)),
        "ldo_test_unit_p": (mos.build, dict(kind="pfet", w=2, l=4, fingers=1))}


def fake_module(name, block):
    module = types.ModuleType(f"inshape.{name}")
    module.block = lambda tables: block
    return module


@pytest.fixture
def stand_ins(monkeypatch):
    """inshape.regulator.bias and inshape.regulator.control replaced by blocks of one transistor each."""
    bias = Block("ldo_bias", ldo.BIAS[2], ["XSTANDN NB NB VSS VSS ldo_test_unit_n",
                                           "XSTANDP PB PB VIN VIN ldo_test_unit_p"], dict(UNIT))
    control = Block("ldo_ctrl", ldo.CONTROL[2], ["XHOLD GATE PDH VIN VIN ldo_test_unit_p"], dict(UNIT))
    monkeypatch.setitem(sys.modules, "inshape.regulator.bias", fake_module("bias", bias))
    monkeypatch.setitem(sys.modules, "inshape.regulator.control", fake_module("control", control))
    return bias, control


def subcircuits(text):
    """Each subcircuit of a netlist text as name -> (ports, element lines)."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise AssertionError(f"line {number}: .subckt {words[1]} inside {current}")
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise AssertionError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise AssertionError(f"line {number}: {line!r} outside every subcircuit")
        else:
            found[current][1].append(line)
    if current is not None:
        raise AssertionError(f"subcircuit {current} has no .ends")
    return found


def check_structure(text):
    found = subcircuits(text)
    for name, (_, lines) in found.items():
        for line in lines:
            assert line.startswith("X"), f"{name}: {line!r} is not a subcircuit instance"
            assert not re.search(r"\sm\s*=", line, re.I), f"{name}: {line!r} uses m="
    return found


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def test_committed_point_gives_whole_tail_units():
    found = ldo.design(point.tables())
    assert ldo.tail_units(found) * found.ib == pytest.approx(found.i_ea)


@pytest.mark.parametrize("table, key, value", [
    ("design", "i_ea", None), ("design", "i_ea", -6e-6), ("design", "ib", "0.25u"),
    ("design", "k", 4.0), ("design", "k", True), ("design", "unit", [2]), ("design", "unit", [2, 0]),
    ("error_amplifier", "pair_fingers", 0), ("error_amplifier", "load_unit", "4x4"),
    ("error_amplifier", "load_fingers", None)])
def test_bad_design_point_is_named(table, key, value):
    tables = copy.deepcopy(point.tables())
    if value is None:
        del tables[table][key]
    else:
        tables[table][key] = value
    with pytest.raises(ldo.LdoError, match=rf"\[{table}\] {key}"):
        ldo.design(tables)


def test_missing_table_is_named():
    tables = copy.deepcopy(point.tables())
    del tables["error_amplifier"]
    with pytest.raises(ldo.LdoError, match=r"no \[error_amplifier\] table"):
        ldo.design(tables)


@pytest.mark.parametrize("excess, whole", [(0.9e-6, True), (1.1e-6, False)])
def test_tail_current_in_whole_units(excess, whole):
    tables = copy.deepcopy(point.tables())
    values = tables["design"]
    values["i_ea"] = values["ib"] * 24 * (1 + excess)
    if whole:
        assert ldo.tail_units(ldo.design(tables)) == 24
    else:
        with pytest.raises(ldo.LdoError, match="i_ea"):
            ldo.design(tables)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_regulator_with_stand_ins_holds_only_instances(stand_ins):
    text = schematic.text(ldo.block(), ldo.header())
    found = check_structure(text)
    ports, lines = found["ldo"]
    assert ports == ldo.PORTS
    nets = {word for line in lines for word in line.split()[1:-1]}
    assert set(ldo.NETS) <= nets
    assert {"ldo_bias", "ldo_ctrl"} <= set(found)
    core = {line.split()[-1] for line in lines} - {"ldo_bias", "ldo_ctrl"}
    assert all(name.startswith("ldo_") for name in core)


def test_regulator_netlist_with_its_own_blocks():
    text = schematic.text(ldo.block(), ldo.header())
    found = check_structure(text)
    assert found["ldo"][0] == ldo.PORTS
    nets = {word for line in found["ldo"][1] for word in line.split()[1:-1]}
    assert set(ldo.NETS) <= nets
    assert found["ldo_bias"][0] == ldo.BIAS[2]
    assert found["ldo_ctrl"][0] == ldo.CONTROL[2]


def test_command_writes_the_netlist(stand_ins, tmp_path, capsys):
    assert ldo.main(["--out", str(tmp_path)]) == 0
    written = tmp_path / "spice" / "ldo.spice"
    text = written.read_text()
    assert text.startswith("* ldo.spice : generated by python -m inshape.regulator.ldo")
    check_structure(text)
    assert f"wrote {written}" in capsys.readouterr().out


def test_unwritable_folder_fails(stand_ins, tmp_path, capsys):
    blocked = tmp_path / "file"
    blocked.write_text("")
    assert ldo.main(["--out", str(blocked)]) == 1
    assert "python -m inshape.regulator.ldo:" in capsys.readouterr().err


@pytest.mark.parametrize("module", ["bias", "control"])
def test_missing_block_module_is_named(stand_ins, monkeypatch, module):
    monkeypatch.setitem(sys.modules, f"inshape.regulator.{module}", None)
    with pytest.raises(ldo.LdoError, match=rf"inshape/regulator/{module}.py is missing"):
        ldo.block()


def test_block_with_wrong_ports_fails(stand_ins, monkeypatch):
    wrong = Block("ldo_bias", ["VIN", "VSS", "NB", "PB"], [], {})
    monkeypatch.setitem(sys.modules, "inshape.regulator.bias", fake_module("bias", wrong))
    with pytest.raises(ldo.LdoError, match="expected ldo_bias with ports VIN VSS PDH NB PB"):
        ldo.block()


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(point.PointError, match="no such design-point file"):
        ldo.core_block(str(tmp_path / "none.toml"))


# -----------------------------------------------------------------------------
# Bench output and the CA lead
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lead, inside", [(90.0, True), (70.1, True), (69.9, False), (109.9, True),
                                          (110.1, False), (-90.0, False), (450.0, True), (-270.0, True)])
def test_lead_window(lead, inside):
    assert (ldo.lead_error(lead) == 0) is inside


@pytest.mark.parametrize("lead", [float("nan"), float("inf"), "90", None, True])
def test_lead_that_is_no_angle_fails(lead):
    with pytest.raises(ldo.BenchError):
        ldo.lead_error(lead)


def printed(index=0, skip=(), **override):
    values = {name: 1.0 for name in ldo.NAMES}
    values.update(override)
    return "\n".join(f"{name}_{index} = {value}" for name, value in values.items() if name not in skip)


def test_bench_output_is_read():
    rows = ldo.read_bench(printed(lead_re="0.0", lead_im="2.0", supply="3e-5", bias="1e-6"), [2e-5])
    assert rows[0]["lead"] == pytest.approx(90.0)
    assert rows[0]["quiescent"] == pytest.approx(1.1e-5)


@pytest.mark.parametrize("output, message", [
    (printed(skip=("gain",)), "figure gain_0 is missing"),
    (printed(vout="1.8V"), "line 1: vout_0 = '1.8V' is not a number"),
    (printed(vout="nan"), "line 1: vout_0 is nan, not a finite number"),
    (printed() + "\nvout_0 = 1.8", r"line 14: vout_0 is printed twice \(first on line 1\)"),
    (printed() + "\nvout_1 = 1.8", "line 14: vout_1 is not a figure of this run"),
    ("", "empty, so no figure can be read")])
def test_garbled_bench_output_fails(output, message):
    with pytest.raises(FigureError, match=message):
        ldo.read_bench(output, [50e-6])


def test_second_load_missing_fails():
    with pytest.raises(FigureError, match="figures vout_1, gate_1, .*, lead_im_1 are missing"):
        ldo.read_bench(printed(0), [50e-6, 20e-3])


def test_finger_list_of_a_missing_cell_fails():
    with pytest.raises(ldo.BenchError, match="no subcircuit ldo_none"):
        ldo.fingers(".subckt ldo_pass D G S B\n.ends ldo_pass\n", "ldo_none")


def test_unknown_corner_fails():
    with pytest.raises(ldo.BenchError, match="corner 'tx'"):
        ldo.bench_deck("bench.spice", "", corner="tx", ib=2.5e-7)


# -----------------------------------------------------------------------------
# Core at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    return ldo.run_bench(str(folder), bias=bias_source())


def test_core_operating_point_and_ca_sense(core_rows):
    print(f"\ncore at tt, VIN 3.3 V, 100 pF, bias from {bias_source()}")
    print(f"  {'load':>8} {'VOUT V':>8} {'GATE V':>7} {'gain':>6} {'lead deg':>8} {'Iq uA':>6} "
          f"{'EA uA':>6} {'CA uA':>6} {'div uA':>6} {'bias uA':>7} {'CA DC nA':>8}")
    for row in core_rows:
        print(f"  {row['load'] * 1e3:>6g} mA {row['vout']:>8.4f} {row['gate']:>7.3f} {row['gain']:>6.0f} "
              f"{row['lead']:>8.1f} {row['quiescent'] * 1e6:>6.2f} {row['ea'] * 1e6:>6.2f} "
              f"{row['ca'] * 1e6:>6.2f} {row['divider'] * 1e6:>6.2f} {row['bias'] * 1e6:>7.2f} "
              f"{row['caout'] * 1e9:>8.1f}")
    for row in core_rows:
        assert abs(row["vout"] - VOUT_TARGET) < VOUT_WINDOW
        assert row["gain"] >= GATE_GAIN_MIN
        assert ldo.lead_error(row["lead"]) == 0, f"CA lead {row['lead']:.1f} deg at {row['load']:g} A"
        branches = row["ea"] + row["ca"] + row["pass"]
        assert branches == pytest.approx(row["supply"], rel=1e-3, abs=50e-9)


def test_inverted_ca_sense_fails_the_lead_check(tmp_path):
    with open(PATCH) as stream:
        assert stream.readline().startswith("# Deliberate test bug")

    shutil.copytree(os.path.join(ROOT, "inshape"), tmp_path / "inshape",
                    ignore=shutil.ignore_patterns("__pycache__"))
    os.makedirs(tmp_path / "signoff")
    shutil.copy(os.path.join(ROOT, "signoff", "ldo.limits.toml"), tmp_path / "signoff")
    shutil.copytree(os.path.join(ROOT, "tests", "cases"), tmp_path / "tests" / "cases")
    applied = subprocess.run(["git", "apply", "-p1", PATCH], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "ldo_ca_fold" not in (tmp_path / "inshape" / "regulator" / "ldo.py").read_text()

    source = ("from inshape.regulator import ldo\n"
              f"for row in ldo.run_bench({str(tmp_path / 'run')!r}, bias={bias_source()!r}):\n"
              "    print('lead', row['lead'], ldo.lead_error(row['lead']))\n")
    run = subprocess.run([sys.executable, "-c", source], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert run.returncode == 0, run.stderr[-2000:]
    leads = [line.split() for line in run.stdout.splitlines() if line.startswith("lead ")]
    assert len(leads) == len(ldo.BENCH_LOADS)
    assert all(float(error) > 0 for _, _, error in leads), run.stdout
