# =============================================================================
# schematic.py : netlist blocks built from library cells
# =============================================================================

import os
import re
import tempfile
from dataclasses import dataclass, field

from inshape.core.rules import check_name
from inshape.core.spice import WriteError, install, temporary

INSTANCE = re.compile(r"^X\S+\s")


class SchematicError(ValueError):
    pass


@dataclass
class Block:
    """One subcircuit of the regulator.

    lines are its instance lines. cells maps the name of each library cell
    that it instantiates to (builder, arguments), as in inshape.primitives.cells, and
    blocks holds the sub-blocks that it instantiates.
    """
    name: str
    ports: list
    lines: list
    cells: dict = field(default_factory=dict)
    blocks: list = field(default_factory=list)
    title: str = ""


def _cell_text(name, builder, arguments, folder):
    _, spice = builder(folder, name, **arguments)
    with open(spice) as stream:
        return stream.read()


def collect(top):
    """Every block below top, sub-blocks first, and every cell they use."""
    order = []
    cells = {}
    seen = {}

    def visit(block, path):
        check_name(block.name)
        if block.name in path:
            raise SchematicError(f"block {block.name} instantiates itself through {' > '.join(path)}")
        for child in block.blocks:
            visit(child, path + [block.name])
        for name, entry in block.cells.items():
            if name in cells and cells[name] != entry:
                raise SchematicError(f"cell {name} is used with two different sets of arguments")
            cells[name] = entry
        if block.name in seen:
            if seen[block.name] is not block and seen[block.name] != block:
                raise SchematicError(f"two different blocks share one name, {block.name}")
            return
        seen[block.name] = block
        order.append(block)

    visit(top, [])
    clash = sorted(set(seen) & set(cells))
    if clash:
        raise SchematicError(f"name(s) {', '.join(clash)} used for both a block and a cell")
    return order, cells


def subcircuit_text(block):
    for line in block.lines:
        if not INSTANCE.match(line):
            raise SchematicError(f"block {block.name}: line {line!r} is not a subcircuit instance")
        if re.search(r"\sm\s*=", line):
            raise SchematicError(f"block {block.name}: line {line!r} multiplies a subcircuit with m=")
    head = [f"* {block.name} : {block.title}"] if block.title else []
    return "\n".join(head + [f".subckt {block.name} {' '.join(block.ports)}", *block.lines,
                             f".ends {block.name}"]) + "\n"


def text(top, header):
    """The whole netlist of top: library cells, then blocks from the bottom up."""
    order, cells = collect(top)
    parts = [header.rstrip("\n") + "\n"]
    with tempfile.TemporaryDirectory(prefix="inshape-cells-") as folder:
        for name in sorted(cells):
            builder, arguments = cells[name]
            parts.append(_cell_text(name, builder, arguments, folder))
    parts += [subcircuit_text(block) for block in order]
    return "\n".join(parts)


def write(path, top, header):
    """Write the netlist of top to path, replacing an old one only when it is whole."""
    netlist = text(top, header)
    new = temporary(path)
    try:
        try:
            with open(new, "w") as stream:
                stream.write(netlist)
        except OSError as error:
            raise WriteError(f"cannot write {path}: {error.strerror or error}") from error
        install([(new, path)])
    finally:
        if os.path.isfile(new):
            os.remove(new)
    return path
