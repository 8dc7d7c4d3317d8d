# =============================================================================
# test_schematic.py : netlist blocks and their assembly
# =============================================================================

import os

import pytest

from inshape.primitives import mos
from inshape.regulator import schematic
from inshape.core.rules import CellNameError

SMALL = dict(kind="nfet", w=2, l=1, fingers=1)
OTHER = dict(kind="nfet", w=2, l=1, fingers=2)


def leaf(name="ldo_leaf", cell="ldo_n1", arguments=SMALL):
    return schematic.Block(name, ["A", "B"], [f"X1 A B B B {cell}"], cells={cell: (mos.build, arguments)})


def test_text_holds_cells_then_blocks_bottom_up():
    top = schematic.Block("ldo_top", ["A", "B"], ["X1 A B ldo_leaf", "X2 B A ldo_leaf"], blocks=[leaf()],
                          title="two leaves")
    netlist = schematic.text(top, "* header")
    assert netlist.startswith("* header\n")
    cell = netlist.index(".subckt ldo_n1 D G S B")
    middle = netlist.index(".subckt ldo_leaf A B")
    outer = netlist.index(".subckt ldo_top A B")
    assert cell < middle < outer
    assert netlist.count(".subckt ldo_leaf ") == 1
    assert "* ldo_top : two leaves" in netlist


def test_a_block_used_twice_is_written_once():
    shared = leaf()
    top = schematic.Block("ldo_top", ["A", "B"], ["X1 A B ldo_leaf"], blocks=[shared, shared])
    assert schematic.text(top, "*").count(".subckt ldo_leaf ") == 1


@pytest.mark.parametrize("first, second", [(SMALL, OTHER), (OTHER, SMALL)])
def test_one_cell_name_with_two_sizes_is_refused(first, second):
    top = schematic.Block("ldo_top", ["A", "B"], ["X1 A B ldo_leaf", "X2 A B ldo_other"],
                          blocks=[leaf(arguments=first), leaf("ldo_other", arguments=second)])
    with pytest.raises(schematic.SchematicError, match="ldo_n1 is used with two different sets"):
        schematic.text(top, "*")


def test_a_block_that_contains_itself_is_refused():
    loop = schematic.Block("ldo_loop", ["A"], ["X1 A ldo_loop"])
    loop.blocks.append(loop)
    with pytest.raises(schematic.SchematicError, match="ldo_loop instantiates itself"):
        schematic.text(loop, "*")


def test_a_name_used_for_a_block_and_a_cell_is_refused():
    top = schematic.Block("ldo_top", ["A", "B"], ["X1 A B ldo_n1"], blocks=[leaf("ldo_n1", cell="ldo_n1")])
    with pytest.raises(schematic.SchematicError, match="ldo_n1 used for both"):
        schematic.text(top, "*")


def test_two_blocks_of_one_name_are_refused():
    top = schematic.Block("ldo_top", ["A", "B"], ["X1 A B ldo_leaf"],
                          blocks=[leaf(), schematic.Block("ldo_leaf", ["A"], ["X1 A A A A ldo_n1"],
                                                          cells={"ldo_n1": (mos.build, SMALL)})])
    with pytest.raises(schematic.SchematicError, match="two different blocks share one name"):
        schematic.text(top, "*")


@pytest.mark.parametrize("line, message", [
    ("R1 A B 1k", "is not a subcircuit instance"),
    ("V1 A 0 1.2", "is not a subcircuit instance"),
    ("X1 A B B B ldo_n1 m=2", "multiplies a subcircuit with m="),
])
def test_an_element_other_than_an_instance_is_refused(line, message):
    block = schematic.Block("ldo_bad", ["A", "B"], [line], cells={"ldo_n1": (mos.build, SMALL)})
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.text(block, "*")


def test_a_bad_block_name_is_refused():
    with pytest.raises(CellNameError):
        schematic.text(schematic.Block("2bad", ["A"], []), "*")


def test_write_keeps_the_old_netlist_when_assembly_fails(tmp_path):
    path = str(tmp_path / "ldo.spice")
    schematic.write(path, leaf(), "* first")
    before = open(path).read()
    broken = schematic.Block("ldo_bad", ["A"], ["R1 A 0 1k"])
    with pytest.raises(schematic.SchematicError):
        schematic.write(path, broken, "* second")
    assert open(path).read() == before
    assert sorted(os.listdir(tmp_path)) == ["ldo.spice"]
