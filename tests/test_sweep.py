# =============================================================================
# test_sweep.py : capacitor sweeps against the plain loop model
# =============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest
import sympy as sp

from inshape.sizing import loopmodel, search
from inshape.sizing.loopmodel import Elements
from inshape.sizing.search import Point, SizingError

FIRST_CUT = dict(gm1=20e-6, R1=20e6, C1=2.1e-12, gca=5e-6, Cx=30e-15, K=8, gmp=5e-6, Cp=1e-15,
                 gmn=5e-6, Cn=1e-15, Cc=2e-12, Cm=1e-12, gm2=1e-3, R2=1 / (22e-6 + 1 / 360e3),
                 C2=500e-12, Cgd=0.63e-12, Pea=3e7, Nea=3.5e7, Pfb=4e7,
                 gcg=4e-6, Gb=5e-7, Cb=55e-15, Cgs=28e-15, Cline=30e-15, Pnb=6e6, Ppb=3.4e7)


def loads():
    """The first cut at three loads, as one array-valued Elements."""
    return loopmodel.stack([Elements(**{**FIRST_CUT, "gm2": gm2, "C2": c2})
                            for gm2, c2 in ((1e-3, 500e-12), (10e-3, 100e-12), (100e-3, 500e-12))])


def capacitors(values, cc, cm):
    count = len(values.gm1)
    return np.full(count, cc), np.full(count, cm)


def plain_polynomials(values, cc, cm):
    return loopmodel.batch_polynomials(replace(values, Cc=cc, Cm=cm))


@pytest.fixture(scope="module")
def swept(kit, committed):
    """The committed design at every point, its sweep and its capacitors."""
    at = search.points(kit)
    values = search.batch(kit, committed, at)
    cc, cm = search.capacitors(values, committed, search.capacitor_scale(kit, at))
    return at, values, loopmodel.Sweep(values), cc, cm


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

def test_sweep_polynomials_match_the_plain_ones_in_both_orders():
    values = loads()
    sweep = loopmodel.Sweep(values)
    first, second = (1.5e-12, 20e-12), (4e-12, 6e-12)
    for order in ((first, second), (second, first)):
        for cc, cm in order:
            found = sweep.polynomials(*capacitors(values, cc, cm))
            expected = plain_polynomials(values, *capacitors(values, cc, cm))
            for mine, theirs in zip(found, expected):
                scale = np.max(np.abs(theirs), axis=1, keepdims=True)
                assert np.max(np.abs(mine - theirs) / scale) < 1e-13


def test_a_coefficient_with_a_square_of_cc_is_refused(monkeypatch):
    s, cc = loopmodel.S, loopmodel.SYMBOL["Cc"]
    square = (sp.Poly(cc ** 2 * s + 1, s), sp.Poly(s + 1, s))
    monkeypatch.setitem(loopmodel._DERIVED, "square", square)
    with pytest.raises(loopmodel.ModelError, match="square coefficients"):
        loopmodel._Terms()["square"]


# -----------------------------------------------------------------------------
# Phase unwrapping and crossovers
# -----------------------------------------------------------------------------

def reference_margins(value):
    """The margins as batch_phase_margin computed them with np.unwrap."""
    phase = np.unwrap(np.angle(value), axis=1)
    phase -= 2 * math.pi * np.round(phase[:, :1] / (2 * math.pi))
    magnitude = np.log(np.abs(value))
    rows, columns = np.nonzero((magnitude[:, :-1] > 0) & (magnitude[:, 1:] <= 0))
    share = magnitude[rows, columns] / (magnitude[rows, columns] - magnitude[rows, columns + 1])
    logs = np.log(loopmodel.FREQUENCIES)
    crossing = logs[columns] + share * (logs[columns + 1] - logs[columns])
    angle = phase[rows, columns] + share * (phase[rows, columns + 1] - phase[rows, columns])
    found = 180.0 + np.degrees(angle)
    margins = np.full(len(value), 180.0)
    where = np.zeros(len(value))
    for row, margin, log in zip(rows, found, crossing):
        if margin < margins[row]:
            margins[row], where[row] = margin, math.exp(log)
    return margins, where


def test_unwrapped_phase_is_np_unwrap_to_the_last_bit():
    generator = np.random.default_rng(3)
    angle = np.angle(np.exp(1j * np.cumsum(generator.normal(0, 1.5, (6, 300)), axis=1)))
    # steps of exactly half a turn, either way, and one past it
    angle[0, 10:13] = [0.0, math.pi, 0.0]
    angle[1, 20:23] = [math.pi / 2, -math.pi / 2, math.pi / 2 + 1e-3]
    expected = np.unwrap(angle, axis=1)
    expected -= 2 * math.pi * np.round(expected[:, :1] / (2 * math.pi))
    rows, columns = np.nonzero(np.ones_like(angle, dtype=bool))
    found = loopmodel._unwrapped(angle, np.diff(angle, axis=1), rows, columns)
    assert np.array_equal(found, expected[rows, columns])


def test_margins_are_the_np_unwrap_figures_to_the_last_bit(swept):
    _, values, _, _, _ = swept
    for which in ("loop", "inner", "ca"):
        value = loopmodel.batch_response(values, which)
        margins, where, edge = loopmodel.response_margins(value)
        expected = reference_margins(value)
        assert np.array_equal(margins, expected[0]) and np.array_equal(where, expected[1])
        assert not edge.any()


def test_highest_crossovers_are_the_crossovers_figures_to_the_last_bit(swept):
    _, values, _, _, _ = swept
    value = loopmodel.batch_response(values, "inner")
    # a row that never reaches 1 has no crossover
    value = np.vstack([value, value[:1] * 1e-9])
    expected = [max(loopmodel.crossovers(loopmodel.FREQUENCIES, row), default=0.0) for row in value]
    found = loopmodel.highest_crossovers(value)
    assert found.tolist() == expected
    assert found[-1] == 0.0


def test_quick_margins_agree_with_the_plain_ones(swept):
    _, values, sweep, cc, cm = swept
    for scale in (0.5, 1.0, 2.0):
        top, bottom = sweep.polynomials(cc * scale, cm * scale)
        found, edge = loopmodel._quick_margins(top, bottom)
        expected, _ = loopmodel.batch_phase_margin(replace(values, Cc=cc * scale, Cm=cm * scale))
        assert not edge.any()
        assert np.max(np.abs(found - expected)) < 1e-9


def test_quick_margins_mark_a_magnitude_of_one_on_the_grid():
    # 10 / (1 + s / 1) crosses 1 at 9.95 rad/s; a gain placed on the grid point lands there exactly
    column = 120
    omega = loopmodel.FREQUENCIES[column]
    gain = math.sqrt(1 + omega * omega)
    top, bottom = np.array([[0.0, gain], [0.0, 10.0]]), np.array([[1.0, 1.0], [1.0, 1.0]])
    _, edge = loopmodel._quick_margins(top, bottom)
    assert edge.tolist() == [True, False]


# -----------------------------------------------------------------------------
# Sector test
# -----------------------------------------------------------------------------

def pair(zeta, omega=1.0):
    """(s^2 + 2 zeta omega s + omega^2)(s + 2), highest power first."""
    return np.polymul([1.0, 2 * zeta * omega, omega * omega], [1.0, 2.0])


def sector(rows, dampings):
    """_sector over polynomials given as rows, one ray damping for each."""
    coefficients = np.array(rows, dtype=float).T
    angle = math.pi - np.arccos(np.asarray(dampings, dtype=float))[None, :]
    powers = (np.arange(len(coefficients) - 1, -1, -1) - (len(coefficients) - 1))[:, None]
    return loopmodel._sector(coefficients, np.cos(powers * angle), np.sin(powers * angle)[1:])


@pytest.mark.parametrize("zeta", [0.3, 0.538, 0.7071])
def test_sector_flips_just_past_the_damping_of_a_pair(zeta):
    inside, broken = sector([pair(zeta, 1e3)] * 2, [zeta - 1e-6, zeta + 1e-6])
    assert inside.tolist() == [True, False]
    assert not broken.any()


def test_sector_follows_its_polynomials_in_both_orders():
    rows = [pair(0.4), pair(0.8)]
    for order in (rows, rows[::-1]):
        inside, _ = sector(order, [0.6, 0.6])
        assert inside.tolist() == [row is rows[1] for row in order]


def test_sector_refuses_unstable_roots_and_breaks_on_garbled_rows():
    unstable = np.polymul([1.0, -0.2, 1.0], [1.0, 2.0])
    no_lead = np.array([0.0, 1.0, 2.0, 1.0])
    garbled = np.array([1.0, np.nan, 2.0, 1.0])
    inside, broken = sector([unstable, no_lead, garbled], [0.1, 0.1, 0.1])
    assert inside.tolist()[0] is False and broken.tolist() == [False, True, True]


# -----------------------------------------------------------------------------
# Verdicts of a sweep
# -----------------------------------------------------------------------------

def plain_damped(values, cc, cm, quality, damping):
    found, damped = loopmodel.batch_quality_and_damping(replace(values, Cc=cc, Cm=cm))
    return float(np.max(found)) <= quality and (damping is None or float(np.min(damped)) >= damping)


def test_damping_verdict_flips_just_past_the_least_damping(swept):
    _, values, sweep, cc, cm = swept
    _, damped = loopmodel.batch_quality_and_damping(replace(values, Cc=cc, Cm=cm))
    least = float(np.min(damped))
    for bound in (least + 1e-4, least - 1e-4):
        assert sweep.damped(cc, cm, 0.9, bound) == plain_damped(values, cc, cm, 0.9, bound) == (bound < least)


def test_quality_verdict_flips_just_past_the_largest_q(swept):
    _, values, sweep, cc, cm = swept
    found, _ = loopmodel.batch_quality_and_damping(replace(values, Cc=cc, Cm=cm))
    largest = float(np.max(found))
    for bound in (largest * (1 - 1e-4), largest * (1 + 1e-4)):
        for damping in (None, 0.3):
            expected = plain_damped(values, cc, cm, bound, damping)
            assert sweep.damped(cc, cm, bound, damping) == expected == (bound > largest)


def test_a_bound_inside_the_band_is_judged_on_the_plain_path(swept, monkeypatch):
    _, values, sweep, cc, cm = swept
    _, damped = loopmodel.batch_quality_and_damping(replace(values, Cc=cc, Cm=cm))
    least = float(np.min(damped))
    calls = []
    plain = loopmodel.Sweep._plain_damped
    monkeypatch.setattr(loopmodel.Sweep, "_plain_damped", lambda *args: calls.append(args) or plain(*args))
    assert sweep.damped(cc, cm, 0.9, least)
    assert not sweep.damped(cc, cm, 0.9, math.nextafter(least, 1))
    assert len(calls) == 2


def test_a_q_bound_outside_the_sector_test_is_judged_on_the_plain_path(swept):
    _, values, sweep, cc, cm = swept
    # Q of 0.5 asks for a damping ratio of 1, which leaves no room for the band
    assert sweep.damped(cc, cm, 0.5) == plain_damped(values, cc, cm, 0.5, None)


def test_margin_verdict_flips_just_past_the_lowest_margin(swept):
    _, values, sweep, cc, cm = swept
    found, _ = loopmodel.batch_phase_margin(replace(values, Cc=cc, Cm=cm))
    lowest = float(found.min())
    assert sweep.margins_meet(cc, cm, lowest - 1e-4)
    assert not sweep.margins_meet(cc, cm, lowest + 1e-4)


def test_margin_verdict_with_unequal_limits_in_both_orders(swept):
    at, values, sweep, cc, cm = swept
    found, _ = loopmodel.batch_phase_margin(replace(values, Cc=cc, Cm=cm))
    light = np.array([point.load == search.LOADS[0] for point in at])
    # each limit just past the lowest margin of its own points, and then swapped
    high, low = found[light].min() - 1e-3, found[~light].min() - 1e-3
    for limits in (np.where(light, high, low), np.where(light, low, high)):
        assert sweep.margins_meet(cc, cm, limits) == bool(np.all(found >= limits))


def test_a_limit_inside_the_band_is_judged_on_the_plain_path(swept, monkeypatch):
    _, values, sweep, cc, cm = swept
    found, _ = loopmodel.batch_phase_margin(replace(values, Cc=cc, Cm=cm))
    calls = []
    plain = loopmodel.batch_phase_margin
    monkeypatch.setattr(loopmodel, "batch_phase_margin", lambda *args: calls.append(args) or plain(*args))
    assert sweep.margins_meet(cc, cm, float(found.min()))
    assert not sweep.margins_meet(cc, cm, math.nextafter(float(found.min()), 180))
    assert len(calls) == 2


def test_garbled_elements_fail_as_on_the_plain_path():
    values = replace(loads(), gm2=np.array([1e-3, np.nan, 1e-3]))
    sweep = loopmodel.Sweep(values)
    cc, cm = capacitors(values, 2e-12, 10e-12)
    with pytest.raises(loopmodel.ModelError, match="no finite transfer function"):
        sweep.damped(cc, cm, 0.71, 0.5)
    with pytest.raises(loopmodel.ModelError, match="no finite transfer function"):
        sweep.margins_meet(cc, cm, 45.0)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def test_check_gives_the_figures_of_the_separate_runs(kit, committed):
    at = search.points(kit)
    lowest_load = [point for point in at if point.load == search.LOADS[0] and point.cload == search.CLOADS[-1]]
    expected = [search.lowest(search.margins(kit, committed, lowest_load)),
                search.lowest(search.margins(kit, committed, at)),
                search.highest(search.qualities(kit, committed, at)),
                search.lowest(search.closed_loop_damping(kit, committed, at)),
                search.lowest(search.mirror_room(kit, committed, at)),
                search.lowest(search.doublet_room(kit, committed, at))]
    rows, _ = search.check(kit, committed, at)
    assert [(row.figure.value, row.figure.where) for row in rows[:6]] == \
        [(figure.value, figure.where) for figure in expected]


def test_size_needs_a_point_at_the_lowest_load(kit, committed):
    at = [Point("tt", 3.6, 20e-3, 500e-12), Point("tt", 3.6, 50e-6, 100e-12)]
    with pytest.raises(SizingError, match="lowest load"):
        search.size(kit, replace(committed, cc=0.0, cm=0.0), at)


def test_flat_cm_is_the_same_with_and_without_a_given_sweep(kit, committed):
    at = [point for point in search.points(kit) if point.corner in ("tt", "ff_cold")]
    values = search.batch(kit, committed, at)
    scale = search.capacitor_scale(kit, at)
    alone = search.flat_cm(values, committed, scale, least=search.DAMPING_MIN)
    given = search.flat_cm(values, committed, scale, least=search.DAMPING_MIN, sweep=loopmodel.Sweep(values))
    assert alone == given is not None


# -----------------------------------------------------------------------------
# Check of the committed point
# -----------------------------------------------------------------------------

@pytest.fixture
def canned(monkeypatch, committed):
    """The search cut short to the committed point, so that main runs only its report."""
    monkeypatch.setattr(search, "search", lambda kit, log=None: ([(committed, [])], {}, []))


def test_check_passes_on_the_committed_point(canned, capsys):
    assert search.main(["--check"]) == 0
    assert "is the one found" in capsys.readouterr().out


def test_check_fails_on_another_point(canned, tmp_path, monkeypatch, committed, capsys):
    path = str(tmp_path / "design_point.toml")
    search.write_point(path, replace(committed, k=committed.k + 2), "test")
    monkeypatch.setattr(search, "POINT_FILE", path)
    assert search.main(["--check"]) == 1
    assert f"k {committed.k + 2} against {committed.k}" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "[design]\nk = \n"])
def test_check_fails_on_a_missing_or_garbled_point(canned, tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "design_point.toml"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(search, "POINT_FILE", str(path))
    assert search.main(["--check"]) == 2
    assert str(path) in capsys.readouterr().err
