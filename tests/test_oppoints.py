# =============================================================================
# test_oppoints.py : kit operating-point tables and their look-up
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from inshape.sizing import oppoints
from inshape.sizing.oppoints import OpPointError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FAULTS = os.path.join(ROOT, "tests", "faults")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

PASS_FIGURES = ("gm", "gds", "cgg", "cgd", "cdd", "cgd_gate", "id")
UNIT_FIGURES = ("vgs", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgd_gate", "cgs_gate", "noise_10k")


@pytest.fixture(scope="module")
def tables():
    return oppoints.load(CASES)


def command(*argv):
    return subprocess.run([sys.executable, "-m", "inshape.sizing.oppoints", *argv], capture_output=True,
                          text=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT))


def lines_of(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read().splitlines()


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


def stamped(lines):
    """A table's lines under a fresh comment and stamp, as the generator writes them."""
    body = "\n".join(lines) + "\n"
    return oppoints.table_header(body).splitlines() + lines


def same(found, row, rel):
    """Rows alike: names equal, numbers within rel."""
    assert found.keys() == row.keys()
    for name, value in row.items():
        if isinstance(value, str):
            assert found[name] == value, name
        else:
            assert found[name] == pytest.approx(value, rel=rel), (name, row)


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

def test_committed_tables_load(tables):
    assert len(tables.passes) == 7 * 2 * 5
    assert len(tables.units) == 7 * 2 * 4 * 8 * 6
    for name, rows in ((oppoints.PASS_FILE, 70), (oppoints.UNIT_FILE, 2688)):
        lines = lines_of(name)
        assert lines[0] == oppoints.HEADER
        assert re.fullmatch(rf"# {rows} rows, sha256 [0-9a-f]{{64}}", lines[1])
        assert stamped(lines[2:]) == lines


def test_every_figure_is_positive_and_finite(tables):
    for row in tables.passes:
        assert row["vgate"] >= 0 and math.isfinite(row["vgate"])
        for name in PASS_FIGURES:
            assert math.isfinite(row[name]) and row[name] > 0, (name, row)
    for row in tables.units:
        for name in UNIT_FIGURES:
            assert math.isfinite(row[name]) and row[name] > 0, (name, row)


def test_drain_capacitance_holds_the_gate_drain_part(tables):
    for row in tables.passes + [row for row in tables.units if row["vds"] >= 0.2]:
        assert row["cdd"] > row["cgd_gate"], row


@pytest.mark.xfail(strict=True, reason="at 0.15 V and 4 uA the 4 by 8 um pfet is deep in triode, and at tt_hot "
                                       "and ff_hot its gate-drain part exceeds the whole drain (44.40 fF against "
                                       "44.35 fF, 44.37 fF against 44.23 fF)")
def test_drain_capacitance_holds_the_gate_drain_part_at_the_lowest_drain_voltage(tables):
    for row in tables.units:
        if row["vds"] < 0.2:
            assert row["cdd"] > row["cgd_gate"], row


def test_pass_rows_hold_their_load(tables):
    for row in tables.passes:
        if row["reached"]:
            assert abs(row["id"] - row["load"]) <= oppoints.TOLERANCE * row["load"], row
        else:
            assert row["vgate"] == 0 and row["id"] < row["load"], row


def test_unit_gm_over_id_stays_under_the_thermal_limit(tables):
    for row in tables.units:
        limit = CHARGE / (BOLTZMANN * (row["temp"] + 273.15))
        assert row["gm"] / row["id"] < limit, row


def test_pass_device_against_the_plan(tables):
    light = oppoints.pass_point(tables.passes, "tt", 3.6, 50e-6)
    heavy = oppoints.pass_point(tables.passes, "tt", 3.6, 20e-3)
    assert 0.5e-3 <= light["gm"] <= 2e-3
    assert 50e-3 <= heavy["gm"] <= 200e-3
    assert 1.5e-12 <= light["cgg"] <= 5e-12
    assert 0.3e-12 <= light["cgd"] <= 1.5e-12


@pytest.mark.parametrize("corner, gate", [("ss_cold", 0.61), ("ss_hot", 0.76)])
def test_pass_gate_at_low_vin_and_full_load(tables, corner, gate):
    row = oppoints.pass_point(tables.passes, corner, 2.1, 20e-3)
    assert row["reached"] == 1
    assert abs(row["vgate"] - gate) <= 0.2


# -----------------------------------------------------------------------------
# Look-up of a pass row
# -----------------------------------------------------------------------------

def test_pass_point_returns_its_row(tables):
    row = oppoints.pass_point(tables.passes, "ff_hot", 2.1, 1e-3)
    assert (row["corner"], row["vin"], row["load"]) == ("ff_hot", 2.1, 1e-3)


@pytest.mark.parametrize("corner, vin, load, named", [
    ("nokit", 3.6, 1e-3, "corner = 'nokit'"),
    ("tt", 3.3, 1e-3, "vin = 3.3"),
    ("tt", 3.6, 1e-4, "load = 0.0001"),
])
def test_pass_point_names_what_is_missing(tables, corner, vin, load, named):
    with pytest.raises(OpPointError, match=named):
        oppoints.pass_point(tables.passes, corner, vin, load)


# -----------------------------------------------------------------------------
# Interpolation of a unit finger
# -----------------------------------------------------------------------------

def grid_row(tables, id, vds, corner="tt", kind="nfet", w=4, l=4):
    for row in tables.units:
        if (row["corner"], row["kind"], row["w"], row["l"], row["id"], row["vds"]) == \
                (corner, kind, w, l, id, vds):
            return row
    raise AssertionError("no such row")


@pytest.mark.parametrize("id, vds", [(250e-9, 0.6), (25e-9, 0.3), (4e-6, 1.2)])
def test_grid_point_returns_the_row_exactly(tables, id, vds):
    found = oppoints.unit_point(tables.units, "tt", "nfet", 4, 4, id, vds)
    row = grid_row(tables, id, vds)
    assert found == {name: row[name] for name in oppoints.UNIT_FIGURES}


def test_midway_in_log_id_gives_the_mean(tables):
    low, high = grid_row(tables, 250e-9, 0.6), grid_row(tables, 500e-9, 0.6)
    found = oppoints.unit_point(tables.units, "tt", "nfet", 4, 4, math.sqrt(250e-9 * 500e-9), 0.6)
    for name in oppoints.UNIT_FIGURES:
        assert found[name] == pytest.approx((low[name] + high[name]) / 2, rel=1e-9)


def test_midway_in_vds_gives_the_mean(tables):
    low, high = grid_row(tables, 1e-6, 0.6, kind="pfet"), grid_row(tables, 1e-6, 1.2, kind="pfet")
    found = oppoints.unit_point(tables.units, "tt", "pfet", 4, 4, 1e-6, 0.9)
    for name in oppoints.UNIT_FIGURES:
        assert found[name] == pytest.approx((low[name] + high[name]) / 2, rel=1e-9)


def test_value_between_points_lies_between_them(tables):
    low, high = grid_row(tables, 1e-6, 0.3, kind="pfet", w=10), grid_row(tables, 2e-6, 0.3, kind="pfet", w=10)
    found = oppoints.unit_point(tables.units, "tt", "pfet", 10, 4, 1.3e-6, 0.3)
    for name in oppoints.UNIT_FIGURES:
        assert min(low[name], high[name]) <= found[name] <= max(low[name], high[name]), name


def two_point_table(first_gm, second_gm):
    """A hand-made unit table of two currents by two drain voltages."""
    rows = []
    for id, gm in ((1e-6, first_gm), (2e-6, second_gm)):
        for vds in (0.3, 1.2):
            row = dict(corner="tt", kind="nfet", w=4.0, l=4.0, id=id, vds=vds)
            row.update({name: 1.0 for name in oppoints.UNIT_FIGURES}, gm=gm)
            rows.append(row)
    return rows


@pytest.mark.parametrize("first_gm, second_gm", [(2e-5, 3e-5), (3e-5, 2e-5)])
def test_unequal_rows_in_both_orders(first_gm, second_gm):
    middle = math.sqrt(1e-6 * 2e-6)
    table = two_point_table(first_gm, second_gm)
    forward = oppoints.unit_point(table, "tt", "nfet", 4, 4, middle, 0.5)
    backward = oppoints.unit_point(table[::-1], "tt", "nfet", 4, 4, middle, 0.5)
    assert forward == backward
    assert forward["gm"] == pytest.approx(2.5e-5, rel=1e-12)
    near_first = oppoints.unit_point(table, "tt", "nfet", 4, 4, 1.1e-6, 0.5)
    assert abs(near_first["gm"] - first_gm) < abs(near_first["gm"] - second_gm)


@pytest.mark.parametrize("id, vds, named", [
    (25e-9 * (1 - 1e-6), 0.6, "id = "),
    (4e-6 * (1 + 1e-6), 0.6, "id = "),
    (1e-6, 0.15 - 1e-6, "vds = "),
    (1e-6, 1.2 + 1e-6, "vds = "),
    (float("nan"), 0.6, "id = "),
    ("1e-6", 0.6, "id = "),
])
def test_point_outside_the_grid_is_refused(tables, id, vds, named):
    with pytest.raises(OpPointError, match=named):
        oppoints.unit_point(tables.units, "tt", "nfet", 4, 4, id, vds)


@pytest.mark.parametrize("corner, kind, w, l, named", [
    ("nokit", "nfet", 4, 4, "corner = 'nokit'"),
    ("tt", "nokit", 4, 4, "kind = 'nokit'"),
    ("tt", "nfet", 3, 4, "w = 3"),
    ("tt", "pfet", 4, 2, "l = 2"),
])
def test_size_or_corner_not_in_the_table_is_refused(tables, corner, kind, w, l, named):
    with pytest.raises(OpPointError, match=named):
        oppoints.unit_point(tables.units, corner, kind, w, l, 1e-6, 0.6)


# -----------------------------------------------------------------------------
# Loader refusals
# -----------------------------------------------------------------------------

PASS_HEADER = ",".join(oppoints.PASS_COLUMNS)
PASS_ROW = "tt,tt,27,2.1,5e-05,1.27,0.00097,3.9e-05,2.7e-12,9.3e-13,1.35e-12,6.4e-13,5e-05,1"


def test_missing_file_is_named(tmp_path):
    with pytest.raises(OpPointError, match=r"oppoints_pass\.csv: no such file"):
        oppoints.load(str(tmp_path))
    shutil.copy(os.path.join(CASES, oppoints.PASS_FILE), tmp_path)
    with pytest.raises(OpPointError, match=r"oppoints_unit\.csv: no such file"):
        oppoints.load(str(tmp_path))


def pass_file(*rows, header=PASS_HEADER):
    return stamped([header, *rows])


@pytest.mark.parametrize("lines, message", [
    (pass_file(PASS_ROW)[1:], "line 1: expected the comment"),
    (pass_file(PASS_ROW, header=PASS_HEADER.replace(",gm,", ",")), "line 3: no column gm"),
    (pass_file(PASS_ROW.replace("0.00097", "abc")), "line 4: column gm: 'abc' is not a number"),
    (pass_file(PASS_ROW.replace("0.00097", "nan")), "line 4: column gm: nan is not a finite"),
    (pass_file(PASS_ROW.replace("0.00097", "inf")), "line 4: column gm: inf is not a finite"),
    (pass_file(PASS_ROW.replace("9.3e-13", "-9.3e-13")), "line 4: column cgd: -9.3e-13 is out of range"),
    (pass_file(PASS_ROW + ",1"), "line 4: 15 fields, the header has 14"),
    (pass_file(PASS_ROW.replace("tt,tt", "nokit,tt")), "line 4: unknown corner 'nokit'"),
    (pass_file(PASS_ROW.replace("tt,tt,27", "tt,ss,27")), "line 4: corner tt is process tt"),
    (pass_file(PASS_ROW[:-1] + "2"), "line 4: reached = 2"),
    (pass_file(PASS_ROW.replace("2.1,5e-05", "3.3,5e-05")),
     "line 4: corner tt, vin 3.3, load 5e-05 is not on the grid"),
    (pass_file(PASS_ROW, PASS_ROW), "line 5: corner tt, vin 2.1, load 5e-05 repeats line 4"),
])
def test_bad_pass_file_is_refused_by_line(tmp_path, lines, message):
    path = tmp_path / oppoints.PASS_FILE
    write(path, lines)
    with pytest.raises(OpPointError, match=re.escape(f"{path}: {message}")):
        oppoints.load(str(tmp_path))


def test_pass_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / oppoints.PASS_FILE
    body = (PASS_HEADER + "\n").encode() + b"tt,\xff\xfe\n"
    path.write_bytes(oppoints.table_header(body).encode() + body)
    with pytest.raises(OpPointError, match=re.escape(f"{path}: unreadable as CSV text")):
        oppoints.load(str(tmp_path))


def without(lines, dropped):
    """The committed table with the rows for which dropped is true left out."""
    header = lines[2].split(",")
    return stamped([lines[2]] + [line for line in lines[3:] if not dropped(dict(zip(header, line.split(","))))])


@pytest.mark.parametrize("dropped, message", [
    (lambda row: row["corner"] == "ss_hot", r"corner ss_hot, vin 2.1, load 5e-05 and 9 more$"),
    (lambda row: row["corner"] == "tt" and row["vin"] == "2.1", r"corner tt, vin 2.1, load 5e-05 and 4 more$"),
    (lambda row: row["corner"] == "ff_cold" and row["load"] == "0.02" and row["vin"] == "3.6",
     r"corner ff_cold, vin 3.6, load 0.02$"),
])
def test_pass_table_without_a_grid_point_is_refused(tmp_path, dropped, message):
    lines = without(lines_of(oppoints.PASS_FILE), dropped)
    write(tmp_path / oppoints.PASS_FILE, lines)
    shutil.copy(os.path.join(CASES, oppoints.UNIT_FILE), tmp_path)
    ending = rf"oppoints_pass\.csv: line {len(lines)}: the table ends without a row for "
    with pytest.raises(OpPointError, match=ending + message):
        oppoints.load(str(tmp_path))


@pytest.mark.parametrize("dropped, message", [
    (lambda row: row["corner"] == "tt_cold",
     r"corner tt_cold, kind nfet, w 4, l 4, id 2.5e-08, vds 0.15 and 383 more$"),
    (lambda row: row["kind"] == "pfet" and row["w"] == "10",
     r"corner tt, kind pfet, w 10, l 4, id 2.5e-08, vds 0.15 and 335 more$"),
    (lambda row: row["corner"] == "ss_cold" and row["id"] == "4e-06" and row["vds"] == "1.2" and row["l"] == "8",
     r"corner ss_cold, kind nfet, w 4, l 8, id 4e-06, vds 1.2 and 1 more$"),
])
def test_unit_table_without_a_grid_point_is_refused(tmp_path, dropped, message):
    shutil.copy(os.path.join(CASES, oppoints.PASS_FILE), tmp_path)
    lines = without(lines_of(oppoints.UNIT_FILE), dropped)
    write(tmp_path / oppoints.UNIT_FILE, lines)
    ending = rf"oppoints_unit\.csv: line {len(lines)}: the table ends without a row for "
    with pytest.raises(OpPointError, match=ending + message):
        oppoints.load(str(tmp_path))


def test_unknown_kind_in_the_unit_table_is_refused(tmp_path):
    shutil.copy(os.path.join(CASES, oppoints.PASS_FILE), tmp_path)
    lines = lines_of(oppoints.UNIT_FILE)
    lines[5] = lines[5].replace(",nfet,", ",nokit,")
    write(tmp_path / oppoints.UNIT_FILE, stamped(lines[2:]))
    with pytest.raises(OpPointError, match=r"oppoints_unit\.csv: line 6: unknown kind 'nokit'"):
        oppoints.load(str(tmp_path))


def committed_bytes(name):
    with open(os.path.join(CASES, name), "rb") as stream:
        return stream.read()


def cut_last_number(data):
    assert data.endswith(b"8.03148075e-13\n")
    return data[:-len(b"e-13\n")]


def edited_digit(data):
    index = data.rindex(b"0.695970445")
    return data[:index] + b"0.695970446" + data[index + len(b"0.695970445"):]


def deleted_row(data):
    lines = data.splitlines(keepends=True)
    return b"".join(lines[:10] + lines[11:])


def repeated_row(data):
    lines = data.splitlines(keepends=True)
    return b"".join(lines + lines[-1:])


def no_stamp(data):
    lines = data.splitlines(keepends=True)
    return b"".join(lines[:1] + lines[2:])


@pytest.mark.parametrize("change, message", [
    (cut_last_number, "line 2: the sha256 does not match the table, which was cut or edited"),
    (edited_digit, "line 2: the sha256 does not match the table, which was cut or edited"),
    (deleted_row, "line 2 gives 2688 rows, but the table holds 2687"),
    (repeated_row, "line 2 gives 2688 rows, but the table holds 2689"),
    (no_stamp, "line 2: expected '# N rows, sha256 DIGEST'"),
], ids=["cut last number", "edited digit", "deleted row", "repeated row", "no stamp"])
def test_changed_unit_table_is_refused(tmp_path, change, message):
    shutil.copy(os.path.join(CASES, oppoints.PASS_FILE), tmp_path)
    path = tmp_path / oppoints.UNIT_FILE
    path.write_bytes(change(committed_bytes(oppoints.UNIT_FILE)))
    with pytest.raises(OpPointError, match=re.escape(f"{path}: {message}")):
        oppoints.load(str(tmp_path))


def test_sizing_command_refuses_a_cut_table(tmp_path):
    shutil.copy(os.path.join(CASES, oppoints.PASS_FILE), tmp_path)
    path = tmp_path / oppoints.UNIT_FILE
    path.write_bytes(cut_last_number(committed_bytes(oppoints.UNIT_FILE)))
    run = subprocess.run([sys.executable, "-m", "inshape.sizing", "--check", "--tables", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT))
    assert run.returncode == 2
    assert run.stderr.splitlines() == [f"python -m inshape.sizing: {path}: line 2: the sha256 does not match "
                                       f"the table, which was cut or edited after it was written"]


def test_folder_for_a_table_is_refused(tmp_path):
    (tmp_path / oppoints.PASS_FILE).mkdir()
    with pytest.raises(OpPointError, match=r"oppoints_pass\.csv: is a folder, not a table"):
        oppoints.load(str(tmp_path))


def test_stamp_counts_rows_with_or_without_a_final_newline():
    assert oppoints.table_header("a\n1\n2\n").splitlines()[1].startswith("# 2 rows, sha256 ")
    assert oppoints.table_header("a\n1\n2").splitlines()[1].startswith("# 2 rows, sha256 ")
    assert oppoints.table_header(b"a\n") == oppoints.table_header("a\n")


# -----------------------------------------------------------------------------
# Results of one run
# -----------------------------------------------------------------------------

def results_of(tables, corner="tt"):
    """Printed values that a run at the corner would give for the committed rows."""
    points = {}
    for row in tables.passes:
        if row["corner"] != corner:
            continue
        values = points.setdefault(("pass", row["vin"], row["load"]), {})
        values.update(vservo=row["vgate"] if row["reached"] else -0.1, vgate=row["vgate"], idrain=row["id"],
                      freq_gate=1e4, freq_drain=1e4,
                      **{name: row[name] for name in ("gm", "gds", "cgg", "cgd", "cdd", "cgd_gate")})
    tags = {(kind, w, l): tag for tag, kind, w, l in oppoints.units()}
    for row in tables.units:
        if row["corner"] != corner:
            continue
        tag = tags[row["kind"], row["w"], row["l"]]
        values = points.setdefault(("unit", row["vds"], row["id"]),
                                   dict(freq_g=1e4, freq_d=1e4, freq_b=1e4, freq_s=1e4))
        nfet = row["kind"] == "nfet"
        values[f"vg_{tag}"] = row["vgs"] if nfet else oppoints.UNIT_VDD - row["vgs"]
        values[f"id_{tag}"] = row["id"] if nfet else -row["id"]
        values[f"freq_noise_{tag}"] = 1e4
        values[f"noise_{tag}"] = row["noise_10k"]
        for name in ("gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgd_gate", "cgs_gate"):
            values[f"{name}_{tag}"] = row[name]
    return points


def test_results_give_the_committed_rows(tables):
    passes, units = oppoints.rows_from("tt", results_of(tables))
    assert passes == [row for row in tables.passes if row["corner"] == "tt"]
    committed = [row for row in tables.units if row["corner"] == "tt"]
    assert len(units) == len(committed) == 384
    for found, row in zip(units, committed):
        same(found, row, 1e-12)


@pytest.mark.parametrize("scale, fails", [(1.0049, False), (1.0051, True), (0.9951, False), (0.9949, True)])
def test_pass_current_off_its_load(tables, scale, fails):
    points = results_of(tables)
    points["pass", 3.6, 5e-3]["idrain"] = 5e-3 * scale
    if fails:
        with pytest.raises(OpPointError, match=r"corner tt, pass device at vin 3.6 V, load 0.005 A: "
                                               r"drain current .* more than 0.5% from the load"):
            oppoints.rows_from("tt", points)
    else:
        oppoints.rows_from("tt", points)


@pytest.mark.parametrize("scale, fails", [(1.0049, False), (1.0051, True), (0.9951, False), (0.9949, True)])
def test_unit_current_off_its_target(tables, scale, fails):
    points = results_of(tables)
    points["unit", 0.6, 1e-7]["id_u6"] = -1e-7 * scale
    if fails:
        with pytest.raises(OpPointError, match=r"corner tt, pfet 2 um by 4 um at id 1e-07 A, vds 0.6 V: drain current"):
            oppoints.rows_from("tt", points)
    else:
        oppoints.rows_from("tt", points)


@pytest.mark.parametrize("point, name, value, message", [
    (("pass", 2.1, 0.02), "cgd", -1e-13, r"vin 2.1 V, load 0.02 A: cgd = -1e-13 is not positive"),
    (("pass", 2.1, 0.02), "gm", float("nan"), r"vin 2.1 V, load 0.02 A: gm = nan"),
    (("pass", 2.1, 0.02), "freq_drain", 1e3, r"analysis ran at 1000 Hz"),
    (("unit", 1.2, 4e-6), "cdd_u2", -1e-15,
     r"nfet 2 um by 4 um at id 4e-06 A, vds 1.2 V: cdd = -1e-15 is not positive"),
    (("unit", 1.2, 4e-6), "noise_u3", -1e-13, r"nfet 4 um by 8 um .*: noise_10k = -1e-13 is not positive"),
    (("unit", 1.2, 4e-6), "noise_u3", float("nan"), r"nfet 4 um by 8 um .*: noise_u3 = nan"),
])
def test_bad_result_is_refused(tables, point, name, value, message):
    points = results_of(tables)
    points[point][name] = value
    with pytest.raises(OpPointError, match=message):
        oppoints.rows_from("tt", points)


def test_missing_result_names_corner_and_point(tables):
    points = results_of(tables)
    del points["unit", 0.3, 2e-6]["gmb_u7"]
    with pytest.raises(OpPointError,
                       match=r"corner tt, pfet 4 um by 8 um at id 2e-06 A, vds 0.3 V: no result for gmb_u7"):
        oppoints.rows_from("tt", points)
    del points["pass", 3.6, 2e-4]
    with pytest.raises(OpPointError, match=r"corner tt, pass device at vin 3.6 V, load 0.0002 A: no results"):
        oppoints.rows_from("tt", points)


def test_extra_point_is_refused(tables):
    points = results_of(tables)
    points["unit", 0.45, 1e-6] = {}
    with pytest.raises(OpPointError, match=r"corner tt: point unit 0.45 1e-06 is not on the grid"):
        oppoints.rows_from("tt", points)


def test_load_out_of_reach_is_kept_as_a_row(tables):
    points = results_of(tables)
    points["pass", 2.1, 0.02].update(vservo=-0.2, vgate=0.0, idrain=0.015)
    passes, _ = oppoints.rows_from("tt", points)
    row = [row for row in passes if row["vin"] == 2.1 and row["load"] == 0.02][0]
    assert (row["reached"], row["vgate"], row["id"]) == (0, 0.0, 0.015)

    points["pass", 2.1, 0.02].update(vgate=0.3)
    with pytest.raises(OpPointError, match=r"servo gate -0.2 V is below 0 V"):
        oppoints.rows_from("tt", points)


@pytest.mark.parametrize("text, message", [
    ("point pass 2.1 5e-05\ngm = 1e-3 S\n", r"line 2: unparsable line 'gm = 1e-3 S'"),
    ("point pass 2.1 5e-05\ngm = abc\n", r"line 2: unparsable value 'gm = abc'"),
    ("gm = 1e-3\n", r"line 1: unparsable line 'gm = 1e-3'"),
    ("point pass 2.1 abc\n", r"line 1: unparsable point"),
    ("point pass 2.1 5e-05\npoint pass 2.1 5e-05\n", r"line 2: point 'point pass 2.1 5e-05' twice"),
    ("point pass 2.1 5e-05\ngm = 1e-3,2e-4\n", r"line 2: unparsable value"),
])
def test_garbled_results_are_refused(tmp_path, text, message):
    path = tmp_path / oppoints.RESULTS
    path.write_text(text)
    with pytest.raises(OpPointError, match=r"corner ss_hot: results\.txt " + message):
        oppoints.read_results(str(path), "ss_hot")


def test_missing_results_file_is_refused(tmp_path):
    with pytest.raises(OpPointError, match=r"corner tt: ngspice wrote no results\.txt"):
        oppoints.read_results(str(tmp_path / oppoints.RESULTS), "tt")


def test_log_failures_are_found():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Circuit: * unit fingers at corner tt\nngspice-45 done\n")
    assert oppoints.log_failures(log) == []
    for line in ("Error: The operating point could not be simulated successfully.",
                 "Warning: singular matrix:  check node g_s_u2",
                 "op simulation(s) aborted",
                 "Warning from checkvalid: vector gm is not available or has zero length."):
        assert oppoints.log_failures(log + line + "\n") == [line]


# -----------------------------------------------------------------------------
# Writing the tables
# -----------------------------------------------------------------------------

def canned_runs(tables, failing=None):
    def run_corner(corner):
        if corner == failing:
            raise OpPointError(f"corner {corner}: no result for vservo")
        return ([row for row in tables.passes if row["corner"] == corner],
                [row for row in tables.units if row["corner"] == corner], 1.0)
    return run_corner


def test_written_tables_read_back(tables, tmp_path, monkeypatch):
    monkeypatch.setattr(oppoints, "run_corner", canned_runs(tables))
    seconds = oppoints.generate(str(tmp_path), jobs=3)
    assert list(seconds) == list(oppoints.CORNERS)
    assert oppoints.load(str(tmp_path)) == tables


def test_failed_corner_writes_nothing(tables, tmp_path, monkeypatch):
    for name in (oppoints.PASS_FILE, oppoints.UNIT_FILE):
        (tmp_path / name).write_text("old\n")
    monkeypatch.setattr(oppoints, "run_corner", canned_runs(tables, failing="ff_cold"))
    with pytest.raises(OpPointError, match="corner ff_cold: no result for vservo"):
        oppoints.generate(str(tmp_path))
    assert sorted(os.listdir(tmp_path)) == [oppoints.PASS_FILE, oppoints.UNIT_FILE]
    assert all((tmp_path / name).read_text() == "old\n" for name in os.listdir(tmp_path))


def test_failed_install_keeps_the_old_tables(tables, tmp_path, monkeypatch):
    (tmp_path / oppoints.PASS_FILE).write_text("old\n")
    (tmp_path / oppoints.UNIT_FILE).mkdir()
    monkeypatch.setattr(oppoints, "run_corner", canned_runs(tables))
    with pytest.raises(OSError, match=r"oppoints_unit\.csv: it is a folder"):
        oppoints.generate(str(tmp_path))
    assert (tmp_path / oppoints.PASS_FILE).read_text() == "old\n"
    assert sorted(os.listdir(tmp_path)) == [oppoints.PASS_FILE, oppoints.UNIT_FILE]


@pytest.mark.parametrize("argv, message", [
    (["--jobs", "0"], "--jobs = 0 must be a whole number of at least 1"),
    (["--jobs", "two"], "--jobs = 'two' must be a whole number"),
    (["--corners", "tt,nokit"], "unknown corner 'nokit'"),
    (["--corners", "tt,tt"], "a corner is given twice"),
])
def test_bad_command_line_writes_nothing(tmp_path, argv, message):
    run = command("--out", str(tmp_path / "out"), *argv)
    assert run.returncode == 1
    assert message in run.stderr
    assert not (tmp_path / "out").exists()


def test_missing_kit_or_simulator_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(OpPointError, match="PDK_ROOT is not set"):
        oppoints.generate(str(tmp_path), corners=["tt"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OpPointError, match=r"nokit/sky130A/libs.tech/combined/sky130.lib.spice: no such file"):
        oppoints.generate(str(tmp_path), corners=["tt"])
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OpPointError, match="ngspice is not on PATH"):
        oppoints.generate(str(tmp_path), corners=["tt"])
    assert os.listdir(tmp_path) == []


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

def faulty_copy(tmp_path, patch):
    """A copy of the package with a test bug from tests/faults applied, imported under its own name."""
    path = os.path.join(FAULTS, patch)
    with open(path) as stream:
        assert stream.readline().startswith("# Deliberate test bug")
    shutil.copytree(os.path.join(ROOT, "inshape"), tmp_path / "inshape",
                    ignore=shutil.ignore_patterns("__pycache__"))
    # the package reads the corners from the project's limits file
    shutil.copytree(os.path.join(ROOT, "signoff"), tmp_path / "signoff")
    applied = subprocess.run(["git", "apply", "-p1", path], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    return tmp_path / "inshape" / "sizing" / "oppoints.py"


def run_copy(tmp_path, source):
    return subprocess.run([sys.executable, "-c", source], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(tmp_path)))


def test_linear_id_interpolation_is_caught(tmp_path):
    faulty_copy(tmp_path, "oppoints_linear_in_id.patch")
    middle = math.sqrt(250e-9 * 500e-9)
    source = (f"from inshape.sizing import oppoints\n"
              f"units = oppoints.load({CASES!r}).units\n"
              f"low = oppoints.unit_point(units, 'tt', 'nfet', 4, 4, 250e-9, 0.6)['gm']\n"
              f"high = oppoints.unit_point(units, 'tt', 'nfet', 4, 4, 500e-9, 0.6)['gm']\n"
              f"found = oppoints.unit_point(units, 'tt', 'nfet', 4, 4, {middle!r}, 0.6)['gm']\n"
              f"print(abs(found - (low + high) / 2) / found)\n")
    run = run_copy(tmp_path, source)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) > 1e-3


def test_unchecked_current_is_caught(tmp_path, tables):
    faulty_copy(tmp_path, "oppoints_current_unchecked.patch")
    points = results_of(tables)
    points["pass", 3.6, 5e-3]["idrain"] = 5e-3 * 1.02
    source = (f"from inshape.sizing import oppoints\n"
              f"points = {points!r}\n"
              f"passes, _ = oppoints.rows_from('tt', points)\n"
              f"print(len(passes))\n")
    run = run_copy(tmp_path, source)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "10"
    with pytest.raises(OpPointError, match="more than 0.5% from the load"):
        oppoints.rows_from("tt", points)


# -----------------------------------------------------------------------------
# One corner regenerated
# -----------------------------------------------------------------------------

def test_regenerated_corner_matches_the_committed_rows(tables, tmp_path):
    oppoints.generate(str(tmp_path), corners=["tt"], jobs=1)
    fresh = oppoints.load(str(tmp_path), corners=["tt"])
    for mine, committed in ((fresh.passes, tables.passes), (fresh.units, tables.units)):
        committed = [row for row in committed if row["corner"] == "tt"]
        assert len(mine) == len(committed)
        for found, row in zip(mine, committed):
            same(found, row, 1e-6)


def test_corners_come_from_the_limits_file():
    assert [entry["name"] for entry in oppoints.spec_corners()] == list(oppoints.CORNERS)


def test_missing_or_garbled_limits_file_fails(tmp_path):
    with pytest.raises(OpPointError, match="no such limits file"):
        oppoints.spec_corners(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 1\n")
    with pytest.raises(OpPointError, match="unreadable limits file"):
        oppoints.spec_corners(str(garbled))
    short = tmp_path / "short.toml"
    short.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(OpPointError, match="needs name, process and temp"):
        oppoints.spec_corners(str(short))
