# Deliberate test bug: deletes the guard ring of a built GDS.
# The planted fault guard_ring_deleted runs this on the copy that signoff
# makes, and the guard-ring script must then fail on that file.
# =============================================================================
# delete_ring.py : remove the tap ring and its implant from a GDS
# =============================================================================

import sys

import klayout.db as db

from inshape.core.rules import LAYERS


def delete_ring(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    tap = layout.layer(*LAYERS["tap"])
    ring = db.Region(top.begin_shapes_rec(tap))
    if ring.is_empty():
        raise SystemExit(f"{path}: no tap to delete")
    for implant in ("psdm", "nsdm"):
        index = layout.layer(*LAYERS[implant])
        kept = db.Region(top.shapes(index)).not_interacting(ring)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    top.shapes(tap).clear()
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        delete_ring(name)
