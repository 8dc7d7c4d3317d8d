# =============================================================================
# test_passarray.py : pass array input, current density and extraction
# =============================================================================

import math
import os
import re
import subprocess
import sys

import pytest

from inshape.core import magicext, rules
from inshape.primitives import passarray
from inshape.primitives.passarray import DensityError, PassArrayError
from inshape.core.rules import CellNameError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, arguments
SIZES = [
    ("passarray",       dict(w=10, fingers=300, rows=6, current=0.025)),
    ("passarray_w5f24", dict(w=5, fingers=24, rows=2, current=0.002)),
]
SMALL = dict(w=5, fingers=24, rows=2, current=0.002)


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    out = tmp_path_factory.mktemp("passarray")
    for name, arguments in SIZES:
        passarray.build(str(out), name, **arguments)
    return out


def line_of(lines, element):
    found = [line for line in lines if line.element == element]
    assert len(found) == 1, element
    return found[0]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

BAD = [
    (dict(SMALL, w=5.002), "w = 5.002 um is off"),
    (dict(SMALL, w=0.415), "w = 0.415 um is under the 0.42 um of rule diff/tap.2"),
    (dict(SMALL, w=1.135), "w = 1.135 um is under the 1.14 um"),
    (dict(SMALL, w=100.005), "w = 100.005 um is over"),
    (dict(SMALL, w="5"), "w must be a number"),
    (dict(SMALL, w=float("nan")), "w = nan must be a finite"),
    (dict(SMALL, fingers=24.0), "fingers must be a whole number"),
    (dict(SMALL, fingers="24"), "fingers must be a whole number"),
    (dict(SMALL, fingers=True), "fingers must be a whole number"),
    (dict(SMALL, fingers=0), "fingers = 0 must be at least 2"),
    (dict(SMALL, fingers=25), "fingers = 25 is not divisible by rows = 2"),
    (dict(SMALL, fingers=26), "fingers / rows = 13 per row must be even"),
    (dict(SMALL, fingers=1002, rows=3), "fingers = 1002 is over the limit of 1000 fingers in all"),
    (dict(SMALL, fingers=2 * 10**9, rows=10**9), "fingers = 2000000000 is over the limit of 1000 fingers in all"),
    (dict(SMALL, fingers=20000, rows=10000), "fingers = 20000 is over the limit of 1000 fingers in all"),
    (dict(SMALL, fingers=202, rows=101), "rows = 101 is over the limit of 100 rows"),
    (dict(SMALL, w=99.27, fingers=20, rows=10), "w = 99.27 um, fingers = 20 and rows = 10 need an n-tap ring "
                                                "1000.03 um tall inside, over the 1000 um of a ring side"),
    (dict(SMALL, rows=0), "rows = 0 must be at least 1"),
    (dict(SMALL, rows=1.5), "rows must be a whole number"),
    (dict(SMALL, current=-0.002), "current = -0.002 A must be a positive"),
    (dict(SMALL, current=0), "current = 0 A must be a positive"),
    (dict(SMALL, current=float("nan")), "current = nan A must be a positive"),
    (dict(SMALL, current=float("inf")), "current = inf A must be a positive"),
    (dict(SMALL, current="2m"), "current must be a number"),
    (dict(SMALL, current=None), "current must be a number"),
    (dict(SMALL, bus=0.295), "bus = 0.295 um is under the 0.3 um of rule m3.1"),
    (dict(SMALL, bus=1.0001), "bus = 1.0001 um is off"),
    (dict(SMALL, bus=float("nan")), "bus = nan must be a finite"),
    (dict(SMALL, bus=0.5), "met3 bus carries 2 mA, over its rating"),
    (dict(SMALL, bus=100.005), "bus = 100.005 um is over the 100 um widest bus"),
    (dict(SMALL, bus=1e6), "bus = 1000000.0 um is over the 100 um widest bus"),
    (dict(SMALL, current=0.193), "current = 0.193 A needs a met3 bus of 100.47 um, over the 100 um widest bus"),
]


@pytest.mark.parametrize("arguments, message", BAD, ids=[message for _, message in BAD])
def test_bad_input_names_the_argument_and_writes_nothing(tmp_path, arguments, message):
    with pytest.raises((PassArrayError, DensityError), match=re.escape(message)):
        passarray.build(str(tmp_path), "bad", **arguments)
    assert not os.path.exists(tmp_path / "gds")
    assert not os.path.exists(tmp_path / "spice")


def test_bad_cell_name_is_refused_before_anything_is_written(tmp_path):
    with pytest.raises(CellNameError, match="cell name"):
        passarray.build(str(tmp_path), "pass array", **SMALL)
    assert os.listdir(tmp_path) == []


def test_bad_input_keeps_what_was_written(tmp_path):
    gds, spice = passarray.build(str(tmp_path), "pass", **SMALL)
    before = open(gds, "rb").read(), open(spice).read()
    with pytest.raises(PassArrayError):
        passarray.build(str(tmp_path), "pass", **dict(SMALL, fingers=26))
    assert (open(gds, "rb").read(), open(spice).read()) == before


@pytest.mark.parametrize("arguments", [
    dict(SMALL, w=1.14, fingers=1000, rows=10),
    dict(SMALL, w=1.14, fingers=200, rows=100),
    dict(SMALL, w=99.265, fingers=20, rows=10),
    dict(SMALL, bus=100),
], ids=["most fingers", "most rows", "tallest ring", "widest bus"])
def test_sizes_at_the_limits_build(tmp_path, arguments):
    gds, spice = passarray.build(str(tmp_path), "limit", **arguments)
    assert os.path.getsize(gds) > 0
    assert sum(line.startswith("XM") for line in open(spice)) == arguments["fingers"]


def test_ring_inside_is_the_drawn_ring():
    arrangement = passarray.plan(w=99.265, fingers=20, rows=10, current=0.002)
    x1, y1, x2, y2 = arrangement.ring_inside()
    assert y2 - y1 == 999_980
    canvas = passarray.draw("ring", arrangement)
    assert canvas.bbox()[3] > y2 and canvas.bbox()[1] < y1


def test_largest_current_at_the_widest_bus_is_accepted():
    limit, _ = rules.current_limit("met3")
    assert passarray.plan(w=5, fingers=24, rows=2, current=0.192).bus <= passarray.MAX_BUS
    assert passarray.least_bus(0.193) > passarray.MAX_BUS
    assert 0.192 <= limit * passarray.MAX_BUS / 1000 < 0.193


def test_smallest_width_builds(tmp_path):
    gds, spice = passarray.build(str(tmp_path), "narrow", w=1.14, fingers=4, rows=1, current=0.0001)
    assert os.path.getsize(gds) > 0
    assert "w=1.14 l=0.5" in open(spice).read()


# -----------------------------------------------------------------------------
# Repeatability
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, arguments", SIZES, ids=[name for name, _ in SIZES])
def test_building_twice_gives_identical_bytes(tmp_path, name, arguments):
    first = passarray.build(str(tmp_path / "first"), name, **arguments)
    second = passarray.build(str(tmp_path / "second"), name, **arguments)
    for path_a, path_b in zip(first, second):
        assert open(path_a, "rb").read() == open(path_b, "rb").read(), path_a


# -----------------------------------------------------------------------------
# Current limits
# -----------------------------------------------------------------------------

def lef_limits():
    """DCCURRENTDENSITY AVERAGE of every layer of the kit's technology LEF."""
    found = {}
    layer_name = None
    with open(rules.CURRENT_LEF) as stream:
        for line in stream:
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer_name = words[1]
            elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
                found[layer_name] = float(words[2])
    return found


def test_limits_equal_the_lef():
    found = lef_limits()
    for layer_name, (value, _) in rules.DC_LIMITS.items():
        assert found[layer_name] == value, layer_name
    assert "li1" not in found and "licon" not in found


def test_derating_by_hand():
    assert rules.DERATING == pytest.approx(0.2825, abs=1e-4)
    limit, unit = rules.current_limit("met3")
    assert unit == "um"
    assert limit == pytest.approx(6.8e-3 * 0.2825, rel=2e-4)
    with pytest.raises(rules.RuleError, match="'li1'"):
        rules.current_limit("li1")


# -----------------------------------------------------------------------------
# Report from plain numbers
# -----------------------------------------------------------------------------

def test_worst_takes_the_greatest_fraction_in_either_order():
    loads = [(1.0e-3, 1.0e-3), (1.5e-3, 3.0e-3)]
    for order in (loads, loads[::-1]):
        line = passarray.worst("strap", order)
        assert (line.current, line.rating, line.fraction) == (1.0e-3, 1.0e-3, 1.0)


def test_worst_takes_the_greatest_current_in_either_order():
    loads = [(2.0e-3, 4.0e-3), (3.0e-3, 4.0e-3)]
    for order in (loads, loads[::-1]):
        assert passarray.worst("strap", order).current == 3.0e-3
    unrated = [(2.0e-3, None), (3.0e-3, None)]
    for order in (unrated, unrated[::-1]):
        line = passarray.worst("li1", order)
        assert (line.current, line.rating, line.fraction) == (3.0e-3, None, None)


def test_strap_just_past_its_rating_is_refused():
    inside = passarray.worst("met3 strap", [(0.9999e-3, 1e-3)])
    assert passarray.refuse_over([inside]) == [inside]
    past = passarray.worst("met3 strap", [(1.0001e-3, 1e-3)])
    with pytest.raises(DensityError, match=r"met3 strap carries 1\.0001 mA, over its rating of 1 mA"):
        passarray.refuse_over([inside, past])


@pytest.mark.parametrize("loads, message", [
    ([], "no loads"),
    ([(float("nan"), 1e-3)], "current nan"),
    ([(None, 1e-3)], "current None"),
    ([("1", 1e-3)], "current '1'"),
    ([(-1e-3, 1e-3)], "negative"),
    ([(1e-3, 0.0)], "rating 0.0 A must be positive"),
    ([(1e-3, float("inf"))], "rating inf"),
    ([(1e-3, 1e-3), (1e-3, None)], "some loads have a rating"),
])
def test_garbled_loads_fail(loads, message):
    with pytest.raises(DensityError, match=re.escape(message)):
        passarray.worst("strap", loads)


# -----------------------------------------------------------------------------
# Report of the arrays
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, arguments", SIZES, ids=[name for name, _ in SIZES])
def test_bus_just_narrower_than_the_least_is_refused(name, arguments):
    least = passarray.least_bus(arguments["current"])
    line = line_of(passarray.report(**arguments, bus=least / 1000), "met3 bus")
    assert line.fraction <= 1
    with pytest.raises(DensityError, match="met3 bus carries"):
        passarray.report(**arguments, bus=(least - rules.GRID_NM) / 1000)


def test_strap_current_just_past_and_just_inside():
    arguments = dict(SIZES[0][1])
    arrangement = passarray.plan(**arguments)
    heights = [high - low for low, high, net in arrangement.bands if net == "S"]
    limit, _ = rules.current_limit("met3")
    largest = limit * min(heights) / 1000 * len(heights) * arrangement.rows
    line = line_of(passarray.report(**dict(arguments, current=largest * 0.9999)), "met3 strap")
    assert line.fraction == pytest.approx(0.9999)
    with pytest.raises(DensityError, match="met3 strap carries"):
        passarray.report(**dict(arguments, current=largest * 1.0001))


def test_bus_and_met1_strap_by_hand():
    lines = passarray.report(**SIZES[0][1])
    bus = line_of(lines, "met3 bus")
    width = passarray.least_bus(0.025) / 1000
    assert width == pytest.approx(13.015)
    assert bus.fraction == pytest.approx(25 / width / (6.8 * 0.2825), rel=2e-4)

    # a region between two fingers carries two fingers' current: 2 x 25 mA / 300
    strap = line_of(lines, "met1 strap over a region")
    assert strap.current == pytest.approx(2 * 0.025 / 300)
    assert strap.fraction == pytest.approx((50 / 300) / (2.8 * 0.2825 * 0.65), rel=2e-4)


def test_unrated_layers_carry_no_fraction():
    lines = passarray.report(**SMALL)
    for element in ("li1, source and drain", "licon, source and drain"):
        line = line_of(lines, element)
        assert line.current > 0 and line.rating is None and line.fraction is None
    assert all(line.fraction is not None for line in lines if not line.element.startswith(("li1", "licon")))


@pytest.mark.parametrize("name, arguments", SIZES, ids=[name for name, _ in SIZES])
def test_subcircuit_header_holds_the_report(signed, name, arguments):
    text = open(signed / "spice" / f"{name}.spice").read()
    header = text[:text.index(".subckt")]
    for line in passarray.report(**arguments):
        row = [entry for entry in header.splitlines() if entry.startswith(f"* {line.element} ")]
        assert len(row) == 1, line.element
        if line.fraction is None:
            assert row[0].endswith("no rating")
        else:
            assert float(row[0].split()[-1]) == pytest.approx(line.fraction, abs=5e-4)


# -----------------------------------------------------------------------------
# Latch-up segments
# -----------------------------------------------------------------------------

def test_row_is_split_just_past_the_tap_reach():
    assert passarray.segments(32) == [32]
    assert passarray.segments(34) == [18, 16]
    assert passarray.segments(50) == [26, 24]
    for count in (32, 34, 50, 1000):
        split = passarray.segments(count)
        assert sum(split) == count and all(fingers % 2 == 0 for fingers in split)
        for index, fingers in enumerate(split):
            left = passarray.RING_REACH if index == 0 else passarray.COLUMN_REACH
            right = passarray.RING_REACH if index == len(split) - 1 else passarray.COLUMN_REACH
            assert (fingers * passarray.PITCH + passarray.REGION + left + right) / 2 <= passarray.LATCHUP_REACH


# -----------------------------------------------------------------------------
# Layout checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [name for name, _ in SIZES])
def test_ring_check_passes(signed, name):
    run = subprocess.run([sys.executable, "-m", "inshape.checks.ringcheck", str(signed / "gds" / f"{name}.gds")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("name, arguments", SIZES, ids=[name for name, _ in SIZES])
def test_extraction_gives_every_finger_on_its_ports(signed, tmp_path, name, arguments):
    devices = magicext.extract(str(signed / "gds" / f"{name}.gds"), name, str(tmp_path))
    assert len(devices) == arguments["fingers"]
    assert {device.model for device in devices} == {"sky130_fd_pr__pfet_g5v0d10v5"}
    assert all((device.w, device.l) == (arguments["w"], 0.5) for device in devices)
    assert math.isclose(sum(device.w for device in devices), arguments["fingers"] * arguments["w"])
    for device in devices:
        drain, gate, source, body = device.nets
        assert gate == "G" and body == "B"
        assert {drain, source} == {"D", "S"}
