# =============================================================================
# cells.py : the signed-off set of primitive cells
# =============================================================================

import os
import shutil
import tempfile

from inshape.primitives import diffpair, divider, mimarray, mirror, mos, nwell_ring, passarray, ptap_ring
from inshape.core.spice import WriteError, install, make_folder

# name, builder, arguments, use in the regulator
CELLS = [
    ("nfet_f3",             mos.build,              dict(kind="nfet", w=2, l=1, fingers=3),                        "device core"),
    ("pfet_f4",             mos.build,              dict(kind="pfet", w=4, l=0.5, fingers=4),                      "device core"),
    ("pfet_f1_bare",        mos.build,              dict(kind="pfet", w=0.42, l=0.5, fingers=1, dummies=False),    "device core, no dummies"),
    ("diffpair",            diffpair.build,         dict(w=10, l=4, fingers=4),                                    "EA input pair"),
    ("diffpair_w5l1",       diffpair.build,         dict(w=5, l=1, fingers=8),                                     "second size"),
    ("diffpair_min",        diffpair.build,         dict(w=0.42, l=0.5, fingers=4),                                "smallest size"),
    ("diffpair_p",          diffpair.build,         dict(kind="pfet", w=4, l=1, fingers=4),                        "PMOS pair"),
    ("mirror_n8",           mirror.build,           dict(kind="nfet", w=4, l=4, ratio=8),                          "CA output mirror 1:K"),
    ("mirror_p1",           mirror.build,           dict(kind="pfet", w=4, l=4, ratio=1),                          "CA fold and EA load"),
    ("mirror_n3",           mirror.build,           dict(kind="nfet", w=2, l=1, ratio=3),                          "second size"),
    ("mirror_p2",           mirror.build,           dict(kind="pfet", w=6, l=0.5, ratio=2),                        "second size"),
    ("mirror_p5_min",       mirror.build,           dict(kind="pfet", w=0.42, l=0.5, ratio=5),                     "smallest size"),
    ("passarray",           passarray.build,        dict(w=10, fingers=300, rows=6, current=0.025),                "pass device"),
    ("passarray_w5f24",     passarray.build,        dict(w=5, fingers=24, rows=2, current=0.002),                  "second size"),
    ("mimarray_cc",         mimarray.build_design,  dict(key="cc"),                                                "Cc"),
    ("mimarray_cm",         mimarray.build_design,  dict(key="cm"),                                                "Cm"),
    ("mimarray_2x3_dummy",  mimarray.build,         dict(rows=2, cols=3, w=5, l=5, dummies=True),                  "second size, dummy ring"),
    ("divider",             divider.build,          dict(ratio="2/3", w=2.85, l=55.81, m=3),                       "feedback divider"),
    ("divider_1_2",         divider.build,          dict(ratio="1/2", w=1.41, l=6.735, m=2),                       "second ratio"),
    ("ptap_ring",           ptap_ring.build,        dict(width=10, height=10),                                     "ring alone"),
    ("ptap_ring_4x2",       ptap_ring.build,        dict(width=4, height=2),                                       "second size"),
    ("nwell_ring",          nwell_ring.build,       dict(width=10, height=10),                                     "ring alone"),
    ("nwell_ring_4x2",      nwell_ring.build,       dict(width=4, height=2),                                       "second size"),
]

RINGS = [name for name, builder, _, _ in CELLS if builder in (ptap_ring.build, nwell_ring.build)]
# cells with no transistor, which the guard-ring script has nothing to judge in
PASSIVE = [name for name, builder, _, _ in CELLS if builder in (mimarray.build, mimarray.build_design, divider.build)]


def names():
    return [name for name, _, _, _ in CELLS]


def build_all(out, design, source):
    """Build every cell, then install them all in out, or leave out as it was.

    design is the design-point table (read from source) that sets the Cc and
    Cm arrays.

    The cells are built into a staging folder inside out first, so a failed
    build or a failed install never leaves new cells mixed with old ones.
    """
    if not isinstance(out, str) or not out:
        raise WriteError(f"output folder must be a path, got {out!r}")
    make_folder(out)
    try:
        staging = tempfile.mkdtemp(prefix=".staging-", dir=out)
    except OSError as error:
        raise WriteError(f"cannot write into output folder {out}: {error.strerror or error}") from error
    try:
        moves = []
        paths = []
        for name, builder, arguments, _ in CELLS:
            if builder is mimarray.build_design:
                arguments = dict(arguments, table=design, source=source)
            for new in builder(staging, name, **arguments):
                moves.append((new, os.path.join(out, os.path.relpath(new, staging))))
            paths.append(tuple(target for _, target in moves[-2:]))
        install(moves)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return paths
