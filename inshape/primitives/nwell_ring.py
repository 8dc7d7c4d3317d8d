# =============================================================================
# nwell_ring.py : n-tap guard ring in n-well around a PMOS group
# =============================================================================

from inshape.primitives.ptap_ring import draw as draw_ring
from inshape.core.spice import subcircuit, write_cell

KIND = "ntap"
NET = "VPWR"


def draw(name, width, height):
    return draw_ring(name, width, height, KIND, NET)


def build(out, name="nwell_ring", width=10, height=10):
    canvas = draw(name, width, height)
    netlist = subcircuit(name, [NET], [], f"n-tap ring in n-well around a {width} um by {height} um box")
    return write_cell(out, name, canvas, netlist)
