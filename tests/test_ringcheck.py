# =============================================================================
# test_ringcheck.py : guard-ring check on good and broken cells
# =============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from inshape.primitives import diffpair, mirror, ptap_ring
from inshape.checks import ringcheck
from inshape.core.rules import layer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CELLS = {
    "diffpair":  ("NMOS", "p-tap", lambda out: diffpair.build(out, "diffpair", w=10, l=4, fingers=4)),
    "mirror_p1": ("PMOS", "n-tap", lambda out: mirror.build(out, "mirror_p1", "pfet", 4, 4, 1)),
}


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def build(tmp_path, name):
    gds, _ = CELLS[name][2](str(tmp_path))
    return gds


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return str(path)


def edit(source, target, change):
    """Copy a GDS through change(layout, cell, index) and return the new path."""
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cells()[0]
    change(layout, cell, lambda name: layout.layer(*layer(name)))
    return write(layout, target)


def replace(cell, index, region):
    shapes = cell.shapes(index)
    shapes.clear()
    shapes.insert(region)


def run(capsys, *paths):
    status = ringcheck.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# -----------------------------------------------------------------------------
# Clean cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_clean_cell_passes(tmp_path, capsys, name):
    gds = build(tmp_path, name)
    assert ringcheck.check(gds) == []
    status, out, _ = run(capsys, gds)
    assert status == 0
    assert "10 of 10 5 V devices inside their guard rings" in out


# -----------------------------------------------------------------------------
# Broken rings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_deleted_ring_fails(tmp_path, capsys, name):
    kind, ring, _ = CELLS[name]

    def delete(layout, cell, index):
        cell.shapes(index("tap")).clear()

    gds = edit(build(tmp_path, name), tmp_path / "deleted.gds", delete)
    failures = ringcheck.check(gds)
    assert len(failures) == 10
    assert all(f"{kind} at" in line and f"no {ring} ring around it" in line for line in failures)
    status, out, _ = run(capsys, gds)
    assert status == 1
    assert "0 of 10" in out


@pytest.mark.parametrize("name", CELLS)
def test_ring_with_gap_fails(tmp_path, capsys, name):
    _, ring, _ = CELLS[name]

    def cut(layout, cell, index):
        tap = db.Region(cell.shapes(index("tap")))
        box = tap.bbox()
        middle = box.center().y
        slot = db.Box(box.left - 100, middle - 200, box.left + 1000, middle + 200)
        replace(cell, index("tap"), tap - db.Region(slot))

    gds = edit(build(tmp_path, name), tmp_path / "gap.gds", cut)
    failures = ringcheck.check(gds)
    assert len(failures) == 10
    assert all(f"{ring} ring around it is not closed (gap)" in line for line in failures)
    assert run(capsys, gds)[0] == 1


@pytest.mark.parametrize("name, implant, swapped", [("diffpair", "psdm", "nsdm"),
                                                    ("mirror_p1", "nsdm", "psdm")])
def test_ring_of_wrong_type_fails(tmp_path, capsys, name, implant, swapped):
    def swap(layout, cell, index):
        ring = db.Region(cell.shapes(index(implant)))
        cell.shapes(index(implant)).clear()
        cell.shapes(index(swapped)).insert(ring)

    gds = edit(build(tmp_path, name), tmp_path / "swapped.gds", swap)
    failures = ringcheck.check(gds)
    assert len(failures) == 10
    assert all(f"wrong type, the ring around it is {swapped[0]}-tap" in line for line in failures)
    assert run(capsys, gds)[0] == 1


def test_pmos_outside_the_ring_well_fails(tmp_path):
    def split(layout, cell, index):
        tap = db.Region(cell.shapes(index("tap")))
        hole = tap.holes().bbox()
        moat = db.Region(hole.enlarged(-100, -100)) - db.Region(hole.enlarged(-300, -300))
        replace(cell, index("nwell"), db.Region(cell.shapes(index("nwell"))) - moat)

    gds = edit(build(tmp_path, "mirror_p1"), tmp_path / "moat.gds", split)
    failures = ringcheck.check(gds)
    assert len(failures) == 10
    assert all("not in its n-well" in line for line in failures)


def test_gate_across_the_well_edge_fails(tmp_path):
    def straddle(layout, cell, index):
        gate = db.Region(cell.shapes(index("poly"))) & db.Region(cell.shapes(index("diff")))
        box = gate.bbox()
        cell.shapes(index("nwell")).insert(db.Box(box.left, box.bottom, box.left + 1000, box.top))

    gds = edit(build(tmp_path, "diffpair"), tmp_path / "straddle.gds", straddle)
    assert ringcheck.check(gds) == [f"{gds}: MOS at (0.29, 0) to (4.29, 10) um: gate lies partly in n-well"]


# -----------------------------------------------------------------------------
# Bad input and empty layouts
# -----------------------------------------------------------------------------

def test_missing_and_unreadable_files_stop_with_status_2(tmp_path, capsys):
    missing = tmp_path / "missing.gds"
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(open(build(tmp_path, "diffpair"), "rb").read()[:200])

    for path in (missing, text, truncated):
        with pytest.raises(ringcheck.RingCheckError, match=path.name):
            ringcheck.check(str(path))
        status, out, err = run(capsys, path)
        assert status == 2
        assert str(path) in err
        assert "Traceback" not in out + err


def test_top_cells_and_arguments(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("one")
    layout.create_cell("two")
    several = write(layout, tmp_path / "several.gds")
    none = write(db.Layout(), tmp_path / "none.gds")

    with pytest.raises(ringcheck.RingCheckError, match="2 top cells"):
        ringcheck.check(several)
    with pytest.raises(ringcheck.RingCheckError, match="no top cell"):
        ringcheck.check(none)
    assert run(capsys)[0] == 2


def test_file_without_devices_fails(tmp_path, capsys):
    gds, _ = ptap_ring.build(str(tmp_path), "ptap_ring", width=10, height=10)
    failures = ringcheck.check(gds)
    assert len(failures) == 1
    assert "no 5 V device" in failures[0]
    assert run(capsys, gds)[0] == 1


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = build(tmp_path, "diffpair")
    status, out, err = run(capsys, good, tmp_path / "missing.gds")
    assert status == 2
    assert "10 of 10" in out
    assert "missing.gds" in err


def test_command_line(tmp_path):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "inshape.checks.ringcheck", str(tmp_path / "missing.gds")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 2
    assert "missing.gds" in result.stderr
    assert "Traceback" not in result.stderr
