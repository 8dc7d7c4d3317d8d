# =============================================================================
# mirror.py : ratioed 5 V current mirror
# =============================================================================

from inshape.core.devices import DeviceError, check_device, check_size, draw_array, palindrome, pair_row, spice_devices
from inshape.core.spice import subcircuit, write_cell

PORTS = ["IN", "OUT", "S", "B"]
# IN lies next to the gate row, which is all IN, and S and B keep OUT away from it
TRACKS = ["IN", "S", "B", "OUT"]


def default_units(ratio):
    """Input fingers: one pair for an even ratio, two pairs for an odd one."""
    return 2 if ratio % 2 == 0 else 4


def row(kind, w, l, ratio, units=None):
    check_device(kind)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise DeviceError(f"ratio = {ratio!r} must be a whole number of at least 1")
    units = default_units(ratio) if units is None else units
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise DeviceError(f"units = {units!r} must be an even whole number of at least 2")
    if ratio % 2 and units % 4:
        raise DeviceError(f"ratio = {ratio} with units = {units} has no common-centroid row: "
                          f"an odd ratio needs units that are a multiple of 4 (4, 8, 12, ...)")
    width, length = check_size(w, l, units * (ratio + 1), count="units * (ratio + 1)")
    pairs = palindrome({"O": ratio * units // 2, "I": units // 2})
    return pair_row(kind, width, length, pairs, "S", "B",
                    gate_of={"I": "IN", "O": "IN"}, drain_of={"I": "IN", "O": "OUT"})


def build(out, name="mirror", kind="nfet", w=4, l=4, ratio=8, units=None):
    """Write name.gds and name.spice into out and return their paths."""
    devices = row(kind, w, l, ratio, units)
    canvas = draw_array(name, devices, TRACKS)
    count = sum(1 for finger in devices.fingers if finger.gate == "IN" and "IN" in (finger.left, finger.right))
    netlist = subcircuit(name, PORTS, spice_devices(devices),
                         f"{kind} mirror 1:{ratio}, {count} units of {w} um by {l} um, dummies at both ends")
    return write_cell(out, name, canvas, netlist)
