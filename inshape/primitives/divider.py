# =============================================================================
# divider.py : common-centroid poly-resistor divider
# =============================================================================

import math
import os
import re
import statistics
from fractions import Fraction

from inshape.core import figures, guard, magicext, ngspice
from inshape.core.devices import RING_TRACK_GAP, TRACK_GAP, TRACK_WIDTH, DeviceError, palindrome
from inshape.core.draw import Canvas, cut_array, cuts, snap_down
from inshape.core.rules import RuleError, nm, to_nm
from inshape.core.spice import subcircuit, write_cell

PORTS = ["TOP", "MID", "BOT", "B"]
MODEL = "sky130_fd_pr__res_xhigh_po"

# widths (nm) that Magic extracts as a named device, with the model's suffix
WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}

# Magic's body is the poly.res marker less cif.xpc at each end, and its
# uhrpoly width rule of 0.35 um (the narrowest width) holds along the body too.
MIN_LENGTH = min(WIDTHS) + 2 * nm("cif.xpc")
MAX_LENGTH = 1_000_000
MAX_UNITS = 200

FRACTION = re.compile(r"\s*(\d+)\s*/\s*(\d+)\s*")


class DividerError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

def check_ratio(ratio):
    """VMID/VTOP as a Fraction, from a Fraction or a string such as '2/3'."""
    if isinstance(ratio, Fraction):
        value = ratio
    elif isinstance(ratio, str) and FRACTION.fullmatch(ratio):
        numerator, denominator = (int(part) for part in FRACTION.fullmatch(ratio).groups())
        if denominator == 0:
            raise DividerError(f"ratio = {ratio!r} has a zero denominator")
        value = Fraction(numerator, denominator)
    else:
        raise DividerError(f"ratio = {ratio!r} must be a fraction VMID/VTOP such as '2/3'")
    if not 0 < value < 1:
        raise DividerError(f"ratio = {ratio} must lie strictly between 0 and 1")
    return value


def check_size(w, l):
    try:
        width = to_nm(w, "w")
        length = to_nm(l, "l")
    except RuleError as error:
        raise DividerError(str(error)) from None
    if width not in WIDTHS:
        allowed = ", ".join(f"{value / 1000:g}" for value in WIDTHS)
        raise DividerError(f"w = {w} um is not one of the widths that Magic extracts as a named "
                           f"res_xhigh_po device ({allowed} um)")
    if length < MIN_LENGTH:
        raise DividerError(f"l = {l} um is under the {MIN_LENGTH / 1000} um that leaves Magic a "
                           f"body of {min(WIDTHS) / 1000} um")
    if length > MAX_LENGTH:
        raise DividerError(f"l = {l} um is over the limit of {MAX_LENGTH // 1000} um")
    return width, length


def plan(ratio, m):
    """Leg of each unit from the left: D for a dummy, L for the lower leg, U for the upper."""
    value = check_ratio(ratio)
    if isinstance(m, bool) or not isinstance(m, int) or m < 1:
        raise DividerError(f"m = {m!r} must be a whole number of at least 1")
    lower = value.numerator * m
    upper = (value.denominator - value.numerator) * m
    if lower + upper > MAX_UNITS:
        raise DividerError(f"ratio = {value} with m = {m} needs {lower + upper} units, "
                           f"over the limit of {MAX_UNITS}")
    try:
        order = palindrome({"L": lower, "U": upper})
    except DeviceError as error:
        raise DividerError(f"ratio = {value} with m = {m}: {error}") from None
    return ["D"] + order + ["D"]


def ends(labels):
    """Net at the bottom and at the top of each unit.

    Each leg is a series chain in the order of its units from the left, so
    the joints alternate between the top and the bottom of the row. The upper
    leg starts on the side where the lower leg ended, which keeps MID on one
    side.
    """
    nets = [("B", "B")] * len(labels)
    side = 0
    for leg, start, end in (("L", "BOT", "MID"), ("U", "MID", "TOP")):
        places = [i for i, label in enumerate(labels) if label == leg]
        previous = start
        for k, place in enumerate(places, start=1):
            following = end if k == len(places) else f"{leg}{k}"
            pair = [following, following]
            pair[side] = previous
            nets[place] = tuple(pair)
            previous = following
            side = 1 - side
    return nets


# -----------------------------------------------------------------------------
# Model equations at tt
# -----------------------------------------------------------------------------
# From sky130_fd_pr__res_xhigh_po in models_resistors.spice, with sw_polycd
# = 0 and rs = 2000 ohm per square at tt. l is the drawn poly.res length.

SHEET = 2000.0
HEAD_OHM_UM = 188.2


def unit_resistance(w, l):
    """One unit in ohms at tt, w and l in um."""
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 2 * HEAD_OHM_UM / (weff + 1.41) + SHEET * (l - 0.0592) / weff


def length_for(w, ohms):
    """Unit length in um, on the 5 nm grid, that gives ohms at tt."""
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    length = (ohms - 2 * HEAD_OHM_UM / (weff + 1.41)) * weff / SHEET + 0.0592
    return round(length * 200) / 200


# One unit's body has sigma(dR/R) = 4.64 % / sqrt(w l) from
# sw_mm_sky130_fd_pr__res_xhigh_po, and for b = RL / (RL + RU) with nL and nU
# units, sigma(b) / b = (1 - b) sigma(dR/R) sqrt(1 / nL + 1 / nU). The
# regulator's divider (2.85 um by 55.81 um, 3 units over 6) gives 0.368 % a
# unit and 0.0867 % for b, which is 1.56 mV of sigma at VOUT = 1.8 V against
# the divider's 3 mV share of the output budget. The heads add under 0.01 %.

def mismatch_sigma(w, l, ratio, m):
    """Hand value of sigma(b) / b, from the body mismatch alone."""
    value = check_ratio(ratio)
    lower = value.numerator * m
    upper = (value.denominator - value.numerator) * m
    unit = 0.0464 / math.sqrt(w * l)
    return (1 - value) * unit * math.sqrt(1 / lower + 1 / upper)


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def draw(name, labels, nets, width, length):
    canvas = Canvas(name)
    pitch = width + nm("poly.9")
    contact = nm("cif.xpc")
    head = nm("licon.1c + li.5") - contact
    xs = [i * pitch for i in range(len(labels))]
    array = (0, -head, xs[-1] + width, length + head)

    # bodies, heads and implants
    for x in xs:
        canvas.rect("poly", x, -head, x + width, length + head)
        canvas.rect("poly.res", x, 0, x + width, length)
    canvas.box("urpm", array, nm("cif.urpm"))
    canvas.box("npc", array, nm("cif.npc.res"))

    # head contacts: li over the whole head, slots along it, mcon and met1 pads
    border = nm("li.5")
    inset = border - nm("m1.5")
    pads = []
    for x in xs:
        pair = []
        for low, high in ((-head, contact), (length - contact, length + head)):
            canvas.rect("li", x, low, x + width, high)
            slot = nm("cif.slot")
            for left in cuts(x, x + width, slot, nm("cif.slot.space"), border):
                canvas.rect("licon", left, low + border, left + slot, high - border)
            cut_array(canvas, "mcon", (x, low, x + width, high), "ct.1_a", "ct.2", border, border)
            pair.append(canvas.rect("met1", x + inset, low + inset, x + width - inset, high - inset))
        pads.append(pair)

    # met2 tracks: one for each net on each side, starting over the heads
    step = TRACK_WIDTH + TRACK_GAP
    sides = [[], []]
    for label, pair in zip(labels, nets):
        if label == "D":
            continue
        for side, net in enumerate(pair):
            if net not in sides[side]:
                sides[side].append(net)
    sides = [sorted(side, key=track_key) for side in sides]
    tracks = []
    for j, net in enumerate(sides[0]):
        tracks.append((0, net, -j * step - TRACK_WIDTH, -j * step))
    for j, net in enumerate(sides[1]):
        tracks.append((1, net, length + j * step, length + j * step + TRACK_WIDTH))
    band = (-len(sides[0]) * step + TRACK_GAP, length + len(sides[1]) * step - TRACK_GAP)

    # met1 strips from each head through its band, a via on each track of its own net
    via = nm("via.1a_a")
    pad_x = via // 2 + nm("via.4a")
    pad_y = via // 2 + nm("via.5a")
    # the strip is as wide as a via pad, so a pad next to the head leaves no notch
    strip = 2 * pad_x
    landings = {(side, net): [] for side, net, _, _ in tracks}
    for label, x, pair, (low_pad, high_pad) in zip(labels, xs, nets, pads):
        if label == "D":
            continue
        centre = x + snap_down(width // 2)
        canvas.rect("met1", centre - strip // 2, min(band[0], low_pad[1]), centre + strip // 2, low_pad[3])
        canvas.rect("met1", centre - strip // 2, high_pad[1], centre + strip // 2, max(band[1], high_pad[3]))
        for side, net, low, high in tracks:
            if pair[side] != net:
                continue
            middle = snap_down((low + high) // 2)
            canvas.rect("via1", centre - via // 2, middle - via // 2, centre + via // 2, middle + via // 2)
            canvas.rect("met1", centre - pad_x, middle - pad_y, centre + pad_x, middle + pad_y)
            landings[(side, net)].append(centre)

    # ring, clear of the poly by poly.9 and of the strips by the track gap
    inner = (-nm("poly.9"), min(-head - nm("poly.9"), band[0] - RING_TRACK_GAP),
             array[2] + nm("poly.9"), max(length + head + nm("poly.9"), band[1] + RING_TRACK_GAP))
    outer = guard.draw_ring(canvas, inner, "ptap", "B")

    # one psdm over the ring and the row, since the gap between them is under psdm.1
    canvas.box("psdm", outer, nm("cif.sdm"))

    # dummies: both heads strapped to the ring's met1
    ring_metal = guard.TAP_WIDTH // 2 - guard.METAL_WIDTH // 2
    for index, edge in ((0, outer[0] + ring_metal), (len(xs) - 1, outer[2] - ring_metal)):
        for pad in pads[index]:
            canvas.rect("met1", edge, pad[1], pad[0] if index else pad[2], pad[3])

    # tracks as long as their vias, and port labels
    m2_pad = via // 2 + nm("m2.5")
    labelled = set()
    for side, net, low, high in tracks:
        points = landings[(side, net)]
        canvas.rect("met2", min(points) - m2_pad, low, max(points) + m2_pad, high)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            canvas.label("met2.label", net, min(points), (low + high) // 2)

    canvas.merge()
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect("boundary", x1, y1, x2, y2)
    return canvas


def track_key(net):
    """Port tracks first, then the joints of each leg in chain order."""
    if net in PORTS:
        return (0, PORTS.index(net), 0)
    return (1, net[0], int(net[1:]))


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def spice_units(labels, nets, width, length):
    """One line for each unit, dummies included, with the drawn poly.res length.

    Magic reports l as its body plus 0.16 um, which is the drawn marker, and
    signoff's lvs drops a dummy shorted to B on either side.
    """
    model = f"{MODEL}_{WIDTHS[width]}"
    l = f"{length / 1000:.3f}".rstrip("0").rstrip(".")
    lines = []
    dummies = 0
    for label, (bottom, top) in zip(labels, nets):
        if label == "D":
            dummies += 1
            name = f"XD{dummies}"
        else:
            name = f"XR{len(lines) - dummies + 1}"
        lines.append(f"{name} {bottom} {top} B {model} l={l}")
    return lines


def build(out, name="divider", ratio="2/3", w=2.85, l=55.81, m=3):
    """Write name.gds and name.spice into out and return their paths.

    For ratio = p/q in lowest terms, the lower leg (BOT to MID) has p * m
    units and the upper leg (MID to TOP) has (q - p) * m units.
    """
    value = check_ratio(ratio)
    width, length = check_size(w, l)
    labels = plan(value, m)
    nets = ends(labels)
    canvas = draw(name, labels, nets, width, length)
    count = len(labels) - 2
    netlist = subcircuit(name, PORTS, spice_units(labels, nets, width, length),
                         f"res_xhigh_po divider {value}, {count} units of {w} um by {l} um, "
                         f"dummies at both ends")
    return write_cell(out, name, canvas, netlist)


# -----------------------------------------------------------------------------
# Extraction and simulation checks
# -----------------------------------------------------------------------------

SAMPLES = 40
VTOP = 1.8
SIMULATION_LIMIT = 300

CheckError = ngspice.SimulationError


def extracted(gds, cell, folder):
    """Magic's netlist of the cell as a subcircuit with its ports in PORTS order.

    ext2spice writes the top cell without ports, so the labelled nets are
    made the ports here, and a net that is missing stops the check.
    """
    try:
        path = magicext.run(gds, cell, folder)
    except magicext.ExtractError as error:
        raise CheckError(str(error)) from None
    body = []
    with open(path) as stream:
        for line in stream:
            text = line.strip()
            if text.startswith(("X", "+")):
                body.append(text)
    if not any(text.startswith("X") for text in body):
        raise CheckError(f"{path}: Magic extracted no device from {cell}")
    nets = {word for text in body for word in text.split()[1:]}
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise CheckError(f"{path}: port(s) {', '.join(missing)} not found in the extraction")
    return [f".subckt {cell} {' '.join(PORTS)}"] + body + [f".ends {cell}"]


def testbench(cell, subckt, section, copies, seed=None):
    """copies of the divider across one VTOP source, each MID on a node of its own."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(library):
        raise CheckError(f"{library}: no such file in the kit")
    lines = [f"* {cell} divider at {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".lib {library} {section}"] + subckt + [f"V1 top 0 {VTOP}"]
    lines += [f"X{k} top mid{k} 0 0 {cell}" for k in range(1, copies + 1)]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"print v(mid{k})" for k in range(1, copies + 1)]
    lines += ["print i(v1)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, limit=SIMULATION_LIMIT):
    """Run ngspice on one deck in folder, on one thread, and return its output."""
    return ngspice.run(folder, deck, limit)


def read_samples(output, count, source="divider testbench output"):
    """MID voltages of copies 1 to count and the source current, from ngspice's output.

    Every figure line must be one of these, so a deck with more copies than
    count is refused too.
    """
    names = [f"v(mid{k})" for k in range(1, count + 1)]
    found = figures.read(output, names + ["i(v1)"], source, only=True)
    return [found[name] for name in names], found["i(v1)"]


def ratio_at_tt(gds, cell, folder):
    """VMID/VTOP and the total resistance in ohms of the extracted divider at tt."""
    subckt = extracted(gds, cell, os.path.join(folder, "extract"))
    run = os.path.join(folder, "tt")
    output = simulate(run, testbench(cell, subckt, "tt", 1))
    (mid,), current = read_samples(output, 1, f"ngspice output of {run}/run.sp")
    if current >= 0:
        raise CheckError(f"source current {current} A does not flow into the divider")
    return mid / VTOP, -VTOP / current


def mismatch_samples(gds, cell, folder, seed):
    """VMID/VTOP of SAMPLES mismatch draws of the extracted divider at tt_mm."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise CheckError(f"seed = {seed!r} must be a whole number of at least 1")
    subckt = extracted(gds, cell, os.path.join(folder, "extract"))
    run = os.path.join(folder, f"seed{seed}")
    output = simulate(run, testbench(cell, subckt, "tt_mm", SAMPLES, seed))
    mids, _ = read_samples(output, SAMPLES, f"ngspice output of {run}/run.sp")
    return [mid / VTOP for mid in mids]


def relative_sigma(ratios):
    """sigma(b) / b of exactly SAMPLES ratios."""
    if len(ratios) != SAMPLES:
        raise CheckError(f"{len(ratios)} samples where {SAMPLES} are needed")
    return statistics.stdev(ratios) / statistics.mean(ratios)
