# =============================================================================
# test_point.py : design-point file refusals
# =============================================================================

import copy
import os
import subprocess
import sys

import pytest

from inshape.primitives import mimarray
from inshape.sizing import point, search
from inshape.sizing.point import PointError
from inshape.sizing.search import SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMANDS = ["inshape.build", "inshape.regulator.ldo"]


def toml_text(tables):
    lines = []
    for table, values in tables.items():
        lines.append(f"[{table}]")
        lines += [f"{key} = {value!r}".replace("True", "true").replace("False", "false")
                  for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def changed(tmp_path, table, key, value):
    tables = copy.deepcopy(point.tables())
    tables[table][key] = value
    path = tmp_path / "point.toml"
    path.write_text(toml_text(tables))
    return path


def command(module, *argv, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", module, *argv], capture_output=True, text=True, cwd=cwd,
                          env=dict(os.environ, PYTHONPATH=ROOT))


# -----------------------------------------------------------------------------
# Files that are no design point
# -----------------------------------------------------------------------------

def binary(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(bytes(range(256)) * 4)
    return path, f"{path}: unreadable design point (not UTF-8 text)"


def folder(tmp_path):
    path = tmp_path / "folder.toml"
    path.mkdir()
    return path, f"{path}: is a folder, not a design-point file"


def missing(tmp_path):
    path = tmp_path / "none.toml"
    return path, f"{path}: no such design-point file"


def huge_k(tmp_path):
    path = changed(tmp_path, "design", "k", 1000000)
    return path, f"{path}: [design] k = 1000000 must be a whole number from 1 to 16"


def garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[design]\nk = 4\ncc = 2e-12e\n")
    return path, f"{path}: unreadable design point (Expected newline or end of document after a statement (at line 3, column 11))"


FILES = [binary, folder, missing, huge_k, garbled]


@pytest.mark.parametrize("make", FILES, ids=[make.__name__ for make in FILES])
def test_reader_names_the_file(tmp_path, make):
    path, message = make(tmp_path)
    with pytest.raises(PointError) as caught:
        point.tables(str(path))
    assert str(caught.value) == message
    with pytest.raises(SizingError) as caught:
        search.read_point(str(path))
    assert str(caught.value) == message


@pytest.mark.parametrize("module", COMMANDS)
@pytest.mark.parametrize("make", FILES, ids=[make.__name__ for make in FILES])
def test_commands_give_one_line_and_write_nothing(tmp_path, module, make):
    path, message = make(tmp_path)
    out = tmp_path / "out"
    run = command(module, "--out", str(out), "--point", str(path))
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.splitlines() == [f"python -m {module}: {message}"]
    assert not out.exists()


# -----------------------------------------------------------------------------
# Values just past each limit
# -----------------------------------------------------------------------------

CURRENT = "must be a current of"
COUNT = "must be a whole number from"
SIZE = "must be [w, l] in um"
CAPACITANCE = "must be a capacitance of"

low_cc, high_cc = mimarray.target_range()

PAST = [
    ("design", "i_ea", 0.99e-6, CURRENT), ("design", "i_ea", 50.1e-6, CURRENT), ("design", "i_ea", "6u", CURRENT),
    ("design", "ib", 49e-9, CURRENT), ("design", "ib", 5.01e-6, CURRENT), ("design", "ib", True, CURRENT),
    ("design", "k", 0, COUNT), ("design", "k", 17, COUNT), ("design", "k", 4.0, COUNT),
    ("design", "unit", [0.415, 4], SIZE), ("design", "unit", [100.005, 4], SIZE),
    ("design", "unit", [2, 0.495], SIZE), ("design", "unit", [2, 20.005], SIZE),
    ("design", "unit", [2.002, 4], SIZE), ("design", "unit", [2], SIZE), ("design", "unit", "2x4", SIZE),
    ("design", "cc", low_cc * 0.999, CAPACITANCE), ("design", "cc", high_cc * 1.001, CAPACITANCE),
    ("design", "cm", -2e-11, CAPACITANCE), ("design", "cm", float("nan"), CAPACITANCE),
    ("error_amplifier", "pair_fingers", 0, COUNT), ("error_amplifier", "pair_fingers", 6, COUNT),
    ("error_amplifier", "pair_fingers", 68, COUNT), ("error_amplifier", "load_fingers", 2, COUNT),
    ("error_amplifier", "load_fingers", 68, COUNT), ("error_amplifier", "load_unit", [4, 20.005], SIZE),
]


@pytest.mark.parametrize("table, key, value, reason", PAST, ids=[f"{key}={value!r}" for _, key, value, _ in PAST])
def test_value_past_its_limit_is_refused_by_key(tmp_path, table, key, value, reason):
    path = changed(tmp_path, table, key, value)
    with pytest.raises(PointError) as caught:
        point.tables(str(path))
    assert str(caught.value).startswith(f"{path}: [{table}] {key} = ")
    assert reason in str(caught.value)


AT = [
    ("design", "i_ea", 1e-6), ("design", "i_ea", 50e-6), ("design", "ib", 50e-9), ("design", "ib", 5e-6),
    ("design", "k", 1), ("design", "k", 16), ("design", "unit", [0.42, 0.5]), ("design", "unit", [100, 20]),
    ("design", "cc", low_cc * 1.0001), ("design", "cm", high_cc * 0.9999),
    ("error_amplifier", "pair_fingers", 64), ("error_amplifier", "load_fingers", 4),
]


@pytest.mark.parametrize("table, key, value", AT, ids=[f"{key}={value!r}" for _, key, value in AT])
def test_value_at_its_limit_is_accepted(tmp_path, table, key, value):
    path = changed(tmp_path, table, key, value)
    assert point.tables(str(path))[table][key] == value


@pytest.mark.parametrize("table, key", [("design", "cm"), ("error_amplifier", "load_unit")])
def test_missing_key_is_named(tmp_path, table, key):
    tables = copy.deepcopy(point.tables())
    del tables[table][key]
    path = tmp_path / "point.toml"
    path.write_text(toml_text(tables))
    with pytest.raises(PointError, match=rf"^{path}: the \[{table}\] table needs {key}$"):
        point.tables(str(path))


def test_missing_table_is_named(tmp_path):
    path = tmp_path / "point.toml"
    tables = copy.deepcopy(point.tables())
    del tables["error_amplifier"]
    path.write_text(toml_text(tables))
    with pytest.raises(PointError, match=rf"^{path}: no \[error_amplifier\] table$"):
        point.tables(str(path))


def test_committed_point_and_the_search_grid_are_accepted():
    assert point.tables() == point.check(point.tables(), point.FILE)
    for key, values in {**search.EA_SEARCH, **search.CA_SEARCH}.items():
        if key == "load":
            for unit, fingers in values:
                assert point.check_value("load_unit", list(unit)) is None
                assert point.check_value("load_fingers", fingers) is None
        else:
            for value in values:
                assert point.check_value(key, list(value) if isinstance(value, tuple) else value) is None, key
