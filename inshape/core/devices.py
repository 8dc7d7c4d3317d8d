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


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# Array layout
# -----------------------------------------------------------------------------

@dataclass
class Frame:
    """Coordinates of a row that every drawing step reads."""
    width: int
    length: int
    sd: int
    region_x: list
    gate_x: list
    diff: tuple
    # gate contact strip below the diffusion
    contact_bottom: int
    contact_top: int
    poly_bottom: int
    poly_top: int
    li_grow: int

    @property
    def stack_top(self):
        return min(self.poly_bottom, self.contact_bottom - self.li_grow) - TRACK_CLEARANCE

    @property
    def first_centre(self):
        return self.region_x[0] + self.sd // 2

    @property
    def last_centre(self):
        return self.region_x[-1] + self.sd // 2


@dataclass
class Track:
    """One met2 track of the stack and the via pads that land on it."""
    net: str
    low: int
    high: int
    landings: list = field(default_factory=list)

    @property
    def centre(self):
        return snap_down((self.low + self.high) // 2)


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
    frame = row_frame(row)

    # fingers and regions
    draw_diffusion(canvas, row.kind, frame)
    verticals = draw_gates(canvas, row, frame)
    verticals += draw_regions(canvas, row, frame)

    # verticals down the track stack
    tracks, stack_bottom = stack_tracks(frame, track_order)
    check_tracks(name, verticals, track_order)
    draw_verticals(canvas, verticals, tracks, stack_bottom)
    join_pads(canvas, tracks)

    # well and ring
    draw_row_well(canvas, row.kind, frame)
    outer = draw_row_ring(canvas, row, frame, stack_bottom)

    # tracks and labels
    draw_tracks(canvas, row.body, frame, tracks, outer)
    draw_labels(canvas, row.body, frame, tracks, outer, labels or {})

    # boundary
    canvas.merge()
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect("boundary", x1, y1, x2, y2)
    return canvas


def row_frame(row):
    sd = sd_width()
    pitch = sd + row.length
    region_x = [i * pitch for i in range(len(row.regions))]
    to_diff = nm("licon.14") if row.kind == "nfet" else nm("licon.9 + psdm.5a")
    contact_bottom = -to_diff - nm("licon.3")
    return Frame(
        width=row.width,
        length=row.length,
        sd=sd,
        region_x=region_x,
        gate_x=[x + sd for x in region_x[:-1]],
        diff=(0, 0, region_x[-1] + sd, row.width),
        contact_bottom=contact_bottom,
        contact_top=-to_diff,
        poly_bottom=contact_bottom - nm("licon.8a"),
        poly_top=row.width + nm("poly.8"),
        li_grow=pad_grow(row.length),
    )


# -----------------------------------------------------------------------------
# Fingers and regions
# -----------------------------------------------------------------------------

def draw_diffusion(canvas, kind, frame):
    canvas.box("diff", frame.diff)
    canvas.box("nsdm" if kind == "nfet" else "psdm", frame.diff, nm("cif.sdm"))
    if kind == "nfet":
        canvas.box("hvntm", frame.diff, nm("cif.hvntm"))


def draw_gates(canvas, row, frame):
    """Poly fingers, their contacts below the diffusion and a vertical for each."""
    length = frame.length
    bottom, top = frame.contact_bottom, frame.contact_top
    mcon = nm("ct.1_a")
    verticals = []
    for finger, x in zip(row.fingers, frame.gate_x):
        canvas.rect("poly", x, frame.poly_bottom, x + length, frame.poly_top)
        placed = cut_array(canvas, "licon", (x, bottom, x + length, top),
                           "licon.3", "licon.2", nm("licon.8a"), 0)
        canvas.rect("li", placed[0][0], bottom - frame.li_grow, placed[-1][2], top + frame.li_grow)

        # one mcon at the middle of the gate
        centre = x + snap_down(length // 2)
        mcon_x = centre - mcon // 2
        mcon_y = snap_down((bottom + top) // 2 - mcon // 2)
        canvas.rect("mcon", mcon_x, mcon_y, mcon_x + mcon, mcon_y + mcon)
        verticals.append((finger.gate, centre, mcon_y + mcon + nm("m1.5")))

    npc = nm("cif.npc")
    canvas.rect("npc", frame.gate_x[0] - npc, bottom - npc,
                frame.gate_x[-1] + length + npc, top + npc)
    return verticals


def draw_regions(canvas, row, frame):
    """Source and drain contacts and a vertical for each region."""
    sd = frame.sd
    margin = nm("licon.5c")
    mcon = nm("ct.1_a")
    verticals = []
    for net, x in zip(row.regions, frame.region_x):
        placed = cut_array(canvas, "licon", (x, 0, x + sd, frame.width),
                           "licon.3", "licon.2", margin, margin)
        li_bottom = placed[0][1] - nm("li.5")
        li_top = placed[-1][3] + nm("li.5")
        canvas.rect("li", x + margin, li_bottom, x + sd - margin, li_top)

        # mcon column along the li
        mcon_x = x + (sd - mcon) // 2
        tops = []
        for y in cuts(li_bottom, li_top, mcon, nm("ct.2"), 0):
            canvas.rect("mcon", mcon_x, y, mcon_x + mcon, y + mcon)
            tops.append(y + mcon)
        verticals.append((net, x + sd // 2, max(tops) + nm("m1.5")))
    return verticals


# -----------------------------------------------------------------------------
# Track stack
# -----------------------------------------------------------------------------

def stack_tracks(frame, track_order):
    """One met2 track for each entry of the order, below the gate contacts."""
    step = TRACK_WIDTH + TRACK_GAP
    tracks = []
    for i, net in enumerate(track_order):
        top = frame.stack_top - i * step
        tracks.append(Track(net, top - TRACK_WIDTH, top))
    stack_bottom = frame.stack_top - len(track_order) * step + TRACK_GAP
    return tracks, stack_bottom


def check_tracks(name, verticals, track_order):
    missing = sorted({net for net, _, _ in verticals} - set(track_order))
    if missing:
        raise DeviceError(f"{name}: no track for net(s) {', '.join(missing)}")


def draw_via(canvas, x, y):
    half = nm("via.1a_a") // 2
    canvas.rect("via1", x - half, y - half, x + half, y + half)


def pad_half():
    """Half width and half height of the met1 pad around a via."""
    via = nm("via.1a_a")
    return via // 2 + nm("via.4a"), via // 2 + nm("via.5a")


def draw_verticals(canvas, verticals, tracks, stack_bottom):
    """met1 verticals through the stack, with a via pad on each track of their own net."""
    strip = nm("ct.1_a") + 2 * nm("791_m1.4")
    pad_x, pad_y = pad_half()
    for net, x, top in verticals:
        canvas.rect("met1", x - strip // 2, stack_bottom, x + strip // 2, top)
        for track in tracks:
            if track.net != net:
                continue
            centre = track.centre
            draw_via(canvas, x, centre)
            canvas.rect("met1", x - pad_x, centre - pad_y, x + pad_x, centre + pad_y)
            track.landings.append((x, centre))


def join_pads(canvas, tracks):
    """Join the pads on a track that sit closer than the met1 spacing."""
    pad_x, pad_y = pad_half()
    for track in tracks:
        points = sorted(track.landings)
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xb - xa - 2 * pad_x < nm("m1.2"):
                canvas.rect("met1", xa, ya - pad_y, xb, ya + pad_y)


# -----------------------------------------------------------------------------
# Well, ring, tracks and labels
# -----------------------------------------------------------------------------

def draw_row_well(canvas, kind, frame):
    # The row carries its own marker and well, so it stays a 5 V device
    # without its ring.
    row_box = (frame.diff[0], frame.poly_bottom, frame.diff[2], frame.poly_top)
    canvas.box("hvi", row_box, nm("cif.hvi"))
    if kind == "pfet":
        canvas.box("nwell", row_box, nm("diff/tap.17"))


def draw_row_ring(canvas, row, frame, stack_bottom):
    """Draw the tap ring around the row and its tracks and return its outer box."""
    diff = frame.diff
    inner = (diff[0] - RING_CLEARANCE, stack_bottom - RING_TRACK_GAP,
             diff[2] + RING_CLEARANCE, max(frame.poly_top, frame.width) + RING_CLEARANCE)
    ring_kind = "ptap" if row.kind == "nfet" else "ntap"
    return guard.draw_ring(canvas, inner, ring_kind, row.body, label=False)


def draw_tracks(canvas, body, frame, tracks, outer):
    """met2 tracks over their pads, the body track out to the ring on both sides."""
    m2_pad = nm("via.1a_a") // 2 + nm("m2.5")
    for track in tracks:
        if track.net == body:
            left = outer[0] + guard.TAP_WIDTH // 2
            right = outer[2] - guard.TAP_WIDTH // 2
            for x in (left, right):
                draw_via(canvas, x, track.centre)
            canvas.rect("met2", left - m2_pad, track.low, right + m2_pad, track.high)
        else:
            xs = [x for x, _ in track.landings]
            left = min(frame.first_centre, min(xs)) - m2_pad
            right = max(frame.last_centre, max(xs)) + m2_pad
            canvas.rect("met2", left, track.low, right, track.high)


def draw_labels(canvas, body, frame, tracks, outer, labels):
    """Port labels on the first track of each net, and the body on the ring."""
    labelled = set()
    for track in tracks:
        if track.net in labelled:
            continue
        labelled.add(track.net)
        canvas.label("met2.label", labels.get(track.net, track.net),
                     frame.first_centre, (track.low + track.high) // 2)
    canvas.label("met1.label", labels.get(body, body), outer[0] + guard.TAP_WIDTH // 2,
                 (outer[1] + outer[3]) // 2)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# Common-centroid order
# -----------------------------------------------------------------------------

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
