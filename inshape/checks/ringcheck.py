# =============================================================================
# ringcheck.py : every 5 V device inside its guard ring
# =============================================================================

import os
import sys

import klayout.db as db

from inshape.core.rules import layer

# a GDS stream opens with its HEADER record: 6 bytes, record 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"

USAGE = "usage: python -m inshape.checks.ringcheck FILE.gds [FILE.gds ...]"


class RingCheckError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def read_top(path):
    """The layout of a GDS file and its one top cell, or a clear error."""
    if not os.path.exists(path):
        raise RingCheckError(f"{path}: no such GDS file")
    if not os.path.isfile(path):
        raise RingCheckError(f"{path}: not a file")
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingCheckError(f"{path}: cannot be read ({error.strerror})") from None

    # KLayout reads other formats as well, so anything that is not a GDS stream is refused here
    if start != GDS_HEADER:
        raise RingCheckError(f"{path}: not a GDS stream file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).replace(" in Layout.read", "")
        raise RingCheckError(f"{path}: not a readable GDS file ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingCheckError(f"{path}: {len(tops)} top cells ({names}) where one was expected")
    return layout, tops[0]


def flat_region(layout, top, name):
    index = layout.find_layer(*layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

class Ring:
    """One merged tap polygon of a single implant."""

    def __init__(self, polygon):
        self.region = db.Region(polygon)
        self.filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
        self.closed = polygon.holes() > 0
        self.box = polygon.bbox()

    def encloses(self, gate):
        """The gate lies in a hole of the ring, clear of the tap."""
        return (self.closed and (gate - self.filled).is_empty()
                and self.region.interacting(gate).is_empty())

    def spans(self, gate):
        return gate.bbox().inside(self.box)

    def touches(self, gate):
        return not self.region.interacting(gate).is_empty()


def rings(region):
    return [Ring(polygon) for polygon in region.each()]


def judge(gate, wanted, fits, misfit, found, other, wrong):
    """Why a gate fails its guard-ring rule, or None when it passes.

    The wanted rings are tried first, so a device inside a good ring passes
    even when rings of the other type are drawn around it as well.
    """
    enclosing = [ring for ring in found if ring.encloses(gate)]
    if any(fits(ring) for ring in enclosing):
        return None
    if enclosing:
        return misfit

    spanning = [ring for ring in found if ring.spans(gate)]
    if any(not ring.closed for ring in spanning):
        return f"{wanted} ring around it is not closed (gap)"
    if any(ring.touches(gate) for ring in spanning):
        return f"gate touches its {wanted} ring"

    if any(ring.encloses(gate) or ring.spans(gate) for ring in wrong):
        return f"wrong type, the ring around it is {other} where {wanted} is needed"
    return f"no {wanted} ring around it"


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def describe(path, kind, gate, dbu):
    box = gate.bbox()
    return (f"{path}: {kind} at ({um(box.left, dbu)}, {um(box.bottom, dbu)}) "
            f"to ({um(box.right, dbu)}, {um(box.top, dbu)}) um")


def inspect(path):
    """Number of 5 V devices in a GDS file and a line for each that fails."""
    layout, top = read_top(path)
    region = {name: flat_region(layout, top, name)
              for name in ("nwell", "diff", "tap", "poly", "hvi", "nsdm", "psdm")}
    gates = (region["poly"] & region["diff"] & region["hvi"]).merged()
    nwell = region["nwell"]
    p_rings = rings((region["tap"] & region["psdm"]).merged())
    n_rings = rings((region["tap"] & region["nsdm"]).merged())

    failures = []
    polygons = sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for polygon in polygons:
        gate = db.Region(polygon)
        # NMOS: p-tap ring in the substrate
        if (gate & nwell).is_empty():
            reason = judge(gate, "p-tap", lambda ring: ring.region.overlapping(nwell).is_empty(),
                           "p-tap ring around it overlaps n-well",
                           p_rings, "n-tap", n_rings)
            kind = "NMOS"

        # PMOS: n-tap ring in the same n-well polygon as the gate
        elif (gate - nwell).is_empty():
            well = nwell.covering(gate)
            reason = judge(gate, "n-tap", lambda ring: not ring.region.inside(well).is_empty(),
                           "n-tap ring around it is not in its n-well",
                           n_rings, "p-tap", p_rings)
            kind = "PMOS"

        else:
            reason = "gate lies partly in n-well"
            kind = "MOS"

        if reason:
            failures.append(f"{describe(path, kind, polygon, layout.dbu)}: {reason}")

    if gates.is_empty():
        failures.append(f"{path}: no 5 V device (poly over diff under hvi), nothing to check")
    return gates.count(), failures


def check(path):
    """A line for every 5 V device of a GDS file that is outside its guard ring."""
    return inspect(path)[1]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    if argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0

    status = 0
    for path in argv:
        try:
            count, failures = inspect(path)
        except RingCheckError as error:
            print(f"ringcheck: {error}", file=sys.stderr)
            status = 2
            continue
        for failure in failures:
            print(failure)
        if count:
            print(f"{path}: {count - len(failures)} of {count} 5 V devices inside their guard rings")
        if failures and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
