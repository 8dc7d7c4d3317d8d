# =============================================================================
# test_paircheck.py : matched halves of each pair, mirror coupling
# =============================================================================

import os
import shutil
import subprocess
import sys

import pytest

from inshape.primitives import cells, diffpair
from inshape.checks import paircheck
from inshape.core.magicext import ExtractError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "pair_tracks_one_sided.patch")

PAIRS = [name for name, builder, _, _ in cells.CELLS if builder is diffpair.build]
ARGUMENTS = {name: arguments for name, _, arguments, _ in cells.CELLS}

MIRROR_COUPLING_FF = 10.0


def command(*argv):
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "inshape.checks.paircheck", *argv],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def table(**values):
    """A capacitance table from keywords such as D1_S=1.0."""
    return {tuple(sorted(key.split("_"))): value for key, value in values.items()}


def swapped(values):
    return {tuple(sorted(paircheck.swap(net) for net in key)): value for key, value in values.items()}


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", PAIRS)
def test_signed_off_pair_passes(built, tmp_path, name):
    result = paircheck.check(str(built / "gds" / f"{name}.gds"), name, str(tmp_path))
    assert result.passed, "\n".join(str(comparison) for comparison in result.failures)


def test_pair_command_passes(built):
    run = command(str(built / "gds" / "diffpair.gds"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "comparisons pass" in run.stdout


def test_one_sided_tracks_fail(tmp_path):
    with open(PATCH) as stream:
        assert stream.readline().startswith("# Deliberate test bug")

    shutil.copytree(os.path.join(ROOT, "inshape"), tmp_path / "inshape",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["git", "apply", "-p1", PATCH], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "D1\", \"D2\", \"S\"" in (tmp_path / "inshape" / "primitives" / "diffpair.py").read_text()

    arguments = ", ".join(f"{key}={value!r}" for key, value in ARGUMENTS["diffpair"].items())
    source = f"from inshape.primitives import diffpair; diffpair.build('out', 'diffpair', {arguments})"
    built = subprocess.run([sys.executable, "-c", source], cwd=tmp_path, capture_output=True, text=True,
                           env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert built.returncode == 0, built.stderr

    run = command(str(tmp_path / "out" / "gds" / "diffpair.gds"))
    assert run.returncode == 1, run.stdout + run.stderr
    assert "FAIL" in run.stdout and "comparisons fail" in run.stdout


def test_mirror_coupling_is_small(built, tmp_path):
    value = paircheck.coupling(str(built / "gds" / "mirror_n8.gds"), "mirror_n8", "IN", "OUT", str(tmp_path))
    assert 0 < value <= MIRROR_COUPLING_FF


def test_coupling_of_an_unnamed_net_fails(built, tmp_path):
    with pytest.raises(ExtractError, match="no capacitor names D1"):
        paircheck.coupling(str(built / "gds" / "mirror_n8.gds"), "mirror_n8", "D1", "OUT", str(tmp_path))


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    run = command(str(tmp_path / "none.gds"))
    assert run.returncode == 2
    assert "none.gds: no such GDS file" in run.stderr


def test_file_that_is_no_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    run = command(str(garbled))
    assert run.returncode == 2
    assert "magic did not extract garbled" in run.stderr


def test_wrong_cell_name_fails(built):
    run = command(str(built / "gds" / "diffpair.gds"), "nokit")
    assert run.returncode == 2
    assert "magic did not extract nokit" in run.stderr


def test_cell_that_is_no_pair_fails(built):
    run = command(str(built / "gds" / "mirror_n8.gds"))
    assert run.returncode == 2
    assert "no capacitor names D1, D2, G1, G2" in run.stderr


def test_missing_magic_fails(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert paircheck.main([str(built / "gds" / "diffpair.gds")]) == 2
    assert "magic is not on PATH" in capsys.readouterr().err


def test_wrong_usage_fails(capsys):
    assert paircheck.main([]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "C3 D1 D2 4.5x",
    "C3 D1 4.5f",
    "C3 D1 D2 four",
    "C3 D1 D2 1e",
    "C3 D1 D2 -1f",
    "C3 D1 D1 1f",
])
def test_garbled_capacitor_line_fails(tmp_path, line):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(f".subckt cut\nC0 D1 S 1f\n{line}\n.ends\n")
    with pytest.raises(ExtractError, match=r"cut.spice:3: "):
        paircheck.parse(str(netlist))


def test_parse_reads_units_and_sums_repeats(tmp_path):
    netlist = tmp_path / "units.spice"
    netlist.write_text("* units\nC0 D2 D1 4.5f\nC1 D1 B 1.5e-15\nC2 B S 0.002p\nC3 D1 D2 500a\n")
    values = paircheck.parse(str(netlist))
    assert values == pytest.approx({("D1", "D2"): 5.0, ("B", "D1"): 1.5, ("B", "S"): 2.0})
    assert paircheck.totals(values) == pytest.approx({"D1": 6.5, "D2": 5.0, "B": 3.5, "S": 2.0})


# -----------------------------------------------------------------------------
# Comparison on hand-made tables
# -----------------------------------------------------------------------------

BASE = dict(D1_G1=3.0, D2_G2=3.0, G1_S=2.0, G2_S=2.0)


def test_table_without_a_half_fails():
    with pytest.raises(ExtractError, match="no capacitor names D2, G2"):
        paircheck.compare(table(D1_S=1.0, G1_S=1.0))


@pytest.mark.parametrize("values", [
    table(D1_S=1.0, D2_S=4.0, B_D1=3.0, B_D2=2.0, G1_S=2.0, G2_S=2.7),
    swapped(table(D1_S=1.0, D2_S=4.0, B_D1=3.0, B_D2=2.0, G1_S=2.0, G2_S=2.7)),
])
def test_worst_is_found_in_both_orders(values):
    comparisons = paircheck.compare(values)
    result = paircheck.Result("hand", comparisons)
    assert result.worst.difference == pytest.approx(3.0)
    assert {result.worst.first, result.worst.second} == {"D1-S", "D2-S"}
    failed = {frozenset((comparison.first, comparison.second)) for comparison in result.failures}
    assert failed == {frozenset(pair) for pair in [("D1-S", "D2-S"), ("B-D1", "B-D2"), ("D1", "D2"),
                                                   ("G1-S", "G2-S"), ("G1", "G2")]}


@pytest.mark.parametrize("values", [
    table(D1_G2=0.6, G1_S=1.0, G2_S=1.0, D1_S=1.0, D2_S=1.6),
    swapped(table(D1_G2=0.6, G1_S=1.0, G2_S=1.0, D1_S=1.0, D2_S=1.6)),
])
def test_cross_coupling_without_its_mirror_fails(values):
    failures = paircheck.Result("hand", paircheck.compare(values)).failures
    cross = [comparison for comparison in failures if comparison.first in ("D1-G2", "D2-G1")]
    assert len(cross) == 1 and cross[0].difference == pytest.approx(0.6)


@pytest.mark.parametrize("first, second, passed", [
    (1.0, 1.5, True),
    (1.0, 1.51, False),
    (20.0, 21.0, True),
    (20.0, 21.06, False),
])
def test_limit_in_both_orders(first, second, passed):
    for low, high in ((first, second), (second, first)):
        values = table(D1_S=low, D2_S=high, **BASE)
        result = paircheck.Result("hand", paircheck.compare(values))
        assert result.passed is passed
        assert result.worst.difference == pytest.approx(abs(high - low))
