# =============================================================================
# ptap_ring.py : p-tap guard ring around an NMOS group
# =============================================================================

from inshape.core import guard
from inshape.core.draw import Canvas
from inshape.core.rules import RuleError, to_nm
from inshape.core.spice import subcircuit, write_cell

KIND = "ptap"
NET = "VSS"

# largest inner side, um
MAX_SIDE = 1000


def draw(name, width, height, kind=KIND, net=NET):
    """Ring whose inner edge encloses a clear box of width by height um."""
    try:
        inner_width = to_nm(width, "width")
        inner_height = to_nm(height, "height")
    except RuleError as error:
        raise guard.RingError(str(error)) from None
    for value, argument in ((inner_width, "width"), (inner_height, "height")):
        if value < guard.min_inner():
            raise guard.RingError(f"{argument} = {value / 1000} um is under the ring's "
                                  f"{guard.min_inner() / 1000} um inner minimum")
        if value > MAX_SIDE * 1000:
            raise guard.RingError(f"{argument} = {value / 1000} um is over the ring's "
                                  f"{MAX_SIDE} um inner maximum")
    canvas = Canvas(name)
    guard.draw_ring(canvas, (0, 0, inner_width, inner_height), kind, net)
    canvas.merge()
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect("boundary", x1, y1, x2, y2)
    return canvas


def build(out, name="ptap_ring", width=10, height=10):
    canvas = draw(name, width, height)
    netlist = subcircuit(name, [NET], [], f"p-tap ring around a {width} um by {height} um box")
    return write_cell(out, name, canvas, netlist)
