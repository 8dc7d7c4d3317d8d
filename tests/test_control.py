# =============================================================================
# test_control.py : control block at tt, ss_cold and ff_hot
# =============================================================================

import os
import re

import pytest

from inshape.regulator import control, schematic
from inshape.core import ngspice
from inshape.core.figures import FigureError
from inshape.sizing.oppoints import CORNERS

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6
EDGE = 0.1 * US


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

class Wave:
    """Piecewise-linear source built from steps and ramps in time order."""

    def __init__(self, start):
        self.points = [(0.0, start)]

    def step(self, time, value):
        self.points += [(time, self.points[-1][1]), (time + EDGE, value)]
        return self

    def ramp(self, start, stop, value):
        self.points += [(start, self.points[-1][1]), (stop, value)]
        return self

    def __str__(self):
        return "pwl(" + " ".join(f"{time:.7g} {value:.6g}" for time, value in self.points) + ")"


def deck(corner, waves, measures, stop, start):
    """ldo_ctrl with its inputs driven by waves, a 330 kOhm load on GATE and
    500 pF on VOUT, charged to 1.8 V until CHG falls.

    Every run starts with VIN up, from an operating point found by gmin
    stepping alone with the node sets and initial conditions of start. A plain start can stop on a
    singular matrix at ss_cold or land on a false root with the soft-start
    ladder at hundreds of volts, where the xhigh_po voltage coefficient turns
    the resistance negative. The same false root is reached in a transient
    unless chgtol is under the few fC on the ladder nodes, which keeps the
    step control watching them.
    """
    process, temp = CORNERS[corner]
    netlist = schematic.text(control.block(None), "* control block")
    lines = [f"* ldo_ctrl at {corner}", f".lib {ngspice.library()} {process}", f".temp {temp}", netlist,
             *(f"{card} " + " ".join(f"v({node})={value:g}" for node, value in nodes.items())
               for card, nodes in start.items()),
             ".option noopiter method=gear chgtol=1e-16",
             "XC VIN 0 DVDD PD SS3 SS2 SS1 SS0 VINOK VREF REFSS GATE VOUT PDH ldo_ctrl",
             "VR VREF 0 1.2", "RG GATE 0 330k", "CL VOUT 0 500p", "VPRE PRE 0 1.8",
             "SW PRE VOUT CHG 0 charge", ".model charge sw vt=0.5 vh=0.1 ron=10 roff=1e13"]
    lines += [f"V{name} {name} 0 {wave}" for name, wave in waves.items()]
    lines += [".control", f"tran 0.5u {stop / US:g}u"] + [f"meas tran {line}" for line in measures]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# held: PD asserted; ON: RESTART cleared by an earlier PD pulse
HELD = {".nodeset": {"refss": 0}}
ON   = {".nodeset": {"refss": 1.2}, ".ic": {"xc.restart": 0}}


def simulate(folder, corner, waves, measures, stop, start):
    output = ngspice.run(str(folder), deck(corner, waves, measures, stop, start))
    names = [line.split()[0] for line in measures]
    figures = control.read_figures(output, names, f"ngspice output of {folder}/run.sp")
    print(f"{corner}: " + ", ".join(f"{name} = {figures[name]:.5g}" for name in names))
    return figures


def at(name, signal, time):
    return f"{name} find {signal} at={time / US:g}u"


def average(name, signal, start, stop):
    return f"{name} avg {signal} from={start / US:g}u to={stop / US:g}u"


def thresholds(slow_down, slow_up):
    """VIN where VGOOD falls during the slow ramp from slow_down and rises during that from slow_up."""
    return [f"t_fall when v(xc.vgood)=v(vin)*0.5 fall=1 td={slow_down / US:g}u",
            "fall find v(vin) at=t_fall",
            f"t_rise when v(xc.vgood)=v(vin)*0.5 rise=1 td={slow_up / US:g}u",
            "rise find v(vin) at=t_rise"]


SLOW = 160 * US


def window(vin, start):
    """VIN down from 3.6 V through the window and back up, 5 mV/us between 1.3 V and 2.1 V."""
    vin.ramp(start, start + 5 * US, 2.1).ramp(start + 5 * US, start + 5 * US + SLOW, 1.3)
    vin.ramp(start + 5 * US + SLOW, start + 5 * US + 2 * SLOW, 2.1)
    return start + 5 * US, start + 5 * US + SLOW


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """tt: ON, DVDD lost, power-up with PD low, PD pulse, soft start, dip, discharge."""
    vin = Wave(3.6).ramp(40 * US, 45 * US, 0).ramp(60 * US, 65 * US, 1.3)
    vin.ramp(65 * US, 65 * US + SLOW, 2.1).ramp(225 * US, 230 * US, 3.6)
    vin.ramp(320 * US, 325 * US, 2.1).ramp(325 * US, 325 * US + SLOW, 1.3).ramp(490 * US, 495 * US, 2.1)
    waves = {"VIN": vin, "DVDD": Wave(1.8).step(20 * US, 0).step(55 * US, 1.8),
             "PD": Wave(0).step(250 * US, 1.8).step(260 * US, 0).step(520 * US, 1.8),
             "CHG": Wave(1).step(520 * US, 0)}
    for bit in range(4):
        waves[f"SS{bit}"] = Wave(1.8).step(10 * US, 0).step((280 + 10 * bit) * US, 1.8).step(320 * US, 0)
    measures = [
        average("ivin", "i(vvin)", 1 * US, 5 * US), average("ivref", "i(vr)", 1 * US, 5 * US),
        at("gate_on", "v(gate)", 5 * US), at("refss_on", "v(refss)", 5 * US),
        at("vin_bare", "v(vin)", 35 * US), at("pdh_bare", "v(pdh)", 35 * US),
        at("gate_bare", "v(gate)", 35 * US), at("refss_bare", "v(refss)", 35 * US),
        at("vinok_bare", "v(vinok)", 35 * US), at("vinok_no_vin", "v(vinok)", 58 * US),
        "t_rise when v(xc.vgood)=v(vin)*0.5 rise=1 td=65u", "rise find v(vin) at=t_rise",
        at("restart_up", "v(xc.restart)", 240 * US), at("vinok_up", "v(vinok)", 240 * US),
        at("restart_pd", "v(xc.restart)", 270 * US), at("vinok_pd", "v(vinok)", 270 * US),
        *(at(f"level{code}", "v(refss)", (278 + 10 * code) * US) for code in range(5)),
        "t_fall when v(xc.vgood)=v(vin)*0.5 fall=1 td=325u", "fall find v(vin) at=t_fall",
        at("restart_dip", "v(xc.restart)", 488 * US), at("vinok_dip", "v(vinok)", 488 * US),
        at("restart_back", "v(xc.restart)", 515 * US), at("vinok_back", "v(vinok)", 515 * US),
        "t_drained when v(vout)=0.1 fall=1 td=520u",
    ]
    return simulate(tmp_path_factory.mktemp("tt"), "tt", waves, measures, 545 * US, ON)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    """ss_cold, DVDD 1.62 V, VIN 3.6 V: PD and SS through the shifters, then the window."""
    vin = Wave(3.6)
    slow_down, slow_up = window(vin, 90 * US)
    waves = {"VIN": vin, "DVDD": Wave(1.62), "PD": Wave(1.62).step(20 * US, 0).step(80 * US, 1.62),
             "CHG": Wave(0)}
    for bit in range(4):
        waves[f"SS{bit}"] = Wave(0).step((30 + 10 * bit) * US, 1.62).step(80 * US, 0)
    measures = [
        at("pdh_high", "v(pdh)", 15 * US), at("pdh_low", "v(pdh)", 28 * US),
        *(at(f"level{code}", "v(refss)", (28 + 10 * code) * US) for code in range(5)),
        *(at(f"ss{bit}_high", f"v(xc.ssv{bit})", 78 * US) for bit in range(4)),
        *(at(f"ss{bit}_low", f"v(xc.ssv{bit})", 88 * US) for bit in range(4)),
        at("pdh_again", "v(pdh)", 88 * US), at("refss_again", "v(refss)", 88 * US),
        *thresholds(slow_down, slow_up),
    ]
    return simulate(tmp_path_factory.mktemp("ss_cold"), "ss_cold", waves, measures,
                    slow_up + SLOW + 5 * US, HELD)


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    """ff_hot, VIN 3.6 V: static current in ON, then the window."""
    vin = Wave(3.6)
    slow_down, slow_up = window(vin, 20 * US)
    waves = {"VIN": vin, "DVDD": Wave(1.8), "PD": Wave(0).step(10 * US, 1.8), "CHG": Wave(0)}
    for bit in range(4):
        waves[f"SS{bit}"] = Wave(1.8).step(10 * US, 0)
    measures = [
        average("ivin", "i(vvin)", 1 * US, 5 * US), average("ivref", "i(vr)", 1 * US, 5 * US),
        at("refss_on", "v(refss)", 5 * US),
        *thresholds(slow_down, slow_up),
    ]
    return simulate(tmp_path_factory.mktemp("ff_hot"), "ff_hot", waves, measures,
                    slow_up + SLOW + 5 * US, ON)


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["typical", "slow", "fast"])
def test_detector_window(run, request):
    figures = request.getfixturevalue(run)
    print(f"{run}: VGOOD rises at {figures['rise']:.3f} V and falls at {figures['fall']:.3f} V of VIN")
    assert control.detector_faults(figures["rise"], figures["fall"]) == []


# -----------------------------------------------------------------------------
# Shifters and DVDD default
# -----------------------------------------------------------------------------

def test_shifters_at_low_dvdd(slow):
    assert slow["pdh_high"] > 3.5 and slow["pdh_again"] > 3.5
    assert slow["pdh_low"] < 0.1
    assert slow["refss_again"] < control.HOLD_LEVEL
    for bit in range(4):
        assert slow[f"ss{bit}_high"] > 3.5
        assert slow[f"ss{bit}_low"] < 0.1


def test_dvdd_absent(typical):
    assert typical["pdh_bare"] > typical["vin_bare"] - 0.05
    assert typical["vin_bare"] - typical["gate_bare"] < 0.05
    assert typical["refss_bare"] < control.HOLD_LEVEL
    # with DVDD gone VINOK is left at a diode drop or less
    assert typical["vinok_bare"] < 0.3


def test_vinok_without_vin(typical):
    assert typical["vinok_no_vin"] < 0.05


# -----------------------------------------------------------------------------
# RESTART and VINOK
# -----------------------------------------------------------------------------

def test_restart(typical):
    # power-up with PD low: set, VINOK low
    assert typical["restart_up"] > 3.5 and typical["vinok_up"] < 0.1
    # PD pulse: reset, VINOK high
    assert typical["restart_pd"] < 0.1 and typical["vinok_pd"] > 1.7
    # dip under the falling threshold: set, and held after VIN returns
    assert typical["restart_dip"] > 1.2 and typical["vinok_dip"] < 0.1
    assert typical["restart_back"] > 2.0 and typical["vinok_back"] < 0.1


# -----------------------------------------------------------------------------
# Soft start, hold, discharge and current
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["typical", "slow"])
def test_softstart_levels(run, request):
    figures = request.getfixturevalue(run)
    levels = [figures[f"level{code}"] for code in range(5)]
    print(f"{run}: REFSS " + ", ".join(f"{level:.4f}" for level in levels) + " V")
    assert control.softstart_faults(levels, 1.2) == []


# the limit at ff_hot is the leakage of the four open shunt switches
@pytest.mark.parametrize("run, limit", [("typical", 1e-9), ("fast", 5e-9)])
def test_on_state(run, limit, request):
    figures = request.getfixturevalue(run)
    print(f"{run}: {-figures['ivref'] * 1e12:.1f} pA from VREF, REFSS {figures['refss_on']:.5f} V in ON")
    assert abs(figures["ivref"]) < limit
    assert abs(figures["refss_on"] - 1.2) < control.LAST_LEVEL


def test_hold_released(typical):
    assert typical["gate_on"] < 0.1


def test_discharge(typical):
    time = typical["t_drained"] - 520 * US
    print(f"VOUT from 1.8 V to 0.1 V in {time / US:.2f} us with 500 pF")
    assert time < 20 * US


@pytest.mark.parametrize("run, limit", [("typical", 1e-6), ("fast", 2e-6)])
def test_static_current(run, limit, request):
    figures = request.getfixturevalue(run)
    print(f"{run}: {-figures['ivin'] * 1e6:.3f} uA from VIN at 3.6 V in ON")
    assert 0 < -figures["ivin"] < limit


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_netlist_holds_only_cells():
    text = schematic.text(control.block(None), "* control block")
    blocks = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert "ldo_ctrl" in blocks and all(name.startswith("ldo_") for name in blocks)
    body = [line for line in text.splitlines() if line and line[0] not in "*.+"]
    assert all(line[0] == "X" for line in body)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def test_read_figures():
    path = os.path.join(CASES, "control_output.txt")
    with open(path) as stream:
        output = stream.read()
    assert control.read_figures(output, ["rise", "fall"], path) == {"rise": 1.674, "fall": 1.5696}
    for names, message in ((["rise", "level1"], r"control_output\.txt: figure level1 is missing"),
                           (["level0"], r"control_output\.txt, line 5: level0 = '1\.2e-0x2' is not a number"),
                           (["ivin"], r"control_output\.txt, line 7: ivin is printed twice \(first on line 6\)"),
                           (["ivref"], r"control_output\.txt, line 8: ivref is nan, not a finite number")):
        with pytest.raises(FigureError, match=message):
            control.read_figures(output, names, path)


@pytest.mark.parametrize("rise, fall, fault", [
    (1.7, 1.6, None),
    (1.499, 1.44, "rises at 1.499"),
    (1.951, 1.6, "rises at 1.951"),
    (1.7, 1.399, "falls at 1.399 V, under"),
    (1.7, 1.651, "less than 50 mV"),
])
def test_detector_faults(rise, fall, fault):
    faults = control.detector_faults(rise, fall)
    assert faults == [] if fault is None else fault in " ".join(faults)


@pytest.mark.parametrize("levels, fault", [
    ([0.01, 1.08, 1.12, 1.16, 1.2], None),
    ([0.031, 1.08, 1.12, 1.16, 1.2], "while held"),
    ([0.01, 1.049, 1.12, 1.16, 1.2], "first level"),
    ([0.01, 1.12, 1.08, 1.16, 1.2], "level 2"),
    ([0.01, 1.08, 1.16, 1.12, 1.2], "level 3"),
    ([0.01, 1.08, 1.12, 1.16, 1.194], "every shunt open"),
])
def test_softstart_faults(levels, fault):
    faults = control.softstart_faults(levels, 1.2)
    assert faults == [] if fault is None else fault in " ".join(faults)


def test_softstart_faults_needs_five_levels():
    with pytest.raises(control.ControlError, match="4 soft-start levels"):
        control.softstart_faults([0.01, 1.08, 1.12, 1.16], 1.2)
