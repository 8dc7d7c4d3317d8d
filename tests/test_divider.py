# =============================================================================
# test_divider.py : divider input, layout, ratio and mismatch
# =============================================================================

import os
from collections import Counter
from fractions import Fraction

import klayout.db as db
import pytest

from inshape.primitives import divider
from inshape.core import magicext
from inshape.checks import ringcheck
from inshape.core.figures import FigureError
from inshape.primitives.divider import CheckError, DividerError
from inshape.core.rules import CellNameError

REGULATOR = dict(ratio="2/3", w=2.85, l=55.81, m=3)
SECOND = dict(ratio="1/2", w=1.41, l=6.735, m=2)

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

BAD = [
    (dict(ratio="3/2"), "ratio = 3/2 must lie strictly between 0 and 1"),
    (dict(ratio="1/1"), "ratio = 1/1 must lie strictly between 0 and 1"),
    (dict(ratio="0/3"), "ratio = 0/3 must lie strictly between 0 and 1"),
    (dict(ratio=Fraction(5, 4)), "ratio = 5/4 must lie strictly"),
    (dict(ratio="2/0"), "ratio = '2/0' has a zero denominator"),
    (dict(ratio=0.5), "ratio = 0.5 must be a fraction"),
    (dict(ratio="0.5"), "ratio = '0.5' must be a fraction"),
    (dict(ratio="two thirds"), "ratio = 'two thirds' must be a fraction"),
    (dict(ratio=None), "ratio = None must be a fraction"),
    (dict(w=2.8), "w = 2.8 um is not one of the widths"),
    (dict(w=2.855), "w = 2.855 um is not one of the widths"),
    (dict(w=2.851), "w = 2.851 um is off the"),
    (dict(w="2.85"), "w must be a number"),
    (dict(w=float("nan")), "w = nan must be a finite"),
    (dict(l=0.505), "l = 0.505 um is under the 0.51 um"),
    (dict(l=1000.005), "l = 1000.005 um is over the limit of 1000 um"),
    (dict(l=55.812), "l = 55.812 um is off the"),
    (dict(l=None), "l must be a number"),
    (dict(m=0), "m = 0 must be a whole number"),
    (dict(m=-3), "m = -3 must be a whole number"),
    (dict(m=1.5), "m = 1.5 must be a whole number"),
    (dict(m=True), "m = True must be a whole number"),
    (dict(ratio="1/2", m=1), "ratio = 1/2 with m = 1: no common-centroid row"),
    (dict(ratio="1/4", m=1), "ratio = 1/4 with m = 1: no common-centroid row"),
    (dict(ratio="1/2", m=101), "ratio = 1/2 with m = 101 needs 202 units, over the limit of 200"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[m for _, m in BAD])
def test_bad_input_names_the_argument_and_writes_nothing(tmp_path, change, message):
    with pytest.raises(DividerError, match=message.replace("(", r"\(").replace(".", r"\.")):
        divider.build(str(tmp_path), "bad", **dict(REGULATOR, **change))
    assert not os.path.exists(tmp_path / "gds" / "bad.gds")
    assert not os.path.exists(tmp_path / "spice" / "bad.spice")


@pytest.mark.parametrize("name", ["9divider", "divider-1", "d" * 33, None])
def test_bad_cell_name_is_refused(tmp_path, name):
    with pytest.raises(CellNameError):
        divider.build(str(tmp_path), name, **REGULATOR)


def test_bad_input_keeps_what_was_written(tmp_path):
    gds, spice = divider.build(str(tmp_path), "kept", **SECOND)
    before = open(gds, "rb").read(), open(spice).read()
    with pytest.raises(DividerError):
        divider.build(str(tmp_path), "kept", **dict(SECOND, m=1))
    assert (open(gds, "rb").read(), open(spice).read()) == before


def test_limits_just_inside_are_accepted(tmp_path):
    assert len(divider.plan("1/2", 100)) == 202
    gds, spice = divider.build(str(tmp_path), "shortest", ratio="1/3", w=0.35, l=0.51, m=1)
    assert os.path.getsize(gds) > 0
    assert "sky130_fd_pr__res_xhigh_po_0p35 l=0.51" in open(spice).read()
    assert divider.check_ratio(Fraction(4, 6)) == Fraction(2, 3)
    assert divider.check_ratio(" 4 / 6 ") == Fraction(2, 3)


# -----------------------------------------------------------------------------
# Order and series chains
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, m", [("2/3", 3), ("1/2", 2), ("1/3", 1), ("2/5", 1), ("3/4", 2)])
def test_legs_share_one_centroid(ratio, m):
    labels = divider.plan(ratio, m)
    assert labels[0] == labels[-1] == "D" and "D" not in labels[1:-1]
    value = Fraction(ratio)
    assert Counter(labels[1:-1]) == {"L": value.numerator * m, "U": (value.denominator - value.numerator) * m}
    middle = (len(labels) - 1) / 2
    for leg in "LU":
        places = [i for i, label in enumerate(labels) if label == leg]
        assert sum(places) / len(places) == pytest.approx(middle)


@pytest.mark.parametrize("ratio, m", [("2/3", 3), ("1/2", 2), ("3/4", 2)])
def test_each_leg_is_one_series_chain(ratio, m):
    labels = divider.plan(ratio, m)
    nets = divider.ends(labels)
    for leg, start, end in (("L", "BOT", "MID"), ("U", "MID", "TOP")):
        units = [set(pair) for label, pair in zip(labels, nets) if label == leg]
        node = start
        while units:
            (unit,) = [unit for unit in units if node in unit]
            units.remove(unit)
            (node,) = unit - {node}
        assert node == end
    sides = {side for label, pair in zip(labels, nets) if label != "D"
             for side, net in enumerate(pair) if net == "MID"}
    assert len(sides) == 1


def test_unit_length_gives_40_kohm_at_tt():
    assert divider.length_for(2.85, 40e3) == pytest.approx(55.81, abs=0.01)
    assert divider.unit_resistance(2.85, 55.81) == pytest.approx(40e3, rel=0.01)
    assert divider.unit_resistance(1.41, 6.735) == pytest.approx(10e3, rel=0.01)


# -----------------------------------------------------------------------------
# Repeatability and extraction
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [REGULATOR, SECOND])
def test_building_twice_gives_identical_bytes(tmp_path, arguments):
    first = divider.build(str(tmp_path / "first"), "divider", **arguments)
    second = divider.build(str(tmp_path / "second"), "divider", **arguments)
    for a, b in zip(first, second):
        assert open(a, "rb").read() == open(b, "rb").read(), a


@pytest.fixture(scope="module")
def regulator(tmp_path_factory):
    out = tmp_path_factory.mktemp("divider")
    gds, _ = divider.build(str(out), "divider", **REGULATOR)
    return gds


def test_units_extract_with_their_width_and_length(regulator, tmp_path):
    devices = magicext.extract(regulator, "divider", str(tmp_path))
    assert {d.model for d in devices} == {"sky130_fd_pr__res_xhigh_po_2p85"}
    assert all((d.w, d.l) == (2.85, 55.81) for d in devices)
    dummies = [d for d in devices if d.nets == ("B", "B", "B")]
    assert len(dummies) == 2 and len(devices) == 11
    assert all(d.nets[2] == "B" for d in devices)


def test_ring_check_does_not_cover_resistors(regulator):
    # ringcheck looks for 5 V gates only, so it finds nothing to judge in a divider
    count, failures = ringcheck.inspect(regulator)
    assert count == 0
    assert failures and "no 5 V device" in failures[0]


# -----------------------------------------------------------------------------
# Ratio and mismatch by simulation
# -----------------------------------------------------------------------------

def test_extracted_ratio_at_tt(regulator, tmp_path):
    ratio, ohms = divider.ratio_at_tt(regulator, "divider", str(tmp_path))
    assert ratio == pytest.approx(2 / 3, rel=0.01)
    assert ohms == pytest.approx(9 * 40e3, rel=0.01)


def test_second_ratio_at_tt(tmp_path):
    gds, _ = divider.build(str(tmp_path), "divider_1_2", **SECOND)
    ratio, ohms = divider.ratio_at_tt(gds, "divider_1_2", str(tmp_path / "run"))
    assert ratio == pytest.approx(0.5, rel=0.01)
    assert ohms == pytest.approx(4 * 10e3, rel=0.01)


@pytest.fixture(scope="module")
def draws(regulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return {name: divider.mismatch_samples(regulator, "divider", str(folder / name), seed)
            for name, seed in (("first", 11), ("again", 11), ("other", 12))}


def test_mismatch_sigma_agrees_with_the_hand_value(draws):
    hand = divider.mismatch_sigma(2.85, 55.81, "2/3", 3)
    assert hand == pytest.approx(8.67e-4, rel=0.01)
    measured = divider.relative_sigma(draws["first"])
    assert hand / 1.5 < measured < hand * 1.5


def test_samples_are_independent_and_follow_the_seed(draws):
    assert draws["first"] == draws["again"]
    assert draws["first"] != draws["other"]
    assert len(set(draws["first"])) == divider.SAMPLES


# -----------------------------------------------------------------------------
# Measurement code
# -----------------------------------------------------------------------------

def output(count, current="-5.0e-06"):
    lines = ["Circuit: * divider", "No. of Data Rows : 1"]
    lines += [f"v(mid{k}) = {1.2 + k * 1e-4:.10e}" for k in range(1, count + 1)]
    if current is not None:
        lines.append(f"i(v1) = {current}")
    return "\n".join(lines) + "\n"


def test_reader_takes_exactly_forty_samples():
    mids, current = divider.read_samples(output(40), 40)
    assert len(mids) == 40 and mids[0] == pytest.approx(1.2001) and current == -5e-6


@pytest.mark.parametrize("text, message", [
    (output(39), r"figure v\(mid40\) is missing"),
    (output(41), r"line 43: v\(mid41\) is not a figure of this run"),
    (output(40).replace("v(mid7) = ", "v(mid7) == "), r"line 9: v\(mid7\) = '= 1\.2007000000e\+00' is not a number"),
    (output(40).replace("v(mid7) = 1.2007000000e+00", "v(mid7) = 1.2e+0x"), r"v\(mid7\) = '1\.2e\+0x' is not a number"),
    (output(40).replace("v(mid7) = 1.2007000000e+00", "v(mid7) = nan"), r"v\(mid7\) is nan, not a finite number"),
    (output(40).replace("v(mid7)", "v(mid8)"), r"line 10: v\(mid8\) is printed twice \(first on line 9\)"),
    (output(40, current=None), r"figure i\(v1\) is missing"),
    (output(40, current="abc"), r"i\(v1\) = 'abc' is not a number"),
    ("", "empty, so no figure can be read"),
])
def test_reader_refuses_garbled_output(text, message):
    with pytest.raises(FigureError, match=message):
        divider.read_samples(text, 40)


@pytest.mark.parametrize("count", [39, 41])
def test_sigma_needs_forty_samples(count):
    with pytest.raises(CheckError, match=f"{count} samples where 40 are needed"):
        divider.relative_sigma([0.6667 + k * 1e-5 for k in range(count)])


def test_sigma_of_forty_samples():
    ratios = [0.66 + (k % 2) * 0.02 for k in range(40)]
    assert divider.relative_sigma(ratios) == pytest.approx(0.01 * (40 / 39) ** 0.5 / 0.67)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, None])
def test_bad_seed_is_refused(regulator, tmp_path, seed):
    with pytest.raises(CheckError, match="seed = "):
        divider.mismatch_samples(regulator, "divider", str(tmp_path), seed)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        divider.simulate(str(tmp_path / "run"), "* empty\n.end\n")


def test_missing_kit_fails(regulator, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError, match="PDK_ROOT is not set"):
        divider.testbench("divider", [], "tt", 1)


def test_ngspice_error_fails(tmp_path):
    deck = "* unknown subcircuit\nX1 top 0 nokit\nV1 top 0 1.8\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CheckError, match="ngspice exited with status 1"):
        divider.simulate(str(tmp_path), deck)


def test_ngspice_error_line_fails_even_with_status_0(tmp_path):
    deck = "* error printed\nV1 top 0 1.8\nR1 top 0 1k\n.control\nop\necho Error: made up\nquit\n.endc\n.end\n"
    with pytest.raises(CheckError, match="ngspice reported 'Error: made up'"):
        divider.simulate(str(tmp_path), deck)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        divider.ratio_at_tt(str(tmp_path / "none.gds"), "divider", str(tmp_path))


def test_unlabelled_port_fails(tmp_path):
    gds, _ = divider.build(str(tmp_path), "divider_1_2", **SECOND)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "MID":
                shapes.erase(shape)
    layout.write(str(tmp_path / "cut.gds"))
    with pytest.raises(CheckError, match="port\\(s\\) MID not found"):
        divider.ratio_at_tt(str(tmp_path / "cut.gds"), "divider_1_2", str(tmp_path / "run"))
