# =============================================================================
# mos.py : one 5 V transistor of any finger count
# =============================================================================

from inshape.core.devices import DeviceError, Row, check_device, check_size, draw_array, spice_devices
from inshape.core.spice import subcircuit, write_cell

PORTS = ["D", "G", "S", "B"]


def row(kind, w, l, fingers, dummies=True):
    """Fingers alternate source and drain from the left; a dummy closes each end."""
    check_device(kind)
    width, length = check_size(w, l, fingers)
    if not isinstance(dummies, bool):
        raise DeviceError(f"dummies = {dummies!r} must be True or False")
    regions = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    gates = ["G"] * fingers
    if dummies:
        regions = [regions[0]] + regions + [regions[-1]]
        gates = ["B"] + gates + ["B"]
    return Row(kind, width, length, gates, regions, source="S", body="B")


def tracks(dummies=True):
    return ["D", "G", "S"] + (["B"] if dummies else [])


def build(out, name="mos", kind="nfet", w=4, l=0.5, fingers=2, dummies=True):
    """Write name.gds and name.spice into out and return their paths."""
    devices = row(kind, w, l, fingers, dummies)
    canvas = draw_array(name, devices, tracks(dummies))
    netlist = subcircuit(name, PORTS, spice_devices(devices),
                         f"{kind}, {fingers} finger{'s' if fingers != 1 else ''} of {w} um by {l} um"
                         + (", dummies at both ends" if dummies else ""))
    return write_cell(out, name, canvas, netlist)
