# =============================================================================
# test_dc_bench.py : dc bench figures against hand values
# =============================================================================

import os

import pytest

from inshape.regulator import ldo
from inshape.core import figures, ngspice
from inshape.sizing import point

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "dc.sp")
FIGURES = ("vout_mv", "iq_ua", "loadreg_mv", "ibias_na", "gate_swing_mv", "gate_gain_light", "gate_gain_heavy",
           "state_on")

# static currents of the bias generator and the control block at tt, from
# their own tests (tests/test_bias.py, tests/test_control.py)
BIAS_OWN = 2.3e-6
CONTROL_OWN = 0.8e-6
DIVIDER = 360e3
BETA = 2 / 3


def deck(netlist, vin=3.3, section="tt", temp=27, change=None):
    """The bench as signoff runs it: models, temperature and vdd ahead of its body."""
    with open(BENCH) as stream:
        title, body = stream.read().split("\n", 1)
    if change:
        old, new = change
        assert old in body, f"{old!r} is not in the bench"
        body = body.replace(old, new)
    head = [title, f".lib {ngspice.library()} {section}", f".temp {temp}", f".param vdd={vin}",
            f".include {netlist}"]
    return "\n".join(head) + "\n" + body


def run(folder, text):
    return figures.read(ngspice.run(folder, text), FIGURES, f"ngspice output of {folder}/run.sp")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ldo")
    return ldo.write(str(folder))


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    return run(str(tmp_path_factory.mktemp("dc")), deck(netlist))


def test_bench_prints_every_figure_in_on(typical):
    assert typical["state_on"] == 1
    assert 1710 < typical["vout_mv"] < 1890


def test_quiescent_current_against_the_branch_sum(typical):
    """VIN current less load at tt against the branches counted in bias units."""
    tables = point.tables()
    found = ldo.design(tables)
    unit = typical["ibias_na"] * 1e-9
    tail = ldo.tail_units(found)
    k = tables["design"]["k"]
    # EA tail and its two output branches; CA replica source, fold input,
    # fold output and cancelling source
    units = 2 * tail + 3 + k
    hand = units * unit + 1.8 / DIVIDER + BIAS_OWN + CONTROL_OWN
    ratio = typical["iq_ua"] * 1e-6 / hand
    assert 1 / 1.5 < ratio < 1.5, f"iq {typical['iq_ua']:.2f} uA against {hand * 1e6:.2f} uA by hand"


def test_load_regulation_against_the_gate_swing(typical):
    """Change of VOUT against the gate swing over the EA gain and the feedback factor."""
    gain = (typical["gate_gain_light"] * typical["gate_gain_heavy"]) ** 0.5
    hand = typical["gate_swing_mv"] / (gain * BETA)
    ratio = typical["loadreg_mv"] / hand
    assert 1 / 1.5 < ratio < 1.5, f"loadreg {typical['loadreg_mv']:.2f} mV against {hand:.2f} mV by hand"


def test_powered_down_block_prints_failing_figures(netlist, tmp_path):
    """With PD held asserted the block is never in ON, and every row must fail."""
    found = run(str(tmp_path), deck(netlist, change=("Vpd   pd   0 0", "Vpd   pd   0 1.8")))
    assert found["state_on"] == 0
    assert found["vout_mv"] == 0
    assert found["iq_ua"] > 80
    assert found["loadreg_mv"] > 15


def test_bench_probe_is_the_design_unit():
    """The bench's bias probe must be the unit that the NB sinks use."""
    tables = point.tables()
    width, length = tables["design"]["unit"]
    with open(BENCH) as stream:
        text = stream.read()
    assert f"sky130_fd_pr__nfet_g5v0d10v5 w={width:g} l={length:g}" in text
