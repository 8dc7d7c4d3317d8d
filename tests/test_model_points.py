# =============================================================================
# test_model_points.py : sizing model against the loopgain bench at 500 pF
# =============================================================================

import math
import os

import pytest

from inshape.sizing import loopmodel, search
from inshape.sizing.search import Point

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS = os.path.join(ROOT, "tests", "cases", "loopgain_points.txt")

CLOAD             = 500e-12
COLUMNS           = ("corner", "vin", "load", "tian_pm", "step_zeta", "step_pm")
DAMPING_AGREEMENT = 0.05    # model's least damping ratio against the step fit's
MARGIN_AGREEMENT  = 10.0    # model's margin against Tian, degrees (the model_agreement row)
LIGHT             = (50e-6, 200e-6)


class PointsError(ValueError):
    pass


def read(path=POINTS):
    """Rows of the bench figures, keyed by (corner, vin, load)."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise PointsError(f"{path}: no such file") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(COLUMNS):
            raise PointsError(f"{path}, line {number}: {len(words)} columns, not {len(COLUMNS)}")
        try:
            values = [words[0]] + [float(word) for word in words[1:]]
        except ValueError:
            raise PointsError(f"{path}, line {number}: unreadable {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values[1:]):
            raise PointsError(f"{path}, line {number}: {line.strip()!r} is not finite")
        row = dict(zip(COLUMNS, values))
        key = (row["corner"], row["vin"], row["load"])
        if key in rows:
            raise PointsError(f"{path}, line {number}: {key} repeats")
        rows[key] = row
    if not rows:
        raise PointsError(f"{path}: no rows")
    return rows


def agrees(model, bench, limit):
    return abs(model - bench) <= limit


@pytest.fixture(scope="module")
def rows():
    return read()


def runs(rows):
    return sorted({(corner, vin) for corner, vin, _ in rows})


# -----------------------------------------------------------------------------
# The eight light-load points
# -----------------------------------------------------------------------------

EIGHT = [(corner, vin, load) for corner, vin in (("tt", 3.6), ("ss_cold", 3.6), ("ff_cold", 3.6), ("tt", 2.1))
         for load in LIGHT]


@pytest.mark.parametrize("corner, vin, load", EIGHT)
def test_least_damping_agrees_with_the_step_fit(kit, committed, rows, corner, vin, load):
    values = search.batch(kit, committed, [Point(corner, vin, load, CLOAD)])
    _, damped = loopmodel.batch_quality_and_damping(values)
    step = rows[corner, vin, load]["step_zeta"]
    assert agrees(float(damped[0]), step, DAMPING_AGREEMENT), \
        f"model {float(damped[0]):.3f} against the step fit's {step:.3f}"


@pytest.mark.parametrize("corner, vin", [(corner, vin) for corner, vin in (("tt", 3.6), ("ss_cold", 3.6),
                                                                         ("ff_cold", 3.6), ("tt", 2.1))])
def test_model_margin_agrees_with_tian_at_every_load(kit, committed, rows, corner, vin):
    loads = sorted(load for c, v, load in rows if (c, v) == (corner, vin))
    assert loads == list(search.LOADS)
    found = search.margins(kit, committed, [Point(corner, vin, load, CLOAD) for load in loads])
    worst = max(abs(margin - rows[corner, vin, point.load]["tian_pm"]) for margin, point in found)
    assert agrees(worst, 0.0, MARGIN_AGREEMENT), f"largest difference {worst:.2f} deg"


# -----------------------------------------------------------------------------
# Reader and limits
# -----------------------------------------------------------------------------

def test_fixture_holds_five_loads_of_four_runs(rows):
    assert runs(rows) == [("ff_cold", 3.6), ("ss_cold", 3.6), ("tt", 2.1), ("tt", 3.6)]
    assert len(rows) == 20


def test_agreement_just_past_its_limit_fails():
    for model, bench in ((0.60, 0.65 - 1e-9), (0.65 - 1e-9, 0.60)):
        assert agrees(model, bench, DAMPING_AGREEMENT)
    for model, bench in ((0.60, 0.65 + 1e-6), (0.65 + 1e-6, 0.60)):
        assert not agrees(model, bench, DAMPING_AGREEMENT)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("# only a comment\n", "no rows"),
    ("tt 3.6 50e-6 64.7 0.666\n", "line 1: 5 columns, not 6"),
    ("tt 3.6 50e-6 64.7 zeta 63.3\n", "line 1: unreadable"),
    ("tt 3.6 50e-6 64.7 nan 63.3\n", "line 1: .* is not finite"),
    ("tt 3.6 50e-6 64.7 0.666 63.3\ntt 3.6 5e-5 64.7 0.666 63.3\n", r"line 2: \('tt', 3.6, 5e-05\) repeats"),
])
def test_missing_or_garbled_fixture_fails(tmp_path, text, message):
    path = tmp_path / "points.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PointsError, match=message):
        read(str(path))
