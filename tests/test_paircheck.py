# =============================================================================
# test_paircheck.py : matched halves of each pair, mirror coupling
# =============================================================================

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from inshape.checks import paircheck
from inshape.core import magicext
from inshape.core.magicext import ExtractError
from inshape.primitives import cells, diffpair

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

def refused(run):
    """The one line of a command that could not run."""
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    return lines[0]


def test_missing_gds_fails(tmp_path):
    assert refused(command(str(tmp_path / "none.gds"))) == f"{tmp_path / 'none.gds'}: no such GDS file"


def test_folder_for_a_gds_fails(tmp_path):
    assert refused(command(str(tmp_path))) == f"{tmp_path}: is a folder, not a GDS file"


def test_file_that_is_no_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    assert refused(command(str(garbled))).startswith(f"{garbled}: not a readable GDS file")


def test_wrong_cell_name_fails(built):
    gds = built / "gds" / "diffpair.gds"
    assert refused(command(str(gds), "nosuch")) == f"nosuch: no such cell in {gds}; cells are diffpair"


def two_tops(built, path):
    layout = db.Layout()
    for name in ("diffpair", "mirror_n8"):
        layout.read(str(built / "gds" / f"{name}.gds"))
    layout.write(str(path))
    return path


def test_two_top_cells_are_named(built, tmp_path):
    gds = two_tops(built, tmp_path / "two.gds")
    assert refused(command(str(gds))) == f"{gds}: 2 top cells (diffpair, mirror_n8), so the cell must be named"


def test_one_of_two_top_cells_can_be_checked(built, tmp_path):
    gds = two_tops(built, tmp_path / "two.gds")
    assert paircheck.check(str(gds), "diffpair", str(tmp_path / "run")).passed


def test_top_cell_against_the_name_rule_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("bad-name")
    gds = tmp_path / "bad.gds"
    layout.write(str(gds))
    assert "top cell name 'bad-name' must start with a letter" in refused(command(str(gds)))


@pytest.mark.parametrize("name", ["mirror_n8", "nwell_ring", "ptap_ring"])
def test_cell_that_is_no_pair_fails(built, name):
    gds = built / "gds" / f"{name}.gds"
    assert refused(command(str(gds))) == f"{name} in {gds} is not a pair: no capacitor names D1, D2, G1, G2"


# -----------------------------------------------------------------------------
# Names and paths that must not reach Tcl as code
# -----------------------------------------------------------------------------

def no_magic(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError(f"magic was started: {args}")
    monkeypatch.setattr(magicext.subprocess, "run", refuse)


@pytest.mark.parametrize("name", ["diffpair; exec touch x; #", "diffpair [exec touch x]", "diffpair\nexec touch x"])
def test_injected_cell_name_is_refused_before_magic(built, tmp_path, monkeypatch, capsys, name):
    monkeypatch.chdir(tmp_path)
    no_magic(monkeypatch)
    assert paircheck.main([str(built / "gds" / "diffpair.gds"), name]) == 2
    message = capsys.readouterr().err.splitlines()
    assert message == [f"cell name {name!r} must start with a letter and hold only letters, digits and underscores"]
    assert os.listdir(tmp_path) == []


def test_injected_cell_name_runs_nothing_from_the_command(built, tmp_path):
    run = subprocess.run([sys.executable, "-m", "inshape.checks.paircheck", str(built / "gds" / "diffpair.gds"),
                          "diffpair; exec touch x; #"], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, PYTHONPATH=ROOT))
    assert "must start with a letter" in refused(run)
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("folder", ["a b", "[exec pwd]", "[exec touch executed]", "$HOME;x"])
def test_gds_path_is_passed_to_magic_as_it_is(built, tmp_path, monkeypatch, folder):
    monkeypatch.chdir(tmp_path)
    (tmp_path / folder).mkdir()
    gds = tmp_path / folder / "diffpair.gds"
    shutil.copy(built / "gds" / "diffpair.gds", gds)
    run = tmp_path / "run"
    assert paircheck.check(str(gds), None, str(run)).passed
    assert "{" + str(gds) + "}" in (run / "extract.tcl").read_text()
    assert sorted(os.listdir(tmp_path)) == sorted([folder, "run"])
    assert "executed" not in os.listdir(run)


@pytest.mark.parametrize("folder", ["{x}", "a}b", "a\\b"])
def test_gds_path_that_braces_cannot_hold_is_refused(built, tmp_path, monkeypatch, folder):
    (tmp_path / folder).mkdir()
    gds = tmp_path / folder / "diffpair.gds"
    shutil.copy(built / "gds" / "diffpair.gds", gds)
    no_magic(monkeypatch)
    with pytest.raises(ExtractError, match="cannot be passed to Magic safely"):
        paircheck.check(str(gds), None, str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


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


def test_parse_drops_the_floating_comment(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text("* ring\nC0 VPWR VSUBS 18.4015f $ **FLOATING\n")
    assert paircheck.parse(str(netlist)) == pytest.approx({("VPWR", "VSUBS"): 18.4015})


def test_parse_error_names_the_given_source(tmp_path):
    netlist = tmp_path / "scratch.spice"
    netlist.write_text("C0 D1 D2 4.5x\n")
    with pytest.raises(ExtractError, match=r"^cell.gds \(cell as extracted\):1: unparsed capacitor line"):
        paircheck.parse(str(netlist), "cell.gds (cell as extracted)")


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
    with pytest.raises(ExtractError, match="not a pair: no capacitor names D2, G2"):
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
