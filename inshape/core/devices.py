# =============================================================================
# devices.py : 5 V MOS finger rows with tracks and ring
# =============================================================================

from dataclasses import dataclass, field

from inshape.core import guard
from inshape.core.draw import Canvas, cut_array, cuts, snap_down
from inshape.core.rules import GRID_NM, RuleError, nm, nm2, snap_up, to_nm

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# met2 track wide enough for m2.5 on both sides of a via
TRACK_WIDTH = nm("via.1a_a") + 2 * nm("m2.5")
# drawing choices above m2.2, m1.2 and diff/tap.15b
TRACK_GAP = 200
TRACK_CLEARANCE = 300
RING_CLEARANCE = 380
RING_TRACK_GAP = 300

# ngspice finds a 5 V model up to L = 20 um and no further (20.2 um fails,
# tried with the kit's tt section). W is held to 100 um, the widest finger
# the library draws.
MAX_WIDTH = 100_000
MAX_LENGTH = 20_000
MAX_FINGERS = 1000


class DeviceError(ValueError):
    pass


def check_device(kind):
    if kind not in MODELS:
        raise DeviceError(f"unknown device {kind!r}, expected one of {sorted(MODELS)}")
    return MODELS[kind]


def check_size(w, l, fingers, count="fingers"):
    """Finger width, length and count as nanometres and a count, or a clear error.

    count names the argument or expression that gave the finger count.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"{count} must be a whole number, got {fingers!r}")
    if fingers < 1:
        raise DeviceError(f"{count} = {fingers} must be at least 1")
    if fingers > MAX_FINGERS:
        raise DeviceError(f"{count} = {fingers} is over the limit of {MAX_FINGERS} fingers")
    try:
        width = to_nm(w, "w")
        length = to_nm(l, "l")
    except RuleError as error:
        raise DeviceError(str(error)) from None
    if width < nm("diff/tap.2"):
        raise DeviceError(f"w = {w} um is under the {nm('diff/tap.2') / 1000} um of rule diff/tap.2")
    if length < nm("poly.13"):
        raise DeviceError(f"l = {l} um is under the {nm('poly.13') / 1000} um of rule poly.13")
    if width > MAX_WIDTH:
        raise DeviceError(f"w = {w} um is over the {MAX_WIDTH // 1000} um widest finger")
    if length > MAX_LENGTH:
        raise DeviceError(f"l = {l} um is over the {MAX_LENGTH // 1000} um longest gate that the kit's 5 V models cover")
    return width, length


@dataclass
class Finger:
    gate: str
    left: str
    right: str


@dataclass
class Row:
    """A diffusion strip of fingers; regions[i] and regions[i + 1] flank finger i."""
    kind: str
    width: int
    length: int
    gates: list
    regions: list
    source: str = ""
    body: str = ""
    fingers: list = field(default_factory=list)

    def __post_init__(self):
        check_device(self.kind)
        if len(self.regions) != len(self.gates) + 1:
            raise DeviceError("a row needs one more region than gates")
        self.fingers = [Finger(gate, self.regions[i], self.regions[i + 1])
                        for i, gate in enumerate(self.gates)]


def pad_grow(length):
    """li grown past the gate licons, enough for li.5 and the li.6 area."""
    licon = nm("licon.3")
    span = cuts(0, length, licon, nm("licon.2"), nm("licon.8a"))
    width = span[-1] + licon - span[0]
    height = max(licon + 2 * nm("li.5"), -(-nm2("li.6") // width) + GRID_NM)
    return snap_up(-(-(height - licon) // 2))


def sd_width():
    """Width of a source or drain region with one contact column."""
    return nm("licon.3") + 2 * nm("licon.5c")


def draw_array(name, row, track_order, labels=None):
    """Draw a row, its met2 tracks below, its ring, and return the canvas.

    Every region and gate is brought down on met1 through the whole track
    stack and drops a via on each track of its own net. A net may appear
    more than once in track_order. A pair needs an order that reads the same
    from both ends once its halves are swapped, with the body at both ends,
    so that each half has the same neighbours as its partner.
    """
    check_device(row.kind)
    canvas = Canvas(name)
    sd = sd_width()
    width = row.width
    length = row.length
    pitch = sd + length

    region_x = [i * pitch for i in range(len(row.regions))]
    gate_x = [x + sd for x in region_x[:-1]]
    diff = (0, 0, region_x[-1] + sd, width)

    # diffusion and implants
    canvas.box("diff", diff)
    sdm = nm("cif.sdm")
    canvas.box("nsdm" if row.kind == "nfet" else "psdm", diff, sdm)
    if row.kind == "nfet":
        canvas.box("hvntm", diff, nm("cif.hvntm"))

    # gates with their contacts below the diffusion
    licon = nm("licon.3")
    to_diff = nm("licon.14") if row.kind == "nfet" else nm("licon.9 + psdm.5a")
    contact_top = -to_diff
    contact_bottom = contact_top - licon
    poly_bottom = contact_bottom - nm("licon.8a")
    poly_top = width + nm("poly.8")
    li_grow = pad_grow(length)
    gate_li_bottom = contact_bottom - li_grow
    metal_grow = nm("m1.5")
    verticals = []
    for finger, x in zip(row.fingers, gate_x):
        canvas.rect("poly", x, poly_bottom, x + length, poly_top)
        placed = cut_array(canvas, "licon", (x, contact_bottom, x + length, contact_top),
                           "licon.3", "licon.2", nm("licon.8a"), 0)
        left = placed[0][0]
        right = placed[-1][2]
        canvas.rect("li", left, contact_bottom - li_grow, right, contact_top + li_grow)
        centre = x + snap_down(length // 2)
        mcon = nm("ct.1_a")
        mcon_x = centre - mcon // 2
        mcon_y = (contact_bottom + contact_top) // 2 - mcon // 2
        mcon_y = snap_down(mcon_y)
        canvas.rect("mcon", mcon_x, mcon_y, mcon_x + mcon, mcon_y + mcon)
        verticals.append((finger.gate, centre, mcon_y + mcon + metal_grow))

    npc = nm("cif.npc")
    canvas.rect("npc", gate_x[0] - npc, contact_bottom - npc,
                gate_x[-1] + length + npc, contact_top + npc)

    # source and drain contacts
    for net, x in zip(row.regions, region_x):
        placed = cut_array(canvas, "licon", (x, 0, x + sd, width),
                           "licon.3", "licon.2", nm("licon.5c"), nm("licon.5c"))
        li_bottom = placed[0][1] - nm("li.5")
        li_top = placed[-1][3] + nm("li.5")
        canvas.rect("li", x + nm("licon.5c"), li_bottom, x + sd - nm("licon.5c"), li_top)
        mcon = nm("ct.1_a")
        mcon_x = x + (sd - mcon) // 2
        tops = []
        for y in cuts(li_bottom, li_top, mcon, nm("ct.2"), 0):
            canvas.rect("mcon", mcon_x, y, mcon_x + mcon, y + mcon)
            tops.append(y + mcon)
        verticals.append((net, x + sd // 2, max(tops) + metal_grow))

    # met2 tracks below the gate contacts, one for each entry of the order
    stack_top = min(poly_bottom, gate_li_bottom) - TRACK_CLEARANCE
    tracks = []
    for i, net in enumerate(track_order):
        top = stack_top - i * (TRACK_WIDTH + TRACK_GAP)
        tracks.append((net, top - TRACK_WIDTH, top))
    stack_bottom = stack_top - len(track_order) * (TRACK_WIDTH + TRACK_GAP) + TRACK_GAP
    missing = sorted({net for net, _, _ in verticals} - set(track_order))
    if missing:
        raise DeviceError(f"{name}: no track for net(s) {', '.join(missing)}")

    # met1 verticals, with a via pad on each track of their own net
    strip = nm("ct.1_a") + 2 * nm("791_m1.4")
    via = nm("via.1a_a")
    pad_x = via // 2 + nm("via.4a")
    pad_y = via // 2 + nm("via.5a")
    landings = [[] for _ in tracks]
    for net, x, top in verticals:
        canvas.rect("met1", x - strip // 2, stack_bottom, x + strip // 2, top)
        for (owner, low, high), points in zip(tracks, landings):
            if owner != net:
                continue
            centre = snap_down((low + high) // 2)
            canvas.rect("via1", x - via // 2, centre - via // 2, x + via // 2, centre + via // 2)
            canvas.rect("met1", x - pad_x, centre - pad_y, x + pad_x, centre + pad_y)
            points.append((x, centre))

    # pads on one track closer than met1 spacing are joined
    for points in landings:
        points.sort()
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xb - xa - 2 * pad_x < nm("m1.2"):
                canvas.rect("met1", xa, ya - pad_y, xb, ya + pad_y)

    # thick-oxide marker and well of the row itself, so it stays a 5 V device without its ring
    row_box = (diff[0], poly_bottom, diff[2], poly_top)
    canvas.box("hvi", row_box, nm("cif.hvi"))
    if row.kind == "pfet":
        canvas.box("nwell", row_box, nm("diff/tap.17"))

    # ring around the row and the tracks
    clearance = RING_CLEARANCE
    inner = (diff[0] - clearance, stack_bottom - RING_TRACK_GAP,
             diff[2] + clearance, max(poly_top, width) + clearance)
    ring_kind = "ptap" if row.kind == "nfet" else "ntap"
    outer = guard.draw_ring(canvas, inner, ring_kind, row.body, label=False)

    # tracks, the body track reaching the ring on both sides
    m2_pad = via // 2 + nm("m2.5")
    for (net, low, high), points in zip(tracks, landings):
        xs = [x for x, _ in points]
        if net == row.body:
            left = outer[0] + guard.TAP_WIDTH // 2
            right = outer[2] - guard.TAP_WIDTH // 2
            for x in (left, right):
                centre = snap_down((low + high) // 2)
                canvas.rect("via1", x - via // 2, centre - via // 2, x + via // 2, centre + via // 2)
            canvas.rect("met2", left - m2_pad, low, right + m2_pad, high)
        else:
            left = min(region_x[0] + sd // 2, min(xs)) - m2_pad
            right = max(region_x[-1] + sd // 2, max(xs)) + m2_pad
            canvas.rect("met2", left, low, right, high)

    # port labels, on the first track of each net
    labels = labels or {}
    labelled = set()
    for net, low, high in tracks:
        if net in labelled:
            continue
        labelled.add(net)
        text = labels.get(net, net)
        canvas.label("met2.label", text, region_x[0] + sd // 2, (low + high) // 2)
    canvas.label("met1.label", labels.get(row.body, row.body), outer[0] + guard.TAP_WIDTH // 2,
                 (outer[1] + outer[3]) // 2)

    canvas.merge()
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect("boundary", x1, y1, x2, y2)
    return canvas


def spice_devices(row, prefix="M"):
    """SPICE instance lines, one for each finger, repeated rather than multiplied."""
    model = MODELS[row.kind]
    w = _um(row.width)
    l = _um(row.length)
    shares = junctions(row)
    lines = []
    for i, finger in enumerate(row.fingers, start=1):
        drain, source = finger.left, finger.right
        (drain_area, drain_perimeter), (source_area, source_perimeter) = shares[i - 1]
        if source != row.source and drain == row.source:
            drain, source = source, drain
            drain_area, source_area = source_area, drain_area
            drain_perimeter, source_perimeter = source_perimeter, drain_perimeter
        lines.append(f"X{prefix}{i} {drain} {finger.gate} {source} {row.body} {model} w={w} l={l} "
                     f"ad={_um2(drain_area)} as={_um2(source_area)} "
                     f"pd={_um(drain_perimeter)} ps={_um(source_perimeter)}")
    return lines


def junctions(row):
    """Area (nm2) and perimeter (nm) of each finger's left and right region.

    A region shared by two fingers is split evenly between them. The
    perimeter includes the gate edges, as the kit's models expect (permod = 1).
    """
    region_area = sd_width() * row.width
    region_perimeter = 2 * (sd_width() + row.width)
    count = len(row.fingers)
    shares = []
    for i in range(count):
        sides = []
        for region in (i, i + 1):
            users = (region > 0) + (region < count)
            sides.append((region_area / users, region_perimeter / users))
        shares.append(tuple(sides))
    return shares


def _um(value):
    text = f"{value / 1000:.4f}".rstrip("0").rstrip(".")
    return text


def _um2(value):
    return f"{value / 1e6:.6f}".rstrip("0").rstrip(".")


def palindrome(counts):
    """Common-centroid order of pair labels: a palindrome with each label spread.

    At most one label may have an odd count, and it takes the centre.
    """
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DeviceError("no common-centroid row for pair counts "
                          + ", ".join(f"{label} = {counts[label]}" for label in counts)
                          + ": at most one may be odd")
    halves = {label: count // 2 for label, count in counts.items()}
    total = sum(halves.values())
    half = []
    placed = {label: 0 for label in counts}
    for step in range(total):
        # the label furthest behind its even share goes next
        label = max(counts, key=lambda name: (
            (step + 1) * halves[name] / total - placed[name] if halves[name] else -1,
            -list(counts).index(name)))
        half.append(label)
        placed[label] += 1
    middle = odd[:1]
    return half + middle + half[::-1]


def pair_row(kind, width, length, pairs, source, body, gate_of, drain_of):
    """Row of two-finger pairs that share a drain, with a dummy finger at each end."""
    regions = [source, source]
    gates = [body]
    for label in pairs:
        gates += [gate_of[label], gate_of[label]]
        regions += [drain_of[label], source]
    gates.append(body)
    regions.append(source)
    return Row(kind, width, length, gates, regions, source=source, body=body)
