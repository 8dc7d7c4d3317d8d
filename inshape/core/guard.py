# =============================================================================
# guard.py : p-tap and n-well guard rings
# =============================================================================

from inshape.core.draw import cuts
from inshape.core.rules import nm

# ring tap width, a drawing choice above difftap.1_c
TAP_WIDTH = 290
# met1 as wide as the tap, room to land a via
METAL_WIDTH = TAP_WIDTH

KINDS = ("ptap", "ntap")


class RingError(ValueError):
    pass


def min_inner():
    """Smallest inner side: one licon clear of the corners, and an implant hole of psdm.1."""
    return max(2 * nm("licon.7") + nm("licon.3"), nm("psdm.1") + 2 * nm("cif.sdm"))


def draw_ring(canvas, inner, kind, net, label=True):
    """Draw a closed tap ring whose inner edge is the box inner.

    A p-tap ring sits in the substrate; an n-tap ring sits in an n-well that
    fills the ring, so a PMOS group drawn inside shares the well.
    """
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}, expected one of {KINDS}")
    x1, y1, x2, y2 = inner
    outer = (x1 - TAP_WIDTH, y1 - TAP_WIDTH, x2 + TAP_WIDTH, y2 + TAP_WIDTH)
    implant = "psdm" if kind == "ptap" else "nsdm"
    sdm = nm("cif.sdm")

    # tap and implant
    canvas.ring("tap", outer, TAP_WIDTH)
    grown = (outer[0] - sdm, outer[1] - sdm, outer[2] + sdm, outer[3] + sdm)
    canvas.ring(implant, grown, TAP_WIDTH + 2 * sdm)

    # contacts, li and met1 along each side
    centre = TAP_WIDTH // 2
    strip_li = nm("li.1")
    li_outer = (outer[0] + centre - strip_li // 2, outer[1] + centre - strip_li // 2,
                outer[2] - centre + strip_li // 2, outer[3] - centre + strip_li // 2)
    canvas.ring("li", li_outer, strip_li)
    metal_outer = (outer[0] + centre - METAL_WIDTH // 2, outer[1] + centre - METAL_WIDTH // 2,
                   outer[2] - centre + METAL_WIDTH // 2, outer[3] - centre + METAL_WIDTH // 2)
    canvas.ring("met1", metal_outer, METAL_WIDTH)
    _side_cuts(canvas, inner, outer)

    # well and marker
    if kind == "ntap":
        well = nm("diff/tap.19")
        canvas.rect("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        canvas.rect("hvi", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    else:
        marker = nm("cif.hvi")
        canvas.rect("hvi", outer[0] - marker, outer[1] - marker, outer[2] + marker, outer[3] + marker)

    if label:
        canvas.label("met1.label", net, outer[0] + centre, (outer[1] + outer[3]) // 2)
    return outer


def _side_cuts(canvas, inner, outer):
    """licon and mcon rows on the four straight sides, clear of the corners."""
    x1, y1, x2, y2 = inner
    licon = nm("licon.3")
    mcon = nm("ct.1_a")
    along = nm("licon.7")
    sides = [
        ("h", outer[1], x1, x2),
        ("h", y2, x1, x2),
        ("v", outer[0], y1, y2),
        ("v", x2, y1, y2),
    ]
    for direction, edge, low, high in sides:
        for size, space_rule, layer_name in ((licon, "licon.2", "licon"), (mcon, "ct.2", "mcon")):
            offset = edge + (TAP_WIDTH - size) // 2
            for position in cuts(low, high, size, nm(space_rule), along):
                if direction == "h":
                    canvas.rect(layer_name, position, offset, position + size, offset + size)
                else:
                    canvas.rect(layer_name, offset, position, offset + size, position + size)
