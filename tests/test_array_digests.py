# =============================================================================
# test_array_digests.py : finger arrays held to stored digests
# =============================================================================

import hashlib
import os
import subprocess
import sys
import tempfile

import klayout.db as db
import pytest

import inshape
from inshape import build
from inshape.core import devices
from inshape.core.rules import layer
from inshape.core.spice import write_cell
from inshape.primitives import cells, diffpair, mirror, mos

HERE = os.path.dirname(os.path.abspath(__file__))
DIGESTS = os.path.join(HERE, "cases", "array_digests.txt")
COMMAND = "PYTHONPATH=<checkout> python tests/test_array_digests.py > tests/cases/array_digests.txt"

# sizes off the signed-off list, through the same builders
EXTRA = [
    ("x_nfet_f1",      mos.build,      dict(kind="nfet", w=1.235, l=0.75, fingers=1)),
    ("x_nfet_f2",      mos.build,      dict(kind="nfet", w=1.235, l=0.75, fingers=2)),
    ("x_pfet_f7_bare", mos.build,      dict(kind="pfet", w=0.42, l=0.5, fingers=7, dummies=False)),
    ("x_pfet_f7",      mos.build,      dict(kind="pfet", w=100, l=20, fingers=7)),
    ("x_pair_n12",     diffpair.build, dict(kind="nfet", w=0.42, l=7.1, fingers=12)),
    ("x_pair_p8",      diffpair.build, dict(kind="pfet", w=0.73, l=2.35, fingers=8)),
    ("x_mirror_n1",    mirror.build,   dict(kind="nfet", w=1.3, l=0.65, ratio=1, units=4)),
    ("x_mirror_n3u8",  mirror.build,   dict(kind="nfet", w=1.3, l=0.65, ratio=3, units=8)),
    ("x_mirror_p5u4",  mirror.build,   dict(kind="pfet", w=1.3, l=0.65, ratio=5, units=4)),
    ("x_mirror_p2u6",  mirror.build,   dict(kind="pfet", w=1.3, l=0.65, ratio=2, units=6)),
]
ARRAY_BUILDERS = (mos.build, diffpair.build, mirror.build)
SIGNED_OFF = [name for name, builder, _, _ in cells.CELLS if builder in ARRAY_BUILDERS]


# -----------------------------------------------------------------------------
# Digests
# -----------------------------------------------------------------------------

def geometry_digest(path):
    """sha256 of the cell's shapes, sorted on each layer, so GDS record order does not count."""
    layout = db.Layout()
    layout.read(path)
    lines = [f"dbu {layout.dbu}"]
    for cell in layout.each_cell():
        lines.append(f"cell {cell.name}")
        for index in layout.layer_indexes():
            shapes = []
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    shapes.append(f"text {shape.text.string} {shape.text.x},{shape.text.y}")
                else:
                    shapes.append(f"polygon {shape.polygon}")
            if shapes:
                lines.append(f"layer {layout.get_info(index)}")
                lines += sorted(shapes)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def file_digest(path):
    with open(path, "rb") as stream:
        return hashlib.sha256(stream.read()).hexdigest()


def cell_digests(folder, name):
    return (geometry_digest(os.path.join(folder, "gds", f"{name}.gds")),
            file_digest(os.path.join(folder, "spice", f"{name}.spice")))


def build_labelled(out):
    """draw_array called directly, with a repeated net and renamed labels."""
    row = mos.row("nfet", 2, 1, 3)
    canvas = devices.draw_array("x_labels", row, ["S", "G", "D", "B", "D"], labels={"D": "DRAIN", "B": "VSUB"})
    write_cell(out, "x_labels", canvas, "* x_labels\n")


def build_extra(out):
    for name, builder, arguments in EXTRA:
        builder(out, name, **arguments)
    build_labelled(out)
    return [name for name, _, _ in EXTRA] + ["x_labels"]


def read_digests(path):
    """Cell name to (GDS geometry, SPICE) digest, or a one-line error naming file and line."""
    table = {}
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read digests: {error.strerror or error}") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not all(len(field) == 64 and set(field) <= set("0123456789abcdef")
                                       for field in fields[1:]):
            raise ValueError(f"{path}:{number}: expected a cell name and two sha256 digests")
        if fields[0] in table:
            raise ValueError(f"{path}:{number}: cell {fields[0]} is listed twice")
        table[fields[0]] = tuple(fields[1:])
    if not table:
        raise ValueError(f"{path}: no digests")
    return table


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stored():
    return read_digests(DIGESTS)


@pytest.fixture(scope="module")
def extra(tmp_path_factory):
    out = tmp_path_factory.mktemp("extra")
    build_extra(str(out))
    return out


def test_every_array_cell_has_a_digest(stored):
    assert sorted(stored) == sorted(SIGNED_OFF + [name for name, _, _ in EXTRA] + ["x_labels"])


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_signed_off_array_matches_its_digest(built, stored, name):
    assert cell_digests(str(built), name) == stored[name]


@pytest.mark.parametrize("name", [name for name, _, _ in EXTRA] + ["x_labels"])
def test_other_size_matches_its_digest(extra, stored, name):
    assert cell_digests(str(extra), name) == stored[name]


def test_digest_sees_one_moved_shape(built, tmp_path):
    layout = db.Layout()
    layout.read(os.path.join(str(built), "gds", "nfet_f3.gds"))
    cell = layout.top_cell()
    shapes = cell.shapes(layout.layer(*layer("met2")))
    shape = next(iter(shapes.each()))
    shape.polygon = shape.polygon.moved(0, 5)
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    assert geometry_digest(str(moved)) != geometry_digest(os.path.join(str(built), "gds", "nfet_f3.gds"))


@pytest.mark.parametrize("text, message", [
    ("nfet_f3 abc\n", ":1: expected a cell name and two sha256 digests"),
    ("# header\nnfet_f3 " + "0" * 64 + " " + "g" * 64 + "\n", ":2: expected a cell name"),
    ("a " + "0" * 64 + " " + "1" * 64 + "\na " + "0" * 64 + " " + "1" * 64 + "\n", ":2: cell a is listed twice"),
    ("# header only\n", "no digests"),
])
def test_garbled_digests_are_refused(tmp_path, text, message):
    path = tmp_path / "digests.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_digests(str(path))


def test_missing_digests_are_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read digests"):
        read_digests(str(tmp_path / "absent.txt"))


# -----------------------------------------------------------------------------
# Digest table
# -----------------------------------------------------------------------------

def main():
    """Print the digest table for the tree that inshape is imported from, which must be clean."""
    tree = os.path.dirname(os.path.dirname(os.path.abspath(inshape.__file__)))
    state = subprocess.run(["git", "-C", tree, "status", "--porcelain", "--", "inshape"],
                           capture_output=True, text=True, check=True).stdout
    if state:
        print(f"{tree}: inshape has uncommitted changes, so the table would name no commit", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    with tempfile.TemporaryDirectory() as out:
        build.build_all(out)
        extra_names = build_extra(out)
        print("# finger arrays: sha256 of the GDS geometry and of the SPICE text")
        print(f"# made at commit {commit} with {COMMAND}")
        for name in SIGNED_OFF + extra_names:
            print(f"{name:16s} {' '.join(cell_digests(out, name))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
