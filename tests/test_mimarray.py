# =============================================================================
# test_mimarray.py : MiM array inputs, chooser and extraction hand checks
# =============================================================================

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from inshape import build
from inshape.core import magicext
from inshape.core.rules import CellNameError
from inshape.primitives import cells, mimarray
from inshape.primitives.mimarray import MimError
from inshape.sizing import point
from inshape.sizing.point import PointError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

SIGNED = ["mimarray_cc", "mimarray_cm", "mimarray_2x3_dummy"]
DESIGN = {"mimarray_cc": "cc", "mimarray_cm": "cm"}


def entry(name):
    found = [(builder, arguments) for cell, builder, arguments, _ in cells.CELLS if cell == name]
    assert len(found) == 1, f"{name} is not listed once in inshape.primitives.cells.CELLS"
    return found[0]


def arguments_of(name):
    """rows, cols, w, l and dummies of a signed-off cell, as built."""
    builder, arguments = entry(name)
    if builder is mimarray.build_design:
        choice = mimarray.choose(design_value(arguments["key"]))
        return dict(choice.arguments(), dummies=arguments.get("dummies", False))
    assert builder is mimarray.build
    return dict(dict(rows=1, cols=2, w=10, l=10, dummies=False), **arguments)


def kit_coefficients():
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) from the kit's nominal file."""
    path = os.path.join(KIT, "continuous", "parameters_cap_nom.spice")
    with open(path) as stream:
        text = stream.read()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.eE+-]+)\+", text, re.M)
        assert match, f"{path}: no {name}"
        values[name] = float(match.group(1))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def hand_value(rows, cols, w, l):
    area_cap, growth = kit_coefficients()
    return rows * cols * area_cap * (w + growth) * (l + growth)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

GOOD = dict(rows=2, cols=3, w=5, l=5, dummies=False)

BAD = [
    (dict(w=5.002), "w = 5.002 um is off"),
    (dict(l=5.0001), "l = 5.0001 um is off"),
    (dict(w=0.995), "w = 0.995 um is under the 1.0 um of rule capm.1"),
    (dict(l=0.995), "l = 0.995 um is under the 1.0 um of rule capm.1"),
    (dict(w=30.005), "w = 30.005 um is over the 30 um"),
    (dict(l=30.005), "l = 30.005 um is over the 30 um"),
    (dict(w="5"), "w must be a number"),
    (dict(l=float("nan")), "l = nan must be a finite"),
    (dict(w=-5), "w = -5 um is under"),
    (dict(rows=0), "rows = 0 must be at least 1"),
    (dict(cols=-1), "cols = -1 must be at least 1"),
    (dict(rows=2.0), "rows must be a whole number"),
    (dict(cols=True), "cols must be a whole number"),
    (dict(rows=17), "rows = 17 is over the limit of 16"),
    (dict(cols=17), "cols = 17 is over the limit of 16"),
    (dict(dummies="yes"), "dummies = 'yes' must be True or False"),
    (dict(dummies=1), "dummies = 1 must be True or False"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[m for _, m in BAD])
def test_bad_input_names_the_argument_and_writes_nothing(tmp_path, change, message):
    with pytest.raises(MimError, match=re.escape(message)):
        mimarray.build(str(tmp_path), "bad", **dict(GOOD, **change))
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("name", ["1mim", "mim array", "m" * 33, None])
def test_bad_cell_name_is_refused(tmp_path, name):
    with pytest.raises(CellNameError, match="cell name"):
        mimarray.build(str(tmp_path), name, **GOOD)
    assert os.listdir(tmp_path) == []


def test_bad_input_keeps_what_was_written(tmp_path):
    gds, spice = mimarray.build(str(tmp_path), "kept", **GOOD)
    before = open(gds, "rb").read(), open(spice).read()
    with pytest.raises(MimError):
        mimarray.build(str(tmp_path), "kept", **dict(GOOD, rows=0))
    assert (open(gds, "rb").read(), open(spice).read()) == before


@pytest.mark.parametrize("arguments", [dict(rows=1, cols=1, w=1, l=1, dummies=True),
                                       dict(rows=1, cols=1, w=30, l=30, dummies=False),
                                       dict(rows=16, cols=16, w=1, l=1, dummies=True)],
                         ids=["smallest", "largest unit", "most units"])
def test_sizes_at_the_limits_build(tmp_path, arguments):
    gds, spice = mimarray.build(str(tmp_path), "limit", **arguments)
    assert os.path.getsize(gds) > 0
    lines = [line for line in open(spice) if line.startswith("XC")]
    assert len(lines) == arguments["rows"] * arguments["cols"]


def test_netlist_has_one_line_for_each_active_unit(tmp_path):
    _, spice = mimarray.build(str(tmp_path), "lines", rows=2, cols=3, w=5, l=6.5, dummies=True)
    lines = [line.split() for line in open(spice) if line.startswith("X")]
    assert len(lines) == 6
    for index, words in enumerate(lines, start=1):
        assert words == [f"XC{index}", "TOP", "BOT", mimarray.MODEL, "w=5", "l=6.5"]
    assert ".subckt lines TOP BOT" in open(spice).read()


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def design_value(key, path=point.FILE):
    return mimarray.design_capacitance(key, point.tables(path), path)


def test_design_point_errors_name_the_file_and_key(tmp_path):
    garbled = os.path.join(CASES, "mimarray_point_garbled.toml")
    partial = os.path.join(CASES, "mimarray_point_partial.toml")
    with pytest.raises(PointError, match="mimarray_point_garbled.toml: unreadable design point"):
        design_value("cc", garbled)
    with pytest.raises(PointError, match=r"mimarray_point_partial.toml: the \[design\] table needs i_ea, k, ib, unit, cm$"):
        design_value("cc", partial)
    with pytest.raises(PointError, match="none.toml: no such design-point file"):
        design_value("cc", str(tmp_path / "none.toml"))
    with pytest.raises(MimError, match="key = 'nokit' must be one of cc, cm"):
        design_value("nokit")


def test_table_errors_name_the_source_and_key():
    with pytest.raises(MimError, match=r"^hand: \[design\] cc = -2e-12 must be a positive capacitance"):
        mimarray.design_capacitance("cc", {"design": {"cc": -2e-12}}, "hand")
    with pytest.raises(MimError, match=r"^hand: the \[design\] table has no 'cm'"):
        mimarray.design_capacitance("cm", {"design": {"cc": 2e-12}}, "hand")


def test_build_from_a_bad_design_point_writes_nothing(tmp_path):
    partial = os.path.join(CASES, "mimarray_point_partial.toml")
    with pytest.raises(MimError, match="must be a positive capacitance"):
        mimarray.build_design(str(tmp_path / "out"), "cc", "cc", {"design": {"cc": -2e-12}}, "hand")
    with pytest.raises(PointError, match="unreadable design point"):
        build.build_all(str(tmp_path / "all"), os.path.join(CASES, "mimarray_point_garbled.toml"))
    with pytest.raises(PointError, match=r"mimarray_point_partial.toml: the \[design\] table needs"):
        build.build_all(str(tmp_path / "partial"), partial)
    assert not os.path.exists(tmp_path / "out")
    assert not os.path.exists(tmp_path / "all")
    assert not os.path.exists(tmp_path / "partial")


# -----------------------------------------------------------------------------
# Chooser
# -----------------------------------------------------------------------------

def near_square(choice):
    return 0 <= choice.cols - choice.rows <= 1 and abs(choice.w - choice.l) <= 0.005 + 1e-9


@pytest.mark.parametrize("key", mimarray.KEYS)
def test_design_point_is_met(key):
    target = design_value(key)
    choice = mimarray.choose(target)
    assert abs(choice.value / target - 1) <= 0.005
    assert abs(hand_value(choice.rows, choice.cols, choice.w, choice.l) / target - 1) <= 0.005
    assert near_square(choice)


def test_targets_across_the_range_are_met():
    low, high = mimarray.value_range()
    for step in range(61):
        target = low * (high / low) ** (step / 60)
        choice = mimarray.choose(target)
        assert abs(choice.value / target - 1) <= 0.005, (target, choice)
        assert near_square(choice), choice
        mimarray.check_arguments(choice.rows, choice.cols, choice.w, choice.l, False)


def test_fewest_units_are_chosen():
    one = mimarray.unit_value(30, 30)
    assert mimarray.choose(one) == mimarray.Choice(1, 1, 30, 30)
    assert mimarray.choose(one * 1.01).units == 2
    assert mimarray.choose(2 * one * 1.01).units == 4


@pytest.mark.parametrize("side", [25.12, 25.125])
def test_exact_value_is_found_from_either_neighbour(side):
    target = 6 * mimarray.unit_value(side, side)
    assert mimarray.choose(target) == mimarray.Choice(2, 3, side, side)


def test_choice_beats_its_neighbours():
    for target in (1e-12, 3.3e-12, 47e-12, 0.1e-12):
        choice = mimarray.choose(target)
        error = abs(choice.value / target - 1)
        for dw in (-0.005, 0, 0.005):
            for dl in (-0.005, 0, 0.005):
                other = mimarray.Choice(choice.rows, choice.cols, round(choice.w + dw, 3), round(choice.l + dl, 3))
                if near_square(other):
                    assert error <= abs(other.value / target - 1) + 1e-12


def test_range_limits():
    low, high = mimarray.value_range()
    assert mimarray.choose(low) == mimarray.Choice(1, 1, 1, 1)
    assert mimarray.choose(high) == mimarray.Choice(16, 16, 30, 30)
    with pytest.raises(MimError, match="capacitance = .* is outside"):
        mimarray.choose(low * (1 - 0.005) * 0.999)
    with pytest.raises(MimError, match="capacitance = .* is outside"):
        mimarray.choose(high * (1 + 0.005) * 1.001)


def test_target_that_cannot_be_met_is_refused():
    with pytest.raises(MimError, match="cannot be met within"):
        mimarray.choose(3.3e-12, tolerance=1e-9)


def test_fine_tolerance_is_printed_with_its_digits():
    with pytest.raises(MimError, match=r"cannot be met within 0\.0001 % "):
        mimarray.choose(3.3e-12, tolerance=1e-6)
    with pytest.raises(MimError, match=r"meet within 0\.0001 %$"):
        mimarray.choose(1e-9, tolerance=1e-6)


def test_targets_near_the_ends_of_the_range_are_found():
    largest = mimarray.choose(4.66e-10)
    assert largest == mimarray.Choice(16, 16, 30, 30)
    assert abs(largest.value / 4.66e-10 - 1) < 0.00125
    assert mimarray.choose(2.632e-15) == mimarray.Choice(1, 1, 1, 1)


@pytest.mark.parametrize("tolerance", [0.005, 1e-3, 0.3])
def test_range_ends_in_both_directions(tolerance):
    low, high = mimarray.target_range(tolerance)
    assert mimarray.choose(low * (1 + 1e-12), tolerance) == mimarray.Choice(1, 1, 1, 1)
    assert mimarray.choose(high * (1 - 1e-12), tolerance) == mimarray.Choice(16, 16, 30, 30)
    for target in (low * (1 - 1e-9), high * (1 + 1e-9)):
        with pytest.raises(MimError, match="is outside the"):
            mimarray.choose(target, tolerance)


def test_least_target_that_no_unit_reaches_is_outside():
    # the smallest unit is 0.5025 % over this target, just past the tolerance
    with pytest.raises(MimError, match=r"capacitance = 2\.63177e-15 F is outside the 2\.63184e-15 F"):
        mimarray.choose(2.6317749999999997e-15)


def chosen_at_2acc9a8(capacitance, tolerance=0.005):
    """The chooser's search as it was at commit 2acc9a8, or None where it refused."""
    low, high = mimarray.value_range()
    if not low * (1 - tolerance) <= capacitance <= high * (1 + tolerance):
        return None
    for rows, cols in mimarray.shapes():
        side = (math.sqrt(capacitance / (rows * cols * mimarray.AREA_CAP)) - mimarray.EDGE_GROWTH) * 1000
        if side > mimarray.MAX_SIDE + 5:
            continue
        best = None
        base = int(side) // 5 * 5
        for width in (base, base + 5):
            for length in (width, width + 5, width - 5):
                if not 1000 <= min(width, length) <= max(width, length) <= mimarray.MAX_SIDE:
                    continue
                choice = mimarray.Choice(rows, cols, width / 1000, length / 1000)
                error = abs(choice.value / capacitance - 1)
                if best is None or error < best[0]:
                    best = (error, choice)
        if best is not None and best[0] <= tolerance:
            return best[1]
        if side < 1000:
            break
    return None


def chosen(capacitance, tolerance=0.005):
    try:
        return mimarray.choose(capacitance, tolerance)
    except MimError:
        return None


def met_by_some_array(capacitance, tolerance):
    """Whether any near-square array of near-square units meets the target, by trying every one."""
    widths = np.arange(1000, mimarray.MAX_SIDE + 1, 5)
    for rows, cols in mimarray.shapes():
        for step in (0, 5, -5):
            lengths = widths + step
            legal = (lengths >= 1000) & (lengths <= mimarray.MAX_SIDE)
            values = rows * cols * mimarray.unit_value(widths[legal] / 1000, lengths[legal] / 1000)
            if np.min(np.abs(values / capacitance - 1)) <= tolerance:
                return True
    return False


@pytest.mark.parametrize("tolerance, least_found", [(0.005, 1), (1e-3, 0)])
def test_choice_is_the_old_one_wherever_the_old_one_met(tolerance, least_found):
    low, high = mimarray.value_range()
    targets = np.logspace(math.log10(low * 0.99), math.log10(high * 1.01), 2000)
    kept = found = 0
    for target in map(float, targets):
        old, new = chosen_at_2acc9a8(target, tolerance), chosen(target, tolerance)
        if old is not None:
            assert new == old, target
            kept += 1
        elif new is not None:
            assert abs(new.value / target - 1) <= tolerance
            found += 1
    assert kept > 1900 and found >= least_found


@pytest.mark.parametrize("tolerance", [0.005, 1e-4, 1e-5])
def test_found_exactly_where_some_array_meets_the_target(tolerance):
    low, high = mimarray.value_range()
    for target in map(float, np.logspace(math.log10(low * 0.99), math.log10(high * 1.01), 120)):
        assert (chosen(target, tolerance) is not None) == met_by_some_array(target, tolerance), target


def test_design_point_choices_are_kept():
    expected = {"cc": mimarray.Choice(1, 1, 28.65, 28.655), "cm": mimarray.Choice(4, 4, 26.135, 26.135)}
    for key, choice in expected.items():
        target = design_value(key)
        assert mimarray.choose(target) == chosen_at_2acc9a8(target) == choice


@pytest.mark.parametrize("capacitance, tolerance, message", [
    ("2e-12", 0.005, "capacitance must be a finite number"),
    (float("nan"), 0.005, "capacitance must be a finite number"),
    (True, 0.005, "capacitance must be a finite number"),
    (-2e-12, 0.005, "capacitance = -2e-12 F is outside"),
    (0, 0.005, "capacitance = 0 F is outside"),
    (2e-12, 0, "tolerance = 0 must lie between 0 and 1"),
    (2e-12, 1, "tolerance = 1 must lie between 0 and 1"),
    (2e-12, None, "tolerance must be a finite number"),
])
def test_bad_target_is_refused_by_name(capacitance, tolerance, message):
    with pytest.raises(MimError, match=message):
        mimarray.choose(capacitance, tolerance)


def test_coefficients_are_the_kits():
    area_cap, growth = kit_coefficients()
    assert mimarray.AREA_CAP == pytest.approx(area_cap, rel=1e-9, abs=0)
    assert mimarray.EDGE_GROWTH == pytest.approx(growth, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Repeatability
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SIGNED)
def test_building_twice_gives_identical_bytes(tmp_path, name):
    builder, arguments = entry(name)
    if builder is mimarray.build_design:
        arguments = dict(arguments, table=point.tables(), source=point.FILE)
    first = builder(str(tmp_path / "first"), name, **arguments)
    second = builder(str(tmp_path / "second"), name, **arguments)
    for path_a, path_b in zip(first, second):
        assert open(path_a, "rb").read() == open(path_b, "rb").read(), path_a


# -----------------------------------------------------------------------------
# Extraction hand checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SIGNED)
def test_extracted_units_add_up_to_the_hand_value(built, tmp_path, name):
    arguments = arguments_of(name)
    rows, cols, w, l = (arguments[key] for key in ("rows", "cols", "w", "l"))
    devices = magicext.extract(str(built / "gds" / f"{name}.gds"), name, str(tmp_path))
    assert {device.model for device in devices} == {mimarray.MODEL}
    active = [device for device in devices if device.nets == ("TOP", "BOT")]
    dummies = [device for device in devices if device.nets == ("BOT", "BOT")]
    assert len(active) == rows * cols
    ring = (rows + 2) * (cols + 2) - rows * cols if arguments["dummies"] else 0
    assert len(dummies) == ring
    assert len(devices) == len(active) + len(dummies)

    area_cap, growth = kit_coefficients()
    extracted = sum(area_cap * (d.w + growth) * (d.l + growth) for d in active)
    assert extracted == pytest.approx(hand_value(rows, cols, w, l), rel=0.05)
    if name in DESIGN:
        target = design_value(DESIGN[name])
        assert extracted == pytest.approx(target, rel=0.05)


def ac_capacitance(netlists, folder):
    """TOP-to-BOT capacitance of each extracted netlist from one ngspice .ac run at 1 MHz."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = os.path.join(KIT, "sky130.lib.spice")
    assert os.path.isfile(library), f"{library}: no such file in the kit"
    with open(os.path.join(KIT, "spinit")) as stream:
        start = stream.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(start.rstrip("\n") + "\nset num_threads=1\nset ng_nomodcheck\n")

    deck = ["* MiM array capacitance at 1 MHz", f".lib {library} tt"]
    control = [".control", "ac lin 1 1meg 1meg"]
    for index, (name, path) in enumerate(netlists.items()):
        with open(path) as stream:
            body = [line.rstrip("\n") for line in stream if line.startswith("X")]
        deck += [f".subckt {name} TOP BOT", *body, f".ends {name}",
                 f"X{index} top{index} 0 {name}", f"V{index} top{index} 0 dc 0 ac 1"]
        control += [f"let c{index} = -imag(i(v{index})) / (2 * pi * 1e6)",
                    f"echo \"capacitance {name} $&c{index}\""]
    deck += control + ["quit", ".endc", ".end"]
    with open(os.path.join(folder, "ac.sp"), "w") as stream:
        stream.write("\n".join(deck) + "\n")

    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1"))
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["capacitance"]:
            assert len(words) == 3, f"unreadable ngspice line: {line}"
            found[words[1]] = float(words[2])
    assert set(found) == set(netlists), f"ngspice gave {sorted(found)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    return found


def test_ac_capacitance_of_the_extracted_cells(built, tmp_path):
    netlists = {}
    for name in SIGNED:
        folder = tmp_path / name
        netlists[name] = magicext.run(str(built / "gds" / f"{name}.gds"), name, str(folder))
    measured = ac_capacitance(netlists, str(tmp_path))
    for name in SIGNED:
        arguments = arguments_of(name)
        hand = hand_value(*(arguments[key] for key in ("rows", "cols", "w", "l")))
        assert math.isfinite(measured[name])
        assert measured[name] == pytest.approx(hand, rel=0.05), name
        if name in DESIGN:
            assert measured[name] == pytest.approx(design_value(DESIGN[name]), rel=0.05)


# -----------------------------------------------------------------------------
# README tables
# -----------------------------------------------------------------------------

def readme_row(name, pattern):
    with open(os.path.join(ROOT, "README.md")) as stream:
        found = [re.fullmatch(pattern, line.rstrip("\n")) for line in stream if line.startswith(f"| {name} ")]
    found = [match for match in found if match]
    assert len(found) == 1, f"README.md: no single {name} row of the form {pattern}"
    return found[0].groups()


@pytest.mark.parametrize("name", SIGNED)
def test_readme_rows_follow_the_chooser(name):
    arguments = arguments_of(name)
    rows, cols, w, l = (arguments[key] for key in ("rows", "cols", "w", "l"))
    value = mimarray.Choice(rows, cols, w, l).value

    units = r"(\d+) by (\d+)"
    nominal = r"([0-9.]+) pF"
    if name in DESIGN:
        role = "Cc" if DESIGN[name] == "cc" else "Cm"
        cell = readme_row(name, rf"\| {name} +\| mimarray +\| {role} of the design point, {units} units? of "
                                rf"([0-9.]+) um by ([0-9.]+) um \| TOP BOT \| {role} +\|")
        assert (int(cell[0]), int(cell[1]), float(cell[2]), float(cell[3])) == (rows, cols, w, l)
        target = design_value(DESIGN[name])
        table = readme_row(name, rf"\| {name} +\| {units} +\| {nominal} +\| {nominal} +\| ([-+][0-9.]+) % +\|")
        assert (int(table[0]), int(table[1])) == (rows, cols)
        assert table[2] == f"{value * 1e12:.4f}"
        assert table[3] == f"{target * 1e12:.4f}"
        assert table[4] == f"{(value / target - 1) * 100:+.3f}"
    else:
        table = readme_row(name, rf"\| {name} +\| {units} +\| {nominal} +\| +\| +\|")
        assert (int(table[0]), int(table[1])) == (rows, cols)
        assert table[2] == f"{value * 1e12:.4f}"
