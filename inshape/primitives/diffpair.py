# =============================================================================
# diffpair.py : common-centroid 5 V differential pair
# =============================================================================

from inshape.core.devices import DeviceError, check_device, check_size, draw_array, palindrome, pair_row, spice_devices
from inshape.core.spice import subcircuit, write_cell

PORTS = ["D1", "D2", "G1", "G2", "S", "B"]
# The stack reads the same from both ends with the halves swapped, so each
# half has its partner's neighbours. S lies between each drain and gate to
# keep met2 coupling off the drain-gate capacitance.
TRACKS = ["B", "D1", "S", "G1", "G2", "S", "D2", "B"]


def row(w, l, fingers, kind="nfet"):
    check_device(kind)
    width, length = check_size(w, l, fingers)
    if fingers % 4:
        raise DeviceError(f"fingers = {fingers} a side must be a multiple of 4 for a common-centroid row")
    pairs = palindrome({"A": fingers // 2, "B": fingers // 2})
    return pair_row(kind, width, length, pairs, "S", "B",
                    gate_of={"A": "G1", "B": "G2"}, drain_of={"A": "D1", "B": "D2"})


def build(out, name="diffpair", w=10, l=4, fingers=4, kind="nfet"):
    """Write name.gds and name.spice into out and return their paths."""
    devices = row(w, l, fingers, kind)
    canvas = draw_array(name, devices, TRACKS)
    netlist = subcircuit(name, PORTS, spice_devices(devices),
                         f"{kind} differential pair, {fingers} fingers of {w} um by {l} um a side, dummies at both ends")
    return write_cell(out, name, canvas, netlist)
