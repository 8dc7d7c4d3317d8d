# =============================================================================
# test_faults.py : each planted fault changes what it plants into
# =============================================================================

import os
import shutil
import subprocess
import sys

import pytest

import cosim
import netlists
from inshape.checks import ringcheck
from inshape.core import figures, ngspice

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


# -----------------------------------------------------------------------------
# mirror_ratio_quarter
# -----------------------------------------------------------------------------

QUARTER = "mirror_ratio_quarter.patch"

# operating point of the whole regulator, taken in ON as the dc bench takes it
BALANCE_VIN = 3.6
BALANCE_LOAD = "36k"
# output branch of each instance that meets GATE: instance, cell, drain port
GATE_BRANCHES = {"mirror": ("XCAMIRROR", "ldo_ca_mirror", "OUT"),
                 "cancel": ("XCACANCEL", "ldo_ca_cancel", "D"),
                 "ea_source": ("XEALOAD2", "ldo_ea_load_p", "OUT"),
                 "ea_sink": ("XEASINK", "ldo_ea_load_n", "OUT")}
# gate level and the figures of the dc bench's test for ON
STATE = ("gate", "fbmid", "refss", "restart", "pdh", "keep")

# net EA current into GATE, as a share of its source branch, that still counts as balanced
BALANCE_SHARE = 0.05
# DC error allowed on the cut mirror's quarter of the clean sink current
MIRROR_ERROR = 0.05


@pytest.fixture(scope="module")
def quarter(tmp_path_factory):
    """Regulator netlists, clean and patched, and the folder that holds their builds."""
    folder = tmp_path_factory.mktemp("quarter")
    copy = _patched_copy(folder, QUARTER)
    return {"clean": _ldo_netlist(ROOT, folder / "clean"), "cut": _ldo_netlist(copy, folder / "cut"),
            "folder": folder}


def _ratios(netlist, name):
    """Drain, gate and W/L of every finger of a cell."""
    for line in _subcircuit(netlist, name):
        words = line.split()
        values = dict(word.split("=", 1) for word in words[6:])
        yield words[1], words[2], float(values["w"]) / float(values["l"])


def _mirror_gain(netlist):
    output = sum(ratio for drain, gate, ratio in _ratios(netlist, "ldo_ca_mirror") if (drain, gate) == ("OUT", "IN"))
    inputs = sum(ratio for drain, gate, ratio in _ratios(netlist, "ldo_ca_mirror") if (drain, gate) == ("IN", "IN"))
    return output / inputs


def _cancel_size(netlist):
    return sum(ratio for drain, gate, ratio in _ratios(netlist, "ldo_ca_cancel") if (drain, gate) == ("D", "G"))


def test_mirror_ratio_quarter_cuts_the_ratio_and_keeps_the_balance(quarter):
    clean, cut = quarter["clean"], quarter["cut"]
    assert cut != clean

    # CA current gain, from the mirror's W/L on each side
    assert _mirror_gain(cut) > 0
    assert _mirror_gain(clean) == pytest.approx(4 * _mirror_gain(cut))

    # cancelling current, Ib for each finger of the unit W/L
    assert _cancel_size(cut) > 0
    assert _cancel_size(clean) == pytest.approx(4 * _cancel_size(cut))


def _balance_deck(netlist_file, netlist):
    vin = BALANCE_VIN
    lines = [f"* {QUARTER} : currents into GATE at tt, {vin:g} V",
             f".lib {ngspice.library()} tt",
             ".temp 27",
             f".include {netlist_file}",
             "Xdut vin 0 vout vout vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo",
             f"Vin vin 0 {vin}",
             "Vdvdd dvdd 0 1.8",
             "Vref vref 0 1.2",
             "Vpd pd 0 0",
             "Vss3 ss3 0 1.8",
             "Vss2 ss2 0 1.8",
             "Vss1 ss1 0 1.8",
             "Vss0 ss0 0 1.8",
             f"Rload vout 0 {BALANCE_LOAD}",
             f"Vkeep xdut.xcontrol.keep 0 {vin}",
             f".nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vin - 0.8:g} v(xdut.refss)=1.2",
             ".nodeset v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2",
             ".nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0",
             f".nodeset v(xdut.pb)={vin - 1.2:g} v(xdut.xbias.pc)={vin - 1.2:g}",
             ".control",
             "set numdgt=8",
             "op"]
    for name, (instance, cell, drain) in GATE_BRANCHES.items():
        terms = [f"abs(@m.xdut.{instance}.{words[0]}.m{words[5]}[id])".lower()
                 for words in (line.split() for line in _subcircuit(netlist, cell)) if words[1] == drain]
        assert terms, f"{cell} has no finger with its drain on {drain}"
        lines += [f"let {name} = {' + '.join(terms)}", f"print {name}"]
    for name, expression in (("gate", "v(xdut.gate)"), ("fbmid", "v(xdut.fbmid)"), ("refss", "v(xdut.refss)"),
                             ("restart", "v(xdut.xcontrol.restart)"), ("pdh", "v(xdut.pdh)"), ("keep", "i(vkeep)")):
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _balance(folder, name):
    netlist_file = folder / name / "spice" / "ldo.spice"
    run_folder = folder / f"op_{name}"
    output = ngspice.run(str(run_folder), _balance_deck(netlist_file, netlist_file.read_text()))
    found = figures.read(output, [*GATE_BRANCHES, *STATE], f"ngspice output of {run_folder}/run.sp", only=True)

    # the dc bench's test for ON
    low = 0.2 * BALANCE_VIN
    assert found["restart"] < low and found["pdh"] < low, found
    assert 1.15 < found["refss"] < 1.25 and abs(found["keep"]) < 1e-9, found
    assert abs(found["fbmid"] - found["refss"]) < 0.02, found
    return found


def test_mirror_ratio_quarter_keeps_the_dc_balance_at_the_gate(quarter):
    clean = _balance(quarter["folder"], "clean")
    cut = _balance(quarter["folder"], "cut")

    # the mirror sinks a quarter of its clean current
    assert cut["mirror"] == pytest.approx(clean["mirror"] / 4, rel=MIRROR_ERROR), (clean, cut)

    # The EA takes up what the mirror and the cancelling source leave at
    # GATE, so the net of its two output branches is the imbalance there.
    for found in (clean, cut):
        net = found["ea_source"] - found["ea_sink"]
        assert abs(net) < BALANCE_SHARE * found["ea_source"], (clean, cut)


def test_mirror_ratio_quarter_patch_says_what_it_is():
    with open(os.path.join(ROOT, "tests", "faults", QUARTER)) as stream:
        assert stream.readline().startswith("# Deliberate test bug")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_missing_or_garbled_quarter_patch_fails(tmp_path, damage):
    patch = tmp_path / QUARTER
    if damage == "garbled":
        with open(os.path.join(ROOT, "tests", "faults", QUARTER)) as stream:
            text = stream.read()
        garbled = text.replace("fingers=found.k)),", "fingers=found.j)),")
        assert garbled != text
        patch.write_text(garbled)
    with pytest.raises(AssertionError):
        _patched_copy(tmp_path, str(patch))


# -----------------------------------------------------------------------------
# gate_to_input
# -----------------------------------------------------------------------------

SHORT = "gate_to_input.patch"


def _top(netlist):
    return netlists.subcircuits(netlist)["ldo"][1]


def test_gate_to_input_moves_every_gate_connection_onto_vin(tmp_path):
    copy = _patched_copy(tmp_path, SHORT)
    clean = _ldo_netlist(ROOT, tmp_path / "clean")
    short = _ldo_netlist(copy, tmp_path / "short")
    assert short != clean

    clean_top, short_top = _top(clean), _top(short)
    assert next(words for words in clean_top if words[0] == "XPASS")[2] == "GATE"
    assert next(words for words in short_top if words[0] == "XPASS")[2] == "VIN"
    assert not any("GATE" in words for words in short_top)
    assert short_top == [["VIN" if word == "GATE" else word for word in words] for words in clean_top]

    # only the top cell changes
    assert short.split(".subckt ldo ")[0] == clean.split(".subckt ldo ")[0]


def test_gate_to_input_patch_says_what_it_is():
    with open(os.path.join(ROOT, "tests", "faults", SHORT)) as stream:
        assert stream.readline().startswith("# Deliberate test bug")


# -----------------------------------------------------------------------------
# powerdown_inverted
# -----------------------------------------------------------------------------

INVERTED = "powerdown_inverted.patch"
DVDD = 1.8


def test_powerdown_inverted_changes_the_library(tmp_path):
    folder = cosim.copy_for_build(tmp_path / "copy")
    run = subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", INVERTED)],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = cosim.build(folder)
    assert run.returncode == 0, run.stdout + run.stderr

    clean = cosim.states(tmp_path / "clean", os.path.join(ROOT, cosim.LIBRARY))
    inverted = cosim.states(tmp_path / "inverted", os.path.join(folder, cosim.LIBRARY))
    assert (clean["pd_off"], clean["pd_on"]) == (pytest.approx(DVDD), pytest.approx(0, abs=1e-6))
    assert (inverted["pd_off"], inverted["pd_on"]) == (pytest.approx(0, abs=1e-6), pytest.approx(DVDD))
    for bit in range(4):
        assert inverted[f"ss{bit}_on"] == pytest.approx(clean[f"ss{bit}_on"])
