# =============================================================================
# test_damping.py : step-response fit and equivalent margin
# =============================================================================

import math
import os

import numpy as np
import pytest

from inshape.sizing import damping

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

CROSSOVER = 2 * math.pi * 300e3
STEP_AT = 1e-6
EDGE = 10e-9
END = 5.2e-6            # end of the loopgain bench's step records


# -----------------------------------------------------------------------------
# Known responses
# -----------------------------------------------------------------------------

def step_response(poles, time, edge=0.0, residues=None):
    """Unit response of a closed loop with simple poles to a step at STEP_AT.

    Without residues the transfer function is prod(-p) / prod(s - p), of unity
    gain at dc. With an edge the step is a ramp of that length, taken exactly
    as the difference of two ramp responses.
    """
    poles = np.asarray(poles, dtype=complex)
    if residues is None:
        gain = np.prod(-poles)
        residues = [gain / (pole * np.prod(np.delete(pole - poles, index))) for index, pole in enumerate(poles)]
    residues = np.asarray(residues, dtype=complex)

    def integral(after):
        after = np.clip(after, 0.0, None)
        total = after.astype(complex)
        for pole, residue in zip(poles, residues):
            total += residue * (np.exp(pole * after) - 1) / pole
        return total.real

    after = time - STEP_AT
    if edge == 0:
        unit = np.where(after > 0, 1.0, 0.0)
        for pole, residue in zip(poles, residues):
            unit = unit + np.where(after > 0, (residue * np.exp(pole * np.clip(after, 0, None))).real, 0.0)
        return unit
    return (integral(after) - integral(after - edge)) / edge


def record(poles, length, edge=0.0, count=4000, residues=None):
    """Time and VOUT of a 5 mV dip, finely sampled after the step as ngspice would write it."""
    time = np.concatenate([np.linspace(0.0, STEP_AT, 20, endpoint=False),
                           STEP_AT + np.geomspace(1e-11, length, count)])
    return time, 1.8 - 5e-3 * step_response(poles, time, edge, residues)


def write(path, time, value):
    with open(path, "w") as stream:
        stream.writelines(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value))
    return path


def pair(zeta, natural):
    return [complex(-zeta * natural, natural * math.sqrt(1 - zeta ** 2)),
            complex(-zeta * natural, -natural * math.sqrt(1 - zeta ** 2))]


# -----------------------------------------------------------------------------
# Conversion of a damping ratio
# -----------------------------------------------------------------------------

def test_margin_of_damping_ratio_matches_two_pole_loop():
    # open loop w / (s (1 + s / p)) closes to zeta = sqrt(p / w) / 2
    for zeta in (0.2, 0.45, 0.7071, 1.0, 2.0):
        ratio = (2 * zeta) ** 2
        crossover = ratio * math.sqrt((math.sqrt(1 + 4 / ratio ** 2) - 1) / 2)
        assert damping.equivalent_margin(zeta) == pytest.approx(math.degrees(math.atan(ratio / crossover)), abs=1e-9)


def test_margin_is_zero_for_no_damping():
    assert damping.equivalent_margin(0.0) == 0.0
    assert damping.equivalent_margin(-0.1) == 0.0
    with pytest.raises(damping.DampingError, match="not a finite number"):
        damping.equivalent_margin(math.nan)


# -----------------------------------------------------------------------------
# Fitted responses
# -----------------------------------------------------------------------------

def three_pole_loop():
    """Open loop T(s) = w_c / s times an internal loop of Q = 1.6 at w_n = 20 w_c, unity feedback.

    The closed loop is w_c w_n^2 / (s^3 + (w_n / Q) s^2 + w_n^2 s + w_c w_n^2).
    Its pair has a damping ratio of 0.2911, against 1 / (2 Q) = 0.3125 of the
    internal loop alone, and a natural frequency of 0.985 w_n.
    """
    natural, quality = 20 * CROSSOVER, 1.6
    return np.roots([1, natural / quality, natural ** 2, CROSSOVER * natural ** 2])


def test_three_pole_response_with_q_of_1_6_fails_45_degrees(tmp_path):
    poles = three_pole_loop()
    ringing = poles[np.argmax(poles.imag)]
    exact = -ringing.real / abs(ringing)
    assert exact == pytest.approx(0.2911, abs=1e-4)

    path = write(tmp_path / "step.txt", *record(poles, 10 / CROSSOVER, edge=EDGE))
    fit = damping.fit_file(path, edge=EDGE, flat=1e-6)
    assert abs(fit.zeta - 0.28) <= 0.03
    assert fit.zeta == pytest.approx(exact, abs=0.005)
    assert fit.natural == pytest.approx(abs(ringing), rel=0.01)
    assert fit.slow == pytest.approx(-poles[np.argmin(abs(poles.imag))].real, rel=0.01)
    assert fit.settled
    assert fit.margin == pytest.approx(32.3, abs=1.0)
    assert fit.margin < 45


def test_sound_two_pole_response_converts_to_its_margin(tmp_path):
    # open loop w_c / (s (1 + s / p2)) with p2 = 1.2 w_c, unity feedback
    second = 1.2 * CROSSOVER
    poles = np.roots([1, second, CROSSOVER * second])
    crossover = second * math.sqrt((math.sqrt(1 + 4 * (CROSSOVER / second) ** 2) - 1) / 2)
    closed_form = math.degrees(math.atan(second / crossover))
    assert closed_form == pytest.approx(55.5, abs=0.1)

    path = write(tmp_path / "step.txt", *record(poles, 12 / CROSSOVER, edge=EDGE))
    fit = damping.fit_file(path, edge=EDGE, flat=1e-6)
    assert abs(fit.margin - closed_form) <= 3


def test_response_without_ringing_is_taken_as_critically_damped():
    poles = [-CROSSOVER, -4 * CROSSOVER, -9 * CROSSOVER]
    fit = damping.fit(*record(poles, 8 / CROSSOVER))
    assert fit.zeta == 1.0
    assert fit.margin == pytest.approx(76.3, abs=0.1)


# The order grows to two pairs where the record holds them, and the least
# damped pair is converted whichever of the two is the larger and whichever
# rings the faster.
@pytest.mark.parametrize("sizes", [(1.0, 0.25), (0.25, 1.0)], ids=["least-damped-larger", "least-damped-smaller"])
@pytest.mark.parametrize("naturals", [(8, 3), (3, 8)], ids=["least-damped-faster", "least-damped-slower"])
def test_least_damped_pair_is_taken(sizes, naturals):
    poles = [-CROSSOVER] + pair(0.3, naturals[0] * CROSSOVER) + pair(0.6, naturals[1] * CROSSOVER)
    residues = [-0.5] + [sizes[0] * (0.3 - 0.2j), sizes[0] * (0.3 + 0.2j)] \
        + [sizes[1] * (0.3 - 0.2j), sizes[1] * (0.3 + 0.2j)]
    fit = damping.fit(*record(poles, 8 / CROSSOVER, residues=residues))
    assert fit.order == (1, 2)
    assert fit.zeta == pytest.approx(0.3, abs=0.005)
    assert fit.natural == pytest.approx(naturals[0] * CROSSOVER, rel=0.01)
    assert fit.residual < 1e-3


@pytest.mark.parametrize("sizes", [(0.25, 1.0), (1.0, 1.0)], ids=["ringing-quarter", "equal"])
def test_ringing_pair_beside_a_larger_damped_one(sizes):
    """A pair of 0.41 at 940 kHz beside one of 0.7 at 470 kHz, over the bench's 5 us after the edge.

    A fit of one pair takes the two as one better damped pair, a false pass:
    on this record it read 1.0 (76.3 deg) with the ringing pair a quarter of
    the other and 0.73 (66.6 deg) with the two of equal size, as CI's record
    read 0.89 (73.3 deg) and 55.5 deg. The least damped pair gives 44.0 deg,
    which fails 45 deg.
    """
    poles = [-0.2 * CROSSOVER] + pair(0.41, 2 * math.pi * 940e3) + pair(0.7, 2 * math.pi * 470e3)
    residues = [-0.5] + [sizes[0] * (0.3 - 0.2j), sizes[0] * (0.3 + 0.2j)] \
        + [sizes[1] * (0.3 - 0.2j), sizes[1] * (0.3 + 0.2j)]
    fit = damping.fit(*record(poles, 5e-6, edge=EDGE, residues=residues), edge=EDGE, flat=1e-6)
    assert damping.equivalent_margin(0.41) == pytest.approx(44.0, abs=0.05)
    assert fit.zeta == pytest.approx(0.41, abs=0.005)
    assert fit.natural == pytest.approx(2 * math.pi * 940e3, rel=0.01)
    assert fit.margin == pytest.approx(44.0, abs=0.5)
    assert fit.margin < 45


def test_two_exponentials_and_a_pair():
    # a slow and a fast real pole beside the pair: one exponential and a pair cannot hold four poles
    poles = [-0.3 * CROSSOVER, -3 * CROSSOVER] + pair(0.35, 6 * CROSSOVER)
    fit = damping.fit(*record(poles, 12 / CROSSOVER, edge=EDGE, residues=[-0.6, -0.8, 0.15 - 0.2j, 0.15 + 0.2j]),
                      edge=EDGE)
    assert fit.order == (2, 1)
    assert fit.zeta == pytest.approx(0.35, abs=0.005)
    assert fit.natural == pytest.approx(6 * CROSSOVER, rel=0.01)
    assert fit.slow == pytest.approx(0.3 * CROSSOVER, rel=0.01)
    assert fit.residual < 1e-3


@pytest.mark.parametrize("zeta", [-0.05, 0.0])
def test_growing_or_undamped_ringing_gives_no_margin(zeta):
    poles = [-CROSSOVER] + pair(zeta, 5 * CROSSOVER)
    fit = damping.fit(*record(poles, 8 / CROSSOVER, residues=[-1.0, 0.1j, -0.1j]))
    assert not fit.settled
    assert fit.margin == 0.0


def test_pair_settling_just_inside_the_record():
    # e-folding time of the pair against the record, just past each side of SETTLE
    length = 8 / CROSSOVER
    for folds, settled in ((1.1, True), (0.9, False)):
        rate = folds / length
        poles = [-CROSSOVER, complex(-rate, 12 * CROSSOVER), complex(-rate, -12 * CROSSOVER)]
        fit = damping.fit(*record(poles, length, residues=[-1.0, 0.1j, -0.1j]))
        assert fit.settled is settled


# -----------------------------------------------------------------------------
# Refused waveforms
# -----------------------------------------------------------------------------

def test_flat_file_fails():
    with pytest.raises(damping.DampingError, match="step_flat.txt: the response is flat"):
        damping.fit_file(os.path.join(CASES, "step_flat.txt"), flat=1e-6)


def test_garbled_file_fails():
    with pytest.raises(damping.DampingError, match=r"step_garbled.txt, line 42: expected two finite numbers"):
        damping.fit_file(os.path.join(CASES, "step_garbled.txt"))


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(damping.DampingError, match="no such step-response file"):
        damping.fit_file(tmp_path / "step_1.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(damping.DampingError, match="empty.txt: the step-response file is empty"):
        damping.fit_file(tmp_path / "empty.txt")


def test_non_finite_and_backward_values_fail(tmp_path):
    time, value = record(three_pole_loop(), 10 / CROSSOVER)
    broken = value.copy()
    broken[100] = math.nan
    with pytest.raises(damping.DampingError, match="line 101: expected two finite numbers"):
        damping.fit_file(write(tmp_path / "nan.txt", time, broken))
    backward = time.copy()
    backward[[100, 101]] = backward[[101, 100]]
    with pytest.raises(damping.DampingError, match="time runs backwards"):
        damping.fit_file(write(tmp_path / "backward.txt", backward, value))


def test_excursion_just_past_the_flat_limit():
    time, value = record(three_pole_loop(), 10 / CROSSOVER)
    dip = 1.8 - value
    with pytest.raises(damping.DampingError, match="flat"):
        damping.fit(time, 1.8 - dip * 0.99e-6 / dip.max(), flat=1e-6)
    assert damping.fit(time, 1.8 - dip * 1.01e-6 / dip.max(), flat=1e-6).settled


def test_sample_count_just_past_its_limit():
    # the response jumps at the step, so every written sample after it counts
    poles = [-CROSSOVER] + pair(0.4, 4 * CROSSOVER)
    for count, refused in ((damping.MIN_SAMPLES - 1, True), (damping.MIN_SAMPLES, False)):
        time = np.concatenate([np.linspace(0.0, STEP_AT, 20, endpoint=False),
                               STEP_AT + np.linspace(1e-11, 8 / CROSSOVER, count)])
        value = 1.8 - 5e-3 * step_response(poles, time, residues=[-0.5, 0.1j, -0.1j])
        if refused:
            with pytest.raises(damping.DampingError, match=f"only {count} samples after the step"):
                damping.fit(time, value)
        else:
            assert damping.fit(time, value).zeta == pytest.approx(0.4, abs=0.03)


def test_record_shorter_than_the_slow_settling_fails():
    slow = 0.2 * CROSSOVER
    poles = [-slow] + pair(0.5, 10 * CROSSOVER)
    with pytest.raises(damping.DampingError, match="ends before one time constant"):
        damping.fit(*record(poles, 0.9 / slow, residues=[-1.0, 0.1j, -0.1j]))
    assert damping.fit(*record(poles, 1.5 / slow, residues=[-1.0, 0.1j, -0.1j])).settled


def test_ringing_sampled_too_coarsely_fails():
    # the record's own samples count, evenly spaced here, against the ringing's period
    length, count = 8 / CROSSOVER, 400
    spacing = (length - 1e-11) / (count - 1)
    for per_period, refused in ((7, True), (10, False)):
        natural = 2 * math.pi / (per_period * spacing) / math.sqrt(1 - 0.3 ** 2)
        poles = [-CROSSOVER] + pair(0.3, natural)
        time = np.concatenate([np.linspace(0, STEP_AT, 20, endpoint=False), STEP_AT + np.linspace(1e-11, length, count)])
        value = 1.8 - 5e-3 * step_response(poles, time, residues=[-1.0, 0.1j, -0.1j])
        if refused:
            with pytest.raises(damping.DampingError, match="fewer than 8 points a period"):
                damping.fit(time, value)
        else:
            assert damping.fit(time, value).zeta == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("ripple, refused", [(0.0100, False), (0.0103, True)])
def test_misfit_just_past_the_residual_limit(ripple, refused):
    # A ripple that changes sign at every written sample follows no sum of
    # decaying terms, so it is all misfit: 1.00 % and 1.03 % of the dip leave
    # 0.990 % and 1.02 % of the rippled excursion.
    time, value = record(three_pole_loop(), 10 / CROSSOVER)
    sign = np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    value = value + np.where(time > STEP_AT, ripple * np.abs(value - value[0]).max() * sign, 0.0)
    if refused:
        with pytest.raises(damping.DampingError, match=r"leaves 1.02 % of the excursion unexplained"):
            damping.fit(time, value)
    else:
        fit = damping.fit(time, value)
        assert 0.0098 < fit.residual < damping.MAX_RESIDUAL
        assert fit.zeta == pytest.approx(0.2911, abs=0.005)


def test_garbled_real_record_fails(tmp_path):
    lines = open(os.path.join(CASES, "step_tt_hot_2v1_100p_1ma.txt")).read().splitlines()
    lines[60] = lines[60].replace("e-", "x-", 1)
    path = tmp_path / "step_3.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(damping.DampingError, match=r"step_3.txt, line 61: expected two finite numbers"):
        damping.fit_file(path, edge=EDGE, flat=1e-6, end=END)


def test_cut_real_record_fails(tmp_path):
    # the first 2500 bytes, as a run stopped while writing; its last line is cut inside a number
    path = tmp_path / "step_3.txt"
    path.write_text(open(os.path.join(CASES, "step_tt_hot_2v1_100p_1ma.txt")).read()[:2500])
    with pytest.raises(damping.DampingError, match=r"step_3.txt: the record ends at .* short of the bench's step window"):
        damping.fit_file(path, edge=EDGE, flat=1e-6, end=END)


def test_record_cut_before_the_window_ends_fails(tmp_path):
    # zeta = 0.7, 65.2 deg, read from the whole record; cut at 1.5 us it is
    # refused for its end, before any fit (such a cut record read 59.8 deg)
    poles = [-0.5 * CROSSOVER] + pair(0.7, 4 * CROSSOVER)
    time, value = record(poles, END - STEP_AT, edge=EDGE, residues=[-0.5, -0.25 + 0.1j, -0.25 - 0.1j])
    whole = damping.fit_file(write(tmp_path / "whole.txt", time, value), edge=EDGE, flat=1e-6, end=END)
    assert whole.margin == pytest.approx(damping.equivalent_margin(0.7), abs=0.5)
    cut = time <= 1.5e-6
    with pytest.raises(damping.DampingError, match=r"cut.txt: the record ends at 1.4\d*e-06 s, short of"):
        damping.fit_file(write(tmp_path / "cut.txt", time[cut], value[cut]), edge=EDGE, flat=1e-6, end=END)


def test_record_end_just_past_one_sample_short():
    # written every 40 ns as the bench does; one sample short is taken, a little more is refused
    poles = [-0.5 * CROSSOVER] + pair(0.5, 4 * CROSSOVER)
    time = np.arange(131) * 40e-9
    value = 1.8 - 5e-3 * step_response(poles, time, edge=EDGE, residues=[-0.5, -0.25 + 0.1j, -0.25 - 0.1j])
    assert time[-1] == pytest.approx(END)
    assert damping.fit(time[:-1], value[:-1], edge=EDGE, end=END).zeta == pytest.approx(0.5, abs=0.01)
    with pytest.raises(damping.DampingError, match="short of the bench's step window"):
        damping.fit(time[:-1], value[:-1], edge=EDGE, end=END + 1e-9)


# -----------------------------------------------------------------------------
# Lowest margin
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("margins, where", [({"step_pm_1": 41.0, "step_pm_5": 63.0}, "step_pm_1"),
                                            ({"step_pm_1": 63.0, "step_pm_5": 41.0}, "step_pm_5")])
def test_lowest_margin_in_both_orders(margins, where):
    assert damping.lowest(margins) == (41.0, where)


def test_lowest_of_nothing_fails():
    with pytest.raises(damping.DampingError, match="no margins"):
        damping.lowest({})


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("noise, refused", [(0.005, False), (0.025, True)])
def test_noise_either_side_of_the_residual_limit(noise, refused):
    # white noise, rms against the 5 mV dip, seed 7
    time, value = record(three_pole_loop(), 10 / CROSSOVER)
    value = value + noise * 5e-3 * np.random.default_rng(7).standard_normal(len(value))
    if refused:
        with pytest.raises(damping.DampingError, match="of the excursion unexplained"):
            damping.fit(time, value)
    else:
        fit = damping.fit(time, value)
        assert fit.residual < damping.MAX_RESIDUAL
        assert fit.margin < 45


# -----------------------------------------------------------------------------
# Regulator step against its peaks
# -----------------------------------------------------------------------------

def test_regulator_step_against_its_logarithmic_decrement():
    """Load step of the loopgain bench at tt, 3.6 V, 500 pF and 50 uA.

    The file was written by benches/loopgain.sp as it stood at commit
    9c72fca (reltol 1e-5, steps of at most 20 ns).

    The damping ratio is read a second way from the file, by the decrement
    between the first two dips, which stand one ringing period apart. The
    slow tail shifts both dips, so the two readings agree only to 0.05.
    """
    time, value = damping.read_response(os.path.join(CASES, "step_tt_3v6_500p_50ua.txt"))
    fit = damping.fit(time, value, edge=EDGE, flat=1e-6)

    after = time > 0.2e-6
    dip = value[after] - value[-1]
    first = int(np.argmin(dip))
    rise = first + int(np.argmax(dip[first:]))
    second = rise + int(np.argmin(dip[rise:rise + 300]))
    decrement = math.log(dip[first] / dip[second])
    zeta = decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2)
    period = time[after][second] - time[after][first]

    assert fit.settled
    assert fit.zeta == pytest.approx(zeta, abs=0.05)
    assert fit.natural * math.sqrt(1 - fit.zeta ** 2) == pytest.approx(2 * math.pi / period, rel=0.1)
    assert fit.margin < 45


# -----------------------------------------------------------------------------
# Regulator steps that one exponential and one pair did not explain
# -----------------------------------------------------------------------------

# file: (corner, vdd, cload, step file of the run, its fitted damping ratio)
REAL_STEPS = {
    "step_tt_hot_2v1_100p_1ma.txt": ("tt_hot", "2.1", "100p", "step_3.txt", 0.77),
    "step_ss_hot_2v1_500p_5ma.txt": ("ss_hot", "2.1", "500p", "step_4.txt", 0.83),
    "step_ss_hot_3v6_100p_1ma.txt": ("ss_hot", "3.6", "100p", "step_3.txt", 0.80),
}


@pytest.mark.parametrize("name", sorted(REAL_STEPS))
def test_regulator_steps_that_failed_fit_within_half_a_percent(name):
    """Load steps of the loopgain bench at 125 C, at 1 mA and 5 mA.

    The files were written at commit 33156dc (benches/loopgain.sp as last
    changed at 9f03e54, the schematic netlist of python -m inshape.regulator.ldo) by

        signoff sim signoff/ldo.toml loopgain --schematic --corner CORNER \\
            --at vdd=VDD --at cload=CLOAD -j 1 --out OUT

    as OUT/spec/loopgain/CORNER_cload_CLOAD_vdd_VDD/step_K.txt; the run over
    all 28 points writes the same bytes. The fit of exactly one exponential
    and one pair left 1.00 %, 1.03 % and 1.05 % of their excursions
    unexplained, past the 1 % limit, so CI printed no pm_min_deg at these
    points. The damping ratio is pinned loosely, against drift of the fit.
    """
    corner, vdd, cload, step, zeta = REAL_STEPS[name]
    fit = damping.fit_file(os.path.join(CASES, name), edge=EDGE, flat=1e-6, end=END)
    assert fit.residual < 0.005
    assert fit.order != (1, 1)
    assert fit.settled
    assert fit.zeta == pytest.approx(zeta, abs=0.05)
