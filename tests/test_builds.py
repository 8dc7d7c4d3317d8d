# =============================================================================
# test_builds.py : cell names, paired writes and build errors
# =============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from inshape import build
from inshape.primitives import cells, diffpair, mirror, mos, nwell_ring, ptap_ring
from inshape.core.devices import DeviceError, check_size
from inshape.core.guard import RingError
from inshape.core.rules import NAME_LENGTH, CellNameError, RuleError, check_name, to_nm
from inshape.core.spice import WriteError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MARK = b"\nstale copy\n"

BUILDERS = [
    (mos.build,        dict(kind="nfet", w=2, l=1, fingers=1)),
    (diffpair.build,   dict(w=0.42, l=0.5, fingers=4)),
    (mirror.build,     dict(kind="pfet", w=0.42, l=0.5, ratio=2)),
    (ptap_ring.build,  dict(width=2, height=2)),
    (nwell_ring.build, dict(width=2, height=2)),
]
BUILDER_IDS = [builder.__module__.split(".")[-1] for builder, _ in BUILDERS]


def files_under(folder):
    return sorted(os.path.relpath(os.path.join(base, name), folder)
                  for base, _, names in os.walk(folder) for name in names)


def mark_every_file(folder):
    for path in files_under(folder):
        with open(os.path.join(folder, path), "ab") as stream:
            stream.write(MARK)


def unmarked(folder):
    return [path for path in files_under(folder)
            if not open(os.path.join(folder, path), "rb").read().endswith(MARK)]


# -----------------------------------------------------------------------------
# Cell names
# -----------------------------------------------------------------------------

BAD_NAMES = ["a b", "", "1nfet", "nfet-1", "nfet.1", "nfet\n", "n\u00e9fet", "a" * (NAME_LENGTH + 1), None, 7]


@pytest.mark.parametrize("builder, arguments", BUILDERS, ids=BUILDER_IDS)
@pytest.mark.parametrize("name", BAD_NAMES, ids=repr)
def test_bad_cell_name_is_refused_before_anything_is_written(tmp_path, builder, arguments, name):
    with pytest.raises(CellNameError, match="cell name"):
        builder(str(tmp_path), name, **arguments)
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("builder, arguments", BUILDERS, ids=BUILDER_IDS)
def test_longest_cell_name_builds_and_reads_back(tmp_path, builder, arguments):
    name = "c" * (NAME_LENGTH - 2) + "_9"
    gds, spice = builder(str(tmp_path), name, **arguments)
    layout = db.Layout()
    layout.read(gds)
    assert layout.top_cell().name == name
    assert f".subckt {name} " in open(spice).read()


def test_name_check_bounds():
    assert check_name("a" * NAME_LENGTH) == "a" * NAME_LENGTH
    assert check_name("A") == "A"
    with pytest.raises(CellNameError, match=f"over the {NAME_LENGTH}"):
        check_name("a" * (NAME_LENGTH + 1))
    with pytest.raises(CellNameError, match="must be a string"):
        check_name(b"nfet")


# -----------------------------------------------------------------------------
# A cell's two files are replaced together
# -----------------------------------------------------------------------------

def test_failed_netlist_install_keeps_the_old_pair(tmp_path, monkeypatch):
    gds, spice = mos.build(str(tmp_path), "pair")
    mark_every_file(tmp_path)
    before = files_under(tmp_path)
    real_replace = os.replace
    calls = []

    def full_disk(source, target):
        # only the first move onto the netlist fails; the roll-back uses the same call
        if os.path.abspath(target) == os.path.abspath(spice) and not calls:
            calls.append(target)
            raise OSError(28, "No space left on device")
        return real_replace(source, target)

    monkeypatch.setattr(os, "replace", full_disk)
    with pytest.raises(WriteError, match="pair.spice: No space left on device"):
        mos.build(str(tmp_path), "pair", w=2)
    monkeypatch.undo()
    assert calls
    assert unmarked(tmp_path) == []
    assert files_under(tmp_path) == before


def test_failed_gds_write_keeps_the_old_pair(tmp_path, monkeypatch):
    mos.build(str(tmp_path), "pair")
    mark_every_file(tmp_path)
    before = files_under(tmp_path)

    def broken(self, path):
        raise RuntimeError("writer stopped")

    monkeypatch.setattr("inshape.core.draw.Canvas.write", broken)
    with pytest.raises(WriteError, match=r"gds/pair\.gds: writer stopped"):
        mos.build(str(tmp_path), "pair", w=2)
    assert unmarked(tmp_path) == []
    assert files_under(tmp_path) == before


def test_netlist_in_the_way_leaves_no_lone_gds(tmp_path):
    os.makedirs(tmp_path / "spice" / "pair.spice")
    with pytest.raises(WriteError, match=r"spice/pair\.spice: it is a folder"):
        mos.build(str(tmp_path), "pair")
    assert files_under(tmp_path) == []


def test_output_folder_that_is_a_file_is_named(tmp_path):
    (tmp_path / "gds").write_text("a file\n")
    with pytest.raises(WriteError, match="gds: it is not a folder"):
        mos.build(str(tmp_path), "pair")
    assert files_under(tmp_path) == ["gds"]


# -----------------------------------------------------------------------------
# A build installs every cell or none
# -----------------------------------------------------------------------------

def test_failed_build_leaves_every_cell_stale(tmp_path, capsys):
    out = str(tmp_path)
    assert build.main(["--out", out]) == 0
    mark_every_file(out)
    before = files_under(out)
    assert len(before) == 2 * len(cells.CELLS)
    os.remove(os.path.join(out, "spice", "diffpair.spice"))
    os.makedirs(os.path.join(out, "spice", "diffpair.spice"))
    capsys.readouterr()

    assert build.main(["--out", out]) != 0
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert os.path.join(out, "spice", "diffpair.spice") in error and "it is a folder" in error
    assert unmarked(out) == []
    assert files_under(out) == [path for path in before if path != os.path.join("spice", "diffpair.spice")]
    assert sorted(os.listdir(out)) == ["gds", "spice"]


def test_failed_first_build_installs_no_cell(tmp_path):
    os.makedirs(tmp_path / "spice" / "diffpair.spice")
    with pytest.raises(WriteError, match="diffpair.spice"):
        build.build_all(str(tmp_path))
    assert files_under(tmp_path) == []


def test_bad_cell_in_the_set_installs_no_cell(tmp_path, monkeypatch):
    build.build_all(str(tmp_path))
    mark_every_file(tmp_path)
    before = files_under(tmp_path)
    monkeypatch.setattr(cells, "CELLS", cells.CELLS + [("late", mos.build, dict(w=0.4), "bad size")])
    with pytest.raises(DeviceError, match="w = 0.4 um is under"):
        build.build_all(str(tmp_path))
    assert unmarked(tmp_path) == []
    assert files_under(tmp_path) == before
    assert sorted(os.listdir(tmp_path)) == ["gds", "spice"]


def run_build(*arguments):
    return subprocess.run([sys.executable, "-m", "inshape.build", *arguments], capture_output=True,
                          text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": ROOT})


@pytest.mark.parametrize("folder", ["/dev/null", "{tmp}/file/build", ""])
def test_unwritable_output_folder_is_one_line_and_fails(tmp_path, folder):
    (tmp_path / "file").write_text("a file\n")
    folder = folder.format(tmp=tmp_path)
    run = run_build("--out", folder)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    assert run.stderr.count("\n") == 1
    assert run.stderr.startswith("python -m inshape.build: ")
    assert (folder or "output folder must be a path") in run.stderr
    assert (tmp_path / "file").read_text() == "a file\n"


def test_build_command_writes_every_cell(tmp_path):
    run = run_build("--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert len(run.stdout.splitlines()) == len(cells.CELLS)
    assert len(files_under(tmp_path)) == 2 * len(cells.CELLS)


# -----------------------------------------------------------------------------
# Size bounds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_size_is_refused_by_name(value):
    with pytest.raises(RuleError, match="width = .* must be a finite number"):
        to_nm(value, "width")


def test_sizes_at_the_bounds_build(tmp_path):
    out = str(tmp_path)
    _, spice = mos.build(out, "widest", kind="nfet", w=100, l=0.5, fingers=1)
    assert "w=100 l=0.5" in open(spice).read()
    _, spice = mos.build(out, "longest", kind="pfet", w=0.42, l=20, fingers=1)
    assert "w=0.42 l=20 " in open(spice).read()
    _, spice = mos.build(out, "most", kind="nfet", w=0.42, l=0.5, fingers=1000)
    assert sum(line.startswith("XM") for line in open(spice)) == 1002
    gds, _ = ptap_ring.build(out, "widest_ring", width=1000, height=2)
    assert os.path.getsize(gds) > 0
    gds, _ = nwell_ring.build(out, "tallest_ring", width=2, height=1000)
    assert os.path.getsize(gds) > 0


def test_finger_bound():
    assert check_size(4, 0.5, 1000) == (4000, 500)
    with pytest.raises(DeviceError, match="fingers = 1001 is over the limit of 1000"):
        check_size(4, 0.5, 1001)
    assert len(mirror.row("nfet", 4, 4, 249, 4).fingers) == 1000 + 2
    with pytest.raises(DeviceError, match=r"units \* \(ratio \+ 1\) = 1004 is over"):
        mirror.row("nfet", 4, 4, 250, 4)


@pytest.mark.parametrize("builder", [ptap_ring.build, nwell_ring.build], ids=["ptap", "nwell"])
def test_ring_side_bound(tmp_path, builder):
    for width, height, argument in ((1000.005, 2, "width"), (2, 1000.005, "height")):
        with pytest.raises(RingError, match=f"{argument} = 1000.005 um is over the ring's 1000 um"):
            builder(str(tmp_path), "ring", width=width, height=height)
    assert files_under(tmp_path) == []


# -----------------------------------------------------------------------------
# Mirror units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, units", [(3, 2), (1, 2), (3, 6), (5, 10)])
def test_odd_ratio_with_unsuitable_units_names_both(ratio, units):
    with pytest.raises(DeviceError, match=f"ratio = {ratio} with units = {units} .* multiple of 4"):
        mirror.row("nfet", 2, 1, ratio, units)


@pytest.mark.parametrize("ratio, units", [(3, 4), (3, 8), (1, 4), (2, 2), (2, 6), (4, 2)])
def test_ratio_and_units_that_fit_give_the_ratio(ratio, units):
    devices = mirror.row("nfet", 2, 1, ratio, units)
    drains = [finger.left if finger.left != "S" else finger.right
              for finger in devices.fingers if finger.gate == "IN"]
    assert drains.count("OUT") == ratio * drains.count("IN")
    assert drains.count("IN") == units


# -----------------------------------------------------------------------------
# File modes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_both_files_get_the_mode_of_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        gds, spice = mos.build(str(tmp_path), "modes")
        mos.build(str(tmp_path), "modes", w=2)
        built = build.build_all(str(tmp_path / "all"))
    finally:
        os.umask(old)
    for path in [gds, spice] + [path for pair in built for path in pair]:
        assert os.stat(path).st_mode & 0o777 == mode, path
