# =============================================================================
# test_loopmodel.py : loop model against hand calculations
# =============================================================================

import math

import numpy as np
import pytest

from inshape.sizing import loopmodel
from inshape.sizing.loopmodel import Elements

# pass device at 50 uA and tt (kit notes), first cut of the plan's CA
FIRST_CUT = dict(gm1=20e-6, R1=20e6, C1=2.1e-12, gca=5e-6, Cx=30e-15, K=8, gmp=5e-6, Cp=1e-15,
                 gmn=5e-6, Cn=1e-15, Cc=2e-12, Cm=1e-12, gm2=1e-3, R2=1 / (22e-6 + 1 / 360e3),
                 C2=500e-12, Cgd=0.63e-12)


def first_cut(**changes):
    return Elements(**{**FIRST_CUT, **changes})


# -----------------------------------------------------------------------------
# Two poles in closed form
# -----------------------------------------------------------------------------

def two_pole(gain, tau1, tau2):
    """Phase margin of gain / ((1 + s tau1)(1 + s tau2))."""
    a, b, c = (tau1 * tau2) ** 2, tau1 ** 2 + tau2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(omega * tau1) + math.atan(omega * tau2)), omega


@pytest.mark.parametrize("c2", [100e-12, 500e-12, 2e-9])
def test_two_pole_margin_matches_closed_form(c2):
    # no Miller path at all: the gate and VOUT poles stand alone
    values = first_cut(K=0, Cc=0, Cm=0, Cgd=0, C2=c2)
    gain = values.beta * values.gm1 * values.R1 * values.gm2 * values.R2
    expected, omega = two_pole(gain, values.R1 * values.C1, values.R2 * values.C2)
    margin, crossover = loopmodel.phase_margin(values)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(omega, rel=0.02)


def test_dc_loop_gain_is_the_product_of_the_stage_gains():
    values = first_cut()
    top, bottom = loopmodel.polynomials(values)
    expected = values.beta * values.gm1 * values.R1 * values.gm2 * values.R2
    assert top[-1] / bottom[-1] == pytest.approx(expected, rel=1e-9)


def test_plain_miller_pole_splitting():
    # a lone Miller capacitor gives a unity-gain frequency of beta gm1 / Cm
    values = first_cut(K=0, Cc=0, Cm=40e-12, Cgd=0, gm2=0.1, R2=1e3)
    _, crossover = loopmodel.phase_margin(values)
    assert crossover == pytest.approx(values.beta * values.gm1 / 40e-12, rel=0.05)


# -----------------------------------------------------------------------------
# Sense of the current amplifier (design review R1)
# -----------------------------------------------------------------------------

def test_right_sense_is_stable():
    assert loopmodel.stable(loopmodel.closed_loop_poles(first_cut()))


def test_inverted_sense_is_unstable():
    values = first_cut(sense=-1)
    assert not loopmodel.stable(loopmodel.closed_loop_poles(values))
    assert loopmodel.internal_quality(values) == math.inf


def test_ca_acts_as_k_times_cc_at_low_frequency():
    # with fast mirrors and a fast CA input, K Cc adds to Cm like one capacitor
    fast = dict(gca=1e-2, gmp=1e-2, gmn=1e-2)
    with_ca = first_cut(Cc=2e-12, Cm=1e-12, Cgd=0, gm2=0.1, R2=1e3, **fast)
    plain = first_cut(K=0, Cc=0, Cm=17e-12, Cgd=0, gm2=0.1, R2=1e3, **fast)
    assert loopmodel.phase_margin(with_ca)[1] == pytest.approx(loopmodel.phase_margin(plain)[1], rel=0.05)


# -----------------------------------------------------------------------------
# Slow CA mirrors (design review R3)
# -----------------------------------------------------------------------------

def test_slow_mirrors_hide_behind_a_good_outer_margin():
    # both mirror poles at 1.5 MHz, 200 uA of load and 500 pF
    pole = 2 * math.pi * 1.5e6
    values = first_cut(gm2=3.5e-3, R2=1 / (80e-6 + 1 / 360e3), C2=500e-12, gca=2.5e-6,
                       gmp=2.5e-6, Cp=2.5e-6 / pole, gmn=2.5e-6, Cn=2.5e-6 / pole)
    assert all(0.3e6 <= omega / (2 * math.pi) <= 3e6 for omega in loopmodel.mirror_poles(values))
    assert loopmodel.phase_margin(values)[0] > 60
    assert not loopmodel.stable(loopmodel.closed_loop_poles(values))


# -----------------------------------------------------------------------------
# Internal loop
# -----------------------------------------------------------------------------

def test_symbolic_internal_loop_matches_the_numeric_poles():
    # mirrors ideal and no Cx, as the three-node expressions assume
    values = first_cut(Cp=1e-21, Cn=1e-21, Cx=1e-21, Cm=8e-12)
    expressions = loopmodel.internal_loop_symbolic()
    numbers = {loopmodel.SYMBOL[name]: value for name, value in zip(loopmodel.NAMES, values.values())}
    quality = float(expressions["q"].subs(numbers))
    dominant = float(expressions["dominant_pole"].subs(numbers))
    poles = sorted(loopmodel.loop_poles(values), key=abs)
    assert abs(poles[0].real) == pytest.approx(dominant, rel=0.05)
    pair = [pole for pole in poles if abs(pole.imag) > 0]
    assert pair, "expected a complex internal-loop pair"
    assert abs(pair[0]) / (2 * abs(pair[0].real)) == pytest.approx(quality, rel=0.05)


def test_cm_damps_the_internal_loop():
    values = [loopmodel.internal_quality(first_cut(gm2=3.5e-3, Cm=cm)) for cm in (1e-12, 4e-12, 16e-12)]
    assert values[0] > values[1] > values[2]


def test_quality_of_known_poles():
    assert loopmodel.quality([-1.0, -2.0]) == 0.5
    assert loopmodel.quality([complex(-1, 1), complex(-1, -1)]) == pytest.approx(1 / math.sqrt(2))
    assert loopmodel.quality([complex(0.1, 1), complex(0.1, -1)]) == math.inf
    # the larger Q is taken whichever pair comes first
    pairs = [complex(-1, 1), complex(-1, -1), complex(-0.1, 1), complex(-0.1, -1)]
    assert loopmodel.quality(pairs) == loopmodel.quality(pairs[::-1]) == pytest.approx(math.hypot(0.1, 1) / 0.2)


def test_crossovers_of_a_known_curve():
    omega = np.logspace(0, 4, 401)
    value = 100 / (1j * omega / 10 + 1)
    (found,) = loopmodel.crossovers(omega, value)
    assert found == pytest.approx(10 * math.sqrt(100 ** 2 - 1), rel=0.01)


def test_non_finite_elements_fail():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.polynomials(first_cut(R1=float("nan")))


@pytest.mark.parametrize("cm", [1e-12, 5e-12, 15.37e-12])
def test_least_damping_over_load_matches_the_closed_form(cm):
    # ideal mirrors: over every gm2 the internal pair's least damping ratio is
    # 1 / sqrt(1 + K Cc / (Cm + Cgd)) (design review R4)
    worst = 0.0
    for gm2 in np.logspace(-3.5, -0.5, 60):
        values = first_cut(gm1=60e-6, R1=5e6, C1=3e-12, Cx=1e-18, gmp=1, Cp=1e-21, gmn=1, Cn=1e-21,
                           Cm=cm, gm2=gm2, R2=45 / gm2)
        worst = max(worst, loopmodel.internal_quality(values))
    expected = 1 / math.sqrt(1 + 8 * 2e-12 / (cm + 0.63e-12))
    assert 1 / (2 * worst) == pytest.approx(expected, abs=0.015)


def test_batch_quality_agrees_with_quality():
    rows = [[-1.0, -2.0, np.nan], [complex(-1, 1), complex(-1, -1), -3.0],
            [complex(0.1, 1), complex(0.1, -1), -1.0], [complex(-0.1, 1), complex(-0.1, -1), complex(-1, 0)]]
    expected = [loopmodel.quality(row) for row in rows]
    assert loopmodel.batch_quality(rows).tolist() == pytest.approx(expected)


# -----------------------------------------------------------------------------
# Nodes outside the nodal model
# -----------------------------------------------------------------------------

def test_outside_factors_by_hand():
    # the EA's PMOS pole in both halves, its NMOS pole in one, and the tap pole
    pea, nea, pfb = 2 * math.pi * np.array([4.8e6, 5.5e6, 6.2e6])
    omega = 2 * math.pi * np.array([3e5, 3e6])
    plain = loopmodel.response(first_cut(), omega=omega)
    found = loopmodel.response(first_cut(Pea=pea, Nea=nea, Pfb=pfb), omega=omega)
    s = 1j * omega
    expected = plain / (1 + s / pea) * (1 + 1 / (1 + s / nea)) / 2 / (1 + s / pfb)
    assert found == pytest.approx(expected, rel=1e-6)


def test_infinite_outside_poles_leave_the_loop_as_it_was():
    plain = loopmodel.polynomials(first_cut())
    same = loopmodel.polynomials(first_cut(Pea=math.inf, Nea=math.inf, Pfb=math.inf))
    for first, second in zip(plain, same):
        assert np.trim_zeros(second, "f") == pytest.approx(first, rel=1e-12)


def test_outside_poles_cost_their_phase_at_the_crossover():
    values = first_cut(Cm=8e-12)
    margin, crossover = loopmodel.phase_margin(values)
    pole = 10 * crossover
    slower, _ = loopmodel.phase_margin(first_cut(Cm=8e-12, Pfb=pole))
    assert margin - slower == pytest.approx(math.degrees(math.atan(0.1)), abs=0.6)


@pytest.mark.parametrize("name", ["Pea", "Nea", "Pfb", "Pnb", "Ppb"])
@pytest.mark.parametrize("value", [0.0, -1e6, float("nan")])
def test_outside_poles_must_be_positive(name, value):
    with pytest.raises(loopmodel.ModelError, match="must be positive frequencies or infinite"):
        loopmodel.polynomials(first_cut(**{name: value}))


@pytest.mark.parametrize("value", [-1e-15, float("nan"), math.inf])
def test_bias_line_coupling_must_be_a_capacitance(value):
    with pytest.raises(loopmodel.ModelError, match="Cline must be a capacitance"):
        loopmodel.polynomials(first_cut(Cline=value))


# -----------------------------------------------------------------------------
# Gate of the common-gate input and the bias lines
# -----------------------------------------------------------------------------

# the CA input's gate node at tt, 3.6 V and 50 uA, from tests/test_model_nodes.py
GATE_NODE = dict(gcg=4.2e-6, Gb=5.4e-7, Cb=54e-15, Cgs=28e-15)
OMEGA = 2 * math.pi * np.array([1e4, 3e5, 1e6, 3e6])


@pytest.mark.parametrize("which", ["loop", "inner", "ca"])
def test_gate_node_held_at_ground_leaves_the_ca_as_it_was(which):
    held = first_cut(**{**GATE_NODE, "Gb": 1e3})
    plain = first_cut()
    assert loopmodel.response(held, which, OMEGA) == pytest.approx(loopmodel.response(plain, which, OMEGA),
                                                                   rel=1e-6)


@pytest.mark.parametrize("which", ["loop", "ca"])
def test_floating_gate_follows_its_source_by_the_capacitive_divider(which):
    # with no conductance on the gate node it follows the input by Cgs / Cb,
    # which leaves an input conductance of gca - gcg Cgs / Cb and the two
    # capacitances in series beside Cx
    floating = first_cut(**{**GATE_NODE, "Gb": 1e-30})
    share = GATE_NODE["Cgs"] / GATE_NODE["Cb"]
    values = first_cut()
    alone = first_cut(gca=values.gca - GATE_NODE["gcg"] * share, Cx=values.Cx - GATE_NODE["Cgs"] * share)
    assert loopmodel.response(floating, which, OMEGA) == pytest.approx(loopmodel.response(alone, which, OMEGA),
                                                                       rel=1e-6)


def test_gate_node_takes_phase_from_the_ca_near_its_pole():
    pole = GATE_NODE["Gb"] / GATE_NODE["Cb"]
    omega = np.array([pole])
    plain = loopmodel.response(first_cut(), "ca", omega)[0]
    lagging = loopmodel.response(first_cut(**GATE_NODE), "ca", omega)[0]
    assert 1 < math.degrees(np.angle(plain / lagging)) < 30


LINE = dict(Cline=30e-15, Pnb=2 * math.pi * 0.94e6, Ppb=2 * math.pi * 5.3e6)


def test_bias_line_off_leaves_the_loop_as_it_was():
    off = loopmodel.response(first_cut(**GATE_NODE, **{**LINE, "Cline": 0.0}), "loop", OMEGA)
    assert off == pytest.approx(loopmodel.response(first_cut(**GATE_NODE), "loop", OMEGA), rel=1e-9)


def test_bias_line_current_enters_the_gate_node_beside_the_ea():
    # T = tap (EA T_main + s Cline / ((1 + s/Pnb)(1 + s/Ppb)) T_line), each
    # transfer function taken from its own derived polynomials
    values = first_cut(**GATE_NODE, **LINE, Pea=3e7, Nea=3.5e7, Pfb=4e7)
    s = 1j * OMEGA
    numbers = values.values()

    def ratio(key):
        top, bottom = (np.array(function(*numbers), dtype=float) for function in loopmodel._coefficients()[key])
        return np.polyval(top, s) / np.polyval(bottom, s)

    ea = (1 + s / (2 * values.Nea)) / ((1 + s / values.Pea) * (1 + s / values.Nea))
    line = s * values.Cline / ((1 + s / values.Pnb) * (1 + s / values.Ppb))
    expected = (ea * ratio("loop") + line * ratio("line")) / (1 + s / values.Pfb)
    assert loopmodel.response(values, "loop", OMEGA) == pytest.approx(expected, rel=1e-9)


def test_line_and_loop_must_share_a_denominator(monkeypatch):
    derived = loopmodel._Derived()
    numerator, denominator = loopmodel.derived()["loop"]
    derived["loop"] = (numerator, denominator * 2)
    monkeypatch.setattr(loopmodel, "_DERIVED", derived)
    with pytest.raises(loopmodel.ModelError, match="do not share one denominator"):
        derived["line"]


def test_stack_keeps_the_outside_poles():
    stacked = loopmodel.stack([first_cut(Pfb=1e7), first_cut(Pfb=2e7)])
    assert stacked.Pfb.tolist() == [1e7, 2e7]
    assert np.isinf(stacked.Pea).all()


def test_batch_damping_agrees_with_damping_in_both_orders():
    rows = [[complex(-1, 2), complex(-1, -2), -5.0], [-5.0, complex(-0.3, 1), complex(-0.3, -1)],
            [complex(0.1, 1), complex(0.1, -1), np.nan]]
    expected = [loopmodel.damping(row) for row in rows]
    assert loopmodel.batch_damping(rows).tolist() == pytest.approx(expected)
    assert loopmodel.batch_damping([row[::-1] for row in rows]).tolist() == pytest.approx(expected)
    assert expected[2] < 0


def test_batch_damping_of_a_row_without_poles_meets_no_bound():
    found = loopmodel.batch_damping([[np.nan, np.nan], [complex(-1, 1), np.nan]])
    assert math.isnan(found[0])
    assert found[1] == pytest.approx(1 / math.sqrt(2))
    assert not found[0] >= 0.5
