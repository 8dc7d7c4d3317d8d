# =============================================================================
# test_dropout.py : dropout bench, its figures and its hand check
# =============================================================================

import os

import pytest

from inshape.core import figures, ngspice
from inshape.regulator import ldo
from inshape.sizing import oppoints

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "dropout.sp")
LIBRARY = os.path.join(ROOT, "build", "sequencer.so")
FIGURES = ("vout_mv", "vdo_mv", "vin_cross_mv", "state_on")

# bench point of the hand check
CORNER = "tt"
TEMPERATURE = 27
VIN = 3.3
LOAD = 20e-3
FALL = 0.98

# rows of the pass table: triode at VIN = 2.1 V, saturation at 3.6 V
TRIODE_VIN = 2.1
SATURATED_VIN = 3.6
LIMIT = 1.5

# lines of the bench around which the test copies add lines
AT_CROSSING = "      let vdo_mv = (cross - level) * 1000\n"
ENABLE = "Ven  en    0 pwl(0 0 2u 0 2.01u 1.8)\n"
FIGURES_BLOCK = "* State before the fall"


def bench_text(netlist, changes=()):
    """The bench as signoff runs it at tt, with the project's root in place of $ROOT."""
    if not os.path.isfile(LIBRARY):
        raise AssertionError(f"{LIBRARY} is missing; make builds it")
    with open(BENCH) as stream:
        title, body = stream.read().split("\n", 1)
    for old, new in changes:
        assert body.count(old) == 1, f"the bench does not hold exactly one {old.strip()!r}"
        body = body.replace(old, new)
    head = [title, f".lib {ngspice.library()} {CORNER}", f".temp {TEMPERATURE}", f".param vdd={VIN}",
            f".include {netlist}"]
    return "\n".join(head) + "\n" + body.replace("$ROOT", ROOT)


def read(text, names=FIGURES, source="dropout output"):
    return figures.read(text, names, source)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return ldo.write(str(tmp_path_factory.mktemp("ldo")))


# -----------------------------------------------------------------------------
# Figures block on made waveforms
# -----------------------------------------------------------------------------
# The block runs on a tran of sources whose nets carry the names that the
# bench reads. VIN rests at 3.3 V until READY and then falls at 0.1 V/us.

READY = 10e-6
STOP = 30e-6
SLOPE = 0.1e6
DVDD = 1.8
LEVELS = dict(pd=0.0, ss=DVDD, restart=0.0, pdh=0.0, hold=0.0, refss=1.2, fbmid=1.2)


def block():
    with open(BENCH) as stream:
        text = stream.read()
    start = text.index(FIGURES_BLOCK)
    return text[start:text.index(".endc", start)]


def supply(time):
    return 3.3 if time <= READY else 3.3 - SLOPE * (time - READY)


def when(level):
    """Time at which the falling VIN passes level."""
    return READY + (3.3 - level) / SLOPE


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def made_deck(vout, levels=None):
    """The figures block on a tran in which VOUT follows the points given."""
    levels = dict(LEVELS, **(levels or {}))
    lines = [
        "* dropout figures block on made waveforms",
        f".param ready = {READY:g}",
        f".csparam ready = {{ready}}",
        f"Vin vin 0 {pwl([(0, 3.3), (READY, 3.3), (STOP, supply(STOP))])}",
        f"Vout vout 0 {pwl(vout)}",
        f"Vpd pd 0 {levels['pd']}",
        *(f"Vss{bit} ss{bit} 0 {levels['ss']}" for bit in range(4)),
        ".subckt made_control",
        f"Vrestart restart 0 {levels['restart']}",
        f"Vhold hold 0 {levels['hold']}",
        ".ends made_control",
        ".subckt made_block",
        "Xcontrol made_control",
        f"Vpdh pdh 0 {levels['pdh']}",
        f"Vrefss refss 0 {levels['refss']}",
        f"Vfbmid fbmid 0 {levels['fbmid']}",
        ".ends made_block",
        "Xdut made_block",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        f"tran 0.1u {STOP:g}",
        block(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def made(tmp_path, vout, levels=None):
    return read(ngspice.run(str(tmp_path), made_deck(vout, levels)), source=f"ngspice output of {tmp_path}/run.sp")


def falling(start, dropout):
    """VOUT at start until VIN - dropout meets it, then VIN - dropout to the end."""
    meet = when(start + dropout)
    return [(0, start), (meet, start), (STOP, supply(STOP) - dropout)]


def test_dropout_at_the_2_percent_point(tmp_path):
    found = made(tmp_path, falling(1.8, 0.15))
    cross = FALL * 1.8 + 0.15
    assert found == dict(vout_mv=pytest.approx(1800), vdo_mv=pytest.approx(150, abs=0.01),
                         vin_cross_mv=pytest.approx(cross * 1000, abs=0.01), state_on=1)


@pytest.mark.parametrize("depth, crossed", [(0.0201, True), (0.0199, False)], ids=["just past", "just short"])
def test_a_dip_counts_only_past_2_percent(tmp_path, depth, crossed):
    """A dip at VIN = 3.0 V, 2.01 % or 1.99 % deep, ahead of the real fall at 150 mV of dropout."""
    start, bottom = when(3.05), when(3.0)
    points = falling(1.8, 0.15)
    points[1:1] = [(start, 1.8), (bottom, 1.8 * (1 - depth)), (when(2.95), 1.8)]
    found = made(tmp_path, points)
    if crossed:
        # VOUT falls linearly from start to bottom, so the crossing lies at 0.02 / depth of the way
        cross = supply(start + (bottom - start) * 0.02 / depth)
        assert found["vin_cross_mv"] == pytest.approx(cross * 1000, abs=0.01)
        assert found["vdo_mv"] == pytest.approx((cross - FALL * 1.8) * 1000, abs=0.01)
    else:
        assert found["vdo_mv"] == pytest.approx(150, abs=0.01)


@pytest.mark.parametrize("start, inside", [(1.709, False), (1.711, True), (1.889, True), (1.891, False)])
def test_vout_outside_the_window_gives_3300_less_vout(tmp_path, start, inside):
    found = made(tmp_path, falling(start, 0.15))
    assert found["vout_mv"] == pytest.approx(start * 1000)
    assert found["state_on"] == 1
    if inside:
        assert found["vdo_mv"] == pytest.approx(150, abs=0.01)
    else:
        assert found["vdo_mv"] == pytest.approx(3300 - start * 1000)
        assert found["vin_cross_mv"] == 0


def test_vout_that_never_falls_gives_3300(tmp_path):
    found = made(tmp_path, [(0, 1.8), (STOP, 1.8)])
    assert found == dict(vout_mv=pytest.approx(1800), vdo_mv=3300, vin_cross_mv=0, state_on=1)


@pytest.mark.parametrize("levels", [
    dict(pd=DVDD), dict(ss=0.0), dict(restart=3.3), dict(pdh=3.3), dict(hold=3.3), dict(refss=1.1),
    dict(refss=1.3, fbmid=1.3), dict(fbmid=1.221), dict(fbmid=1.179)],
    ids=["pd", "ss", "restart", "pdh", "hold", "refss low", "refss high", "fbmid high", "fbmid low"])
def test_start_not_in_on_gives_failing_figures(tmp_path, levels):
    found = made(tmp_path, falling(1.8, 0.15), levels)
    assert found == dict(vout_mv=0, vdo_mv=3300, vin_cross_mv=0, state_on=0)


def test_fbmid_inside_20_mv_is_on(tmp_path):
    assert made(tmp_path, falling(1.8, 0.15), dict(fbmid=1.219))["state_on"] == 1


def test_missing_or_garbled_output_fails():
    whole = "vout_mv = 1.803e+03\nvdo_mv = 1.048e+02\nvin_cross_mv = 1.872e+03\nstate_on = 1\n"
    assert read(whole)["vdo_mv"] == pytest.approx(104.8)
    for old, new, message in (
            ("vdo_mv = 1.048e+02\n", "", "figure vdo_mv is missing"),
            ("vout_mv = 1.803e+03", "vout_mv = nan", "vout_mv is nan, not a finite number"),
            ("vdo_mv = 1.048e+02", "vdo_mv = 1.048e+02 mV", "is not a number"),
            ("state_on = 1\n", "state_on = 1\nstate_on = 1\n", "printed twice")):
        with pytest.raises(figures.FigureError, match=message):
            read(whole.replace(old, new))
    with pytest.raises(figures.FigureError, match="empty"):
        read("")


# -----------------------------------------------------------------------------
# Bench at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    """Bench figures at tt, with the gate level at the crossing."""
    folder = tmp_path_factory.mktemp("dropout")
    gate = (AT_CROSSING + "      let gate = v(xdut.gate)\n"
            "      let gate_cross_mv = (gate[first - 1] + fraction * (gate[first] - gate[first - 1])) * 1000\n"
            "      print gate_cross_mv\n")
    output = ngspice.run(str(folder), bench_text(netlist, [(AT_CROSSING, gate)]), limit=600)
    return read(output, FIGURES + ("gate_cross_mv",), f"ngspice output of {folder}/run.sp")


def hand_dropout(vout, gate, table):
    """VIN - VOUT at the 2 % point from a square-law pass device in triode.

    The saturated row (VSD = 1.8 V) gives VT = VSG - 2 I / gm, and the triode
    row (VSD = 0.3 V) gives beta = I / ((VSG - VT) VSD - VSD^2 / 2). At the
    crossing VSG = FALL VOUT + V - gate, so I = beta ((VSG - VT) V - V^2 / 2)
    reads V^2 / 2 + a V = I / beta with a = FALL VOUT - gate - VT.
    """
    saturated = oppoints.pass_point(table, CORNER, SATURATED_VIN, LOAD)
    triode = oppoints.pass_point(table, CORNER, TRIODE_VIN, LOAD)
    threshold = SATURATED_VIN - saturated["vgate"] - 2 * LOAD / saturated["gm"]
    across = TRIODE_VIN - oppoints.PASS_VOUT
    beta = LOAD / ((TRIODE_VIN - triode["vgate"] - threshold) * across - across ** 2 / 2)
    drive = FALL * vout - gate - threshold
    return -drive + (drive ** 2 + 2 * LOAD / beta) ** 0.5


def test_bench_reaches_on_and_regulates(typical):
    assert typical["state_on"] == 1
    assert 1710 < typical["vout_mv"] < 1890
    assert typical["vdo_mv"] == pytest.approx(typical["vin_cross_mv"] - FALL * typical["vout_mv"], abs=0.01)


def test_dropout_against_the_on_resistance(typical):
    table = oppoints.load().passes
    hand = hand_dropout(typical["vout_mv"] / 1000, typical["gate_cross_mv"] / 1000, table) * 1000
    ratio = typical["vdo_mv"] / hand
    print(f"vdo {typical['vdo_mv']:.2f} mV, hand {hand:.2f} mV with the gate at {typical['gate_cross_mv']:.1f} mV, "
          f"ratio {ratio:.3f}")
    assert 1 / LIMIT < ratio < LIMIT


def test_hand_value_follows_the_gate_drive():
    table = oppoints.load().passes
    low, high = (hand_dropout(1.8, gate, table) for gate in (0.0, 0.3))
    assert 0 < low < high


def test_enable_held_low_prints_failing_figures(netlist, tmp_path):
    output = ngspice.run(str(tmp_path), bench_text(netlist, [(ENABLE, "Ven  en    0 0\n")]), limit=600)
    found = read(output, source=f"ngspice output of {tmp_path}/run.sp")
    assert found["state_on"] == 0
    assert not 1710 <= found["vout_mv"] <= 1890
    assert found["vdo_mv"] > 300
