# =============================================================================
# passarray.py : interdigitated power PMOS array with straps
# =============================================================================

import math
from dataclasses import dataclass

from inshape.core import guard
from inshape.core.devices import DeviceError, Row, check_size, sd_width, spice_devices
from inshape.core.draw import Canvas, cut_array, cuts, snap_down
from inshape.core.rules import RuleError, current_limit, nm, snap_up, to_nm
from inshape.core.spice import subcircuit, write_cell

PORTS = ["D", "G", "S", "B"]
KIND = "pfet"
LENGTH_UM = 0.5

LENGTH         = nm("poly.13")
REGION         = sd_width()
PITCH          = REGION + LENGTH
# met1 over each region, widened until m1.2 to the next one
STRIP          = PITCH - nm("m1.2")
STRIP_LEFT     = REGION // 2 - STRIP // 2
TO_DIFF        = nm("licon.9 + psdm.5a")
LICON          = nm("licon.3")
POLY_HEAD      = TO_DIFF + LICON + nm("licon.8a")
TIER_GAP       = 2 * TO_DIFF + LICON
VIA_MARGIN     = max(nm("via.5a"), nm("m2.5"))
VIA2_MARGIN    = max(nm("via2.5"), nm("m3.4"), nm("via2.4"))
STRAP_GAP      = nm("m3.3cd")
STRAP_MIN      = max(nm("m3.1"), nm("via2.1a_a") + 2 * VIA2_MARGIN, nm("via.1a_a") + 2 * VIA_MARGIN)
# drawing choices: strap height aimed at, gate bus width, gaps to the rings
STRAP_TARGET   = 2000
GATE_BUS       = 400
RING_GAP       = 200
RING_END_GAP   = 300
RING_TO_RING   = 1000
MIN_WIDTH      = 2 * STRAP_MIN + STRAP_GAP
GATE_LEFT      = STRIP_LEFT - nm("m1.2") - GATE_BUS

# n-tap columns split long rows into segments. A tap sits TAP_CLEARANCE from
# the diffusion, as the ring does in devices.py, and its contacts are centred.
TAP_CLEARANCE  = 380
COLUMN_GAP     = 2 * TAP_CLEARANCE + guard.TAP_WIDTH
COLUMN_REACH   = TAP_CLEARANCE + (guard.TAP_WIDTH - LICON) // 2
RING_REACH     = RING_GAP - GATE_LEFT + (guard.TAP_WIDTH - LICON) // 2
# Magic's LU.3 wants every p-diff within 15 um of an n-tap contact. The
# columns are placed for 14 um to leave a margin.
LATCHUP_REACH  = 14000

# size limits, the ring's inside bounded as that of a ring cell
MAX_FINGERS    = 1000
MAX_ROWS       = 100
MAX_BUS        = 100_000
MAX_RING_SIDE  = 1_000_000


class PassArrayError(ValueError):
    pass


class DensityError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

@dataclass
class Plan:
    width: int
    fingers: int
    rows: int
    per_row: int
    current: float
    bus: int
    bands: list
    segments: list

    @property
    def tier_pitch(self):
        return self.width + TIER_GAP

    def columns(self):
        """Row positions: (x, net) of each region, x of each gate, the span of each
        segment's diffusion and the centre of each tap column."""
        regions, gates, spans, columns = [], [], [], []
        x = 0
        for number, count in enumerate(self.segments):
            if number:
                columns.append(x + TAP_CLEARANCE + guard.TAP_WIDTH // 2)
                x += COLUMN_GAP
            regions += [(x + index * PITCH, "S" if index % 2 == 0 else "D") for index in range(count + 1)]
            gates += [x + index * PITCH + REGION for index in range(count)]
            spans.append((x, x + count * PITCH + REGION))
            x = spans[-1][1]
        return regions, gates, spans, columns

    def ring_inside(self):
        """Inner edges of the n-tap ring."""
        last = self.columns()[0][-1][0]
        gate_right = last + STRIP_LEFT + STRIP + nm("m1.2") + GATE_BUS
        poly_top = (self.rows - 1) * self.tier_pitch + self.width + POLY_HEAD
        return (GATE_LEFT - RING_GAP, -POLY_HEAD - RING_END_GAP, gate_right + RING_GAP, poly_top + RING_END_GAP)


def _whole(value, argument, least, most, unit):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PassArrayError(f"{argument} must be a whole number, got {value!r}")
    if value < least:
        raise PassArrayError(f"{argument} = {value} must be at least {least}")
    if value > most:
        raise PassArrayError(f"{argument} = {value} is over the limit of {most} {unit}")
    return value


def plan(w, fingers, rows, current, bus=None):
    """Checked arguments and the strap bands of one tier, or a clear error."""
    _whole(fingers, "fingers", 2, MAX_FINGERS, "fingers in all")
    _whole(rows, "rows", 1, MAX_ROWS, "rows")
    if fingers % rows:
        raise PassArrayError(f"fingers = {fingers} is not divisible by rows = {rows}")
    per_row = fingers // rows
    if per_row % 2:
        raise PassArrayError(f"fingers / rows = {per_row} per row must be even, so that S ends each row")
    try:
        width, _ = check_size(w, LENGTH_UM, per_row, count="fingers / rows")
    except DeviceError as error:
        raise PassArrayError(str(error)) from None
    if width < MIN_WIDTH:
        raise PassArrayError(f"w = {w} um is under the {MIN_WIDTH / 1000} um that one S and one D "
                             f"strap of met3 need over the diffusion")

    if isinstance(current, bool) or not isinstance(current, (int, float)):
        raise PassArrayError(f"current must be a number of A, got {current!r}")
    if not math.isfinite(current) or current <= 0:
        raise PassArrayError(f"current = {current} A must be a positive finite number")

    if bus is None:
        bus_width = least_bus(current)
        if bus_width > MAX_BUS:
            raise PassArrayError(f"current = {current} A needs a met3 bus of {bus_width / 1000:g} um, "
                                 f"over the {MAX_BUS // 1000} um widest bus")
    else:
        try:
            bus_width = to_nm(bus, "bus")
        except RuleError as error:
            raise PassArrayError(str(error)) from None
        if bus_width < nm("m3.1"):
            raise PassArrayError(f"bus = {bus} um is under the {nm('m3.1') / 1000} um of rule m3.1")
        if bus_width > MAX_BUS:
            raise PassArrayError(f"bus = {bus} um is over the {MAX_BUS // 1000} um widest bus")

    arrangement = Plan(width, fingers, rows, per_row, float(current), bus_width, bands(width), segments(per_row))
    x1, y1, x2, y2 = arrangement.ring_inside()
    for extent, direction in ((x2 - x1, "wide"), (y2 - y1, "tall")):
        if extent > MAX_RING_SIDE:
            raise PassArrayError(f"w = {w} um, fingers = {fingers} and rows = {rows} need an n-tap ring "
                                 f"{extent / 1000:g} um {direction} inside, over the {MAX_RING_SIDE // 1000} um "
                                 f"of a ring side")
    return arrangement


def segments(per_row):
    """Even finger counts of the fewest segments that keep every p-diff in reach of a tap contact."""
    pairs = per_row // 2
    for count in range(1, pairs + 1):
        split = [2 * (pairs // count + (index < pairs % count)) for index in range(count)]
        widest = 0
        for index, fingers in enumerate(split):
            left = RING_REACH if index == 0 else COLUMN_REACH
            right = RING_REACH if index == count - 1 else COLUMN_REACH
            widest = max(widest, (fingers * PITCH + REGION + left + right) // 2)
        if widest <= LATCHUP_REACH or count == pairs:
            return split


def least_bus(current):
    """Narrowest met3 bus on the grid that carries current at 125 C."""
    limit, _ = current_limit("met3")
    return max(nm("m3.1"), snap_up(math.ceil(current / limit * 1000 - 1e-9)))


def bands(width):
    """Strap bands (low, high, net) over a tier, S and D in turn from the bottom."""
    count = max(1, (width + STRAP_GAP) // (2 * (STRAP_TARGET + STRAP_GAP)))
    height = snap_down((width + STRAP_GAP) // (2 * count) - STRAP_GAP)
    used = 2 * count * height + (2 * count - 1) * STRAP_GAP
    start = snap_down((width - used) // 2)
    found = []
    for index in range(2 * count):
        low = start + index * (height + STRAP_GAP)
        found.append((low, low + height, "S" if index % 2 == 0 else "D"))
    return found


# -----------------------------------------------------------------------------
# Cut counts, from the same placement as the drawing
# -----------------------------------------------------------------------------

def region_cuts(width):
    """licon and mcon positions along a source or drain region of a tier."""
    licons = cuts(0, width, LICON, nm("licon.2"), nm("li.5"))
    li_low = licons[0] - nm("li.5")
    li_high = licons[-1] + LICON + nm("li.5")
    mcons = cuts(li_low, li_high, nm("ct.1_a"), nm("ct.2"), nm("m1.5"))
    return licons, (li_low, li_high), mcons


def crossing_cuts(low, high):
    """via1 and via2 positions (x, y) over one crossing, relative to its corner."""
    height = high - low
    via = [(x, y) for x in cuts(0, STRIP, nm("via.1a_a"), nm("via.2"), VIA_MARGIN)
           for y in cuts(0, height, nm("via.1a_a"), nm("via.2"), VIA_MARGIN)]
    via2 = [(x, y) for x in cuts(0, STRIP, nm("via2.1a_a"), nm("via2.2"), VIA2_MARGIN)
            for y in cuts(0, height, nm("via2.1a_a"), nm("via2.2"), VIA2_MARGIN)]
    return via, via2


# -----------------------------------------------------------------------------
# Current density
# -----------------------------------------------------------------------------

@dataclass
class Line:
    element: str
    current: float
    rating: object
    fraction: object


def worst(element, loads):
    """The load of an element with the greatest fraction of its rating.

    loads holds (current in A, rating in A) for each instance; a rating of
    None means the kit gives none, and then the greatest current is kept.
    """
    if not loads:
        raise DensityError(f"{element}: no loads given")
    ratings = {rating is None for _, rating in loads}
    if len(ratings) != 1:
        raise DensityError(f"{element}: some loads have a rating and some have none")
    for current, rating in loads:
        if not _finite(current):
            raise DensityError(f"{element}: current {current!r} is not a finite number")
        if rating is not None and not _finite(rating):
            raise DensityError(f"{element}: rating {rating!r} is not a finite number")
        if current < 0:
            raise DensityError(f"{element}: current {current} A is negative")
        if rating is not None and rating <= 0:
            raise DensityError(f"{element}: rating {rating} A must be positive")
    if ratings == {True}:
        current = max(current for current, _ in loads)
        return Line(element, current, None, None)
    current, rating = max(loads, key=lambda load: load[0] / load[1])
    return Line(element, current, rating, current / rating)


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def refuse_over(lines):
    """Raise for the first element whose worst load exceeds its rating."""
    for line in lines:
        if line.fraction is not None and line.fraction > 1:
            raise DensityError(f"{line.element} carries {line.current * 1e3:.6g} mA, over its rating of "
                               f"{line.rating * 1e3:.6g} mA at 125 C")
    return lines


def loads(arrangement):
    """Loads of every element of the array at its design current.

    Each figure is a bound in that all current of a bus leaves at its port
    end, all current of a strap leaves at its bus end, and all current of a
    region passes one crossing. Two shares are assumed. Contacts along a
    region share its current evenly, as the channel current is uniform across
    the finger, and the straps of one net in a tier share that tier's current
    evenly.
    """
    finger = arrangement.current / arrangement.fingers
    regions = [finger if index in (0, count) else 2 * finger
               for count in arrangement.segments for index in range(count + 1)]
    licons, _, mcons = region_cuts(arrangement.width)
    met1, _ = current_limit("met1")
    mcon, _ = current_limit("mcon")
    via, _ = current_limit("via")
    via2, _ = current_limit("via2")
    met3, _ = current_limit("met3")

    crossings = [crossing_cuts(low, high) for low, high, _ in arrangement.bands]
    fewest_via = min(len(via_cuts) for via_cuts, _ in crossings)
    fewest_via2 = min(len(via2_cuts) for _, via2_cuts in crossings)
    straps = {net: [high - low for low, high, own in arrangement.bands if own == net] for net in ("S", "D")}
    tier = arrangement.current / arrangement.rows

    return [
        ("licon, source and drain", [(region / len(licons), None) for region in regions]),
        ("li1, source and drain", [(region, None) for region in regions]),
        ("mcon, source and drain", [(region / len(mcons), mcon) for region in regions]),
        ("met1 strap over a region", [(region, met1 * STRIP / 1000) for region in regions]),
        ("via1 at a crossing", [(region / fewest_via, via) for region in regions]),
        ("via2 at a crossing", [(region / fewest_via2, via2) for region in regions]),
        ("met3 strap", [(tier / len(heights), met3 * height / 1000)
                        for heights in straps.values() for height in heights]),
        ("met3 bus", [(arrangement.current, met3 * arrangement.bus / 1000)] * 2),
    ]


def report(w, fingers, rows, current, bus=None):
    """Worst load of each element, checked against its rating."""
    arrangement = plan(w, fingers, rows, current, bus)
    return refuse_over([worst(element, instances) for element, instances in loads(arrangement)])


def table(lines, current):
    """The report as SPICE comment lines."""
    text = [f"* current density at 125 C for {current * 1e3:g} mA (LEF limits at 90 C derated by Black's equation)",
            f"* {'element':<26} {'worst mA':>10} {'rating mA':>10} {'fraction':>9}"]
    for line in lines:
        if line.rating is None:
            text.append(f"* {line.element:<26} {line.current * 1e3:>10.4f} {'no rating':>10}")
        else:
            text.append(f"* {line.element:<26} {line.current * 1e3:>10.4f} {line.rating * 1e3:>10.4f} "
                        f"{line.fraction:>9.3f}")
    return text


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def draw(name, arrangement):
    canvas = Canvas(name)
    width = arrangement.width
    rows = arrangement.rows
    pitch = arrangement.tier_pitch
    regions, gates, spans, columns = arrangement.columns()
    first_d = regions[1][0]
    last = regions[-1][0]
    licons, li_span, mcons = region_cuts(width)
    mcon = nm("ct.1_a")
    sdm = nm("cif.sdm")

    # tiers of diffusion, a strip for each segment, with their source and drain contacts
    for tier in range(rows):
        base = tier * pitch
        for left, right in spans:
            diff = canvas.rect("diff", left, base, right, base + width)
            canvas.box("psdm", diff, sdm)
        for x, _ in regions:
            contact_x = x + nm("licon.5c")
            for y in licons:
                canvas.rect("licon", contact_x, base + y, contact_x + LICON, base + y + LICON)
            canvas.rect("li", contact_x, base + li_span[0], contact_x + LICON, base + li_span[1])
            for y in mcons:
                canvas.rect("mcon", contact_x, base + y, contact_x + mcon, base + y + mcon)
            canvas.rect("met1", x + STRIP_LEFT, base, x + STRIP_LEFT + STRIP, base + width)

    # poly fingers through every tier, contacted at each tier boundary
    gate_right = last + STRIP_LEFT + STRIP + nm("m1.2") + GATE_BUS
    poly_bottom = -POLY_HEAD
    poly_top = (rows - 1) * pitch + width + POLY_HEAD
    for x in gates:
        canvas.rect("poly", x, poly_bottom, x + LENGTH, poly_top)
    licon_x = cuts(0, LENGTH, LICON, nm("licon.2"), nm("licon.8a"))[0]
    li_grow = nm("li.5")
    metal_grow = nm("m1.5")
    npc = nm("cif.npc")
    for boundary in range(rows + 1):
        bottom = boundary * pitch - TO_DIFF - LICON
        for x in gates:
            canvas.rect("licon", x + licon_x, bottom, x + licon_x + LICON, bottom + LICON)
            canvas.rect("li", x + licon_x, bottom - li_grow, x + licon_x + LICON, bottom + LICON + li_grow)
            canvas.rect("mcon", x + licon_x, bottom, x + licon_x + mcon, bottom + mcon)
        for left, right in spans:
            canvas.rect("npc", left + REGION - npc, bottom - npc, right - REGION + npc, bottom + LICON + npc)
        canvas.rect("met1", GATE_LEFT, bottom - metal_grow, gate_right, bottom + LICON + metal_grow)
    strap_bottom = -TO_DIFF - LICON - metal_grow
    strap_top = rows * pitch - TO_DIFF + metal_grow
    canvas.rect("met1", GATE_LEFT, strap_bottom, GATE_LEFT + GATE_BUS, strap_top)
    canvas.rect("met1", gate_right - GATE_BUS, strap_bottom, gate_right, strap_top)

    # crossings of the met1 straps with the met3 straps of their own net
    bus_s_right = first_d + STRIP_LEFT - STRAP_GAP
    bus_d_left = last + STRIP_LEFT + STRIP + STRAP_GAP
    bus_s_left = bus_s_right - arrangement.bus
    bus_d_right = bus_d_left + arrangement.bus
    for tier in range(rows):
        base = tier * pitch
        for low, high, net in arrangement.bands:
            for x, own in regions:
                if own != net:
                    continue
                crossing = canvas.rect("met2", x + STRIP_LEFT, base + low, x + STRIP_LEFT + STRIP, base + high)
                cut_array(canvas, "via1", crossing, "via.1a_a", "via.2", VIA_MARGIN, VIA_MARGIN)
                cut_array(canvas, "via2", crossing, "via2.1a_a", "via2.2", VIA2_MARGIN, VIA2_MARGIN)
            if net == "S":
                canvas.rect("met3", bus_s_left, base + low, last + STRIP_LEFT + STRIP, base + high)
            else:
                canvas.rect("met3", first_d + STRIP_LEFT, base + low, bus_d_right, base + high)

    # buses, their port ends at the top
    bus_bottom = arrangement.bands[0][0]
    bus_top = (rows - 1) * pitch + arrangement.bands[-1][1]
    canvas.rect("met3", bus_s_left, bus_bottom, bus_s_right, bus_top)
    canvas.rect("met3", bus_d_left, bus_bottom, bus_d_right, bus_top)
    canvas.label("met3.label", "S", snap_down((bus_s_left + bus_s_right) // 2), bus_top - nm("m3.1"))
    canvas.label("met3.label", "D", snap_down((bus_d_left + bus_d_right) // 2), bus_top - nm("m3.1"))
    canvas.label("met1.label", "G", GATE_LEFT + GATE_BUS // 2, (strap_bottom + strap_top) // 2)

    # n-tap ring in the well (B), with its columns between the segments
    inner = arrangement.ring_inside()
    outer = guard.draw_ring(canvas, inner, "ntap", "B")
    half = guard.TAP_WIDTH // 2
    for centre in columns:
        tap = canvas.rect("tap", centre - half, inner[1], centre + half, inner[3])
        canvas.box("nsdm", tap, sdm)
        canvas.rect("li", centre - LICON // 2, outer[1] + half - nm("li.1") // 2,
                    centre + LICON // 2, outer[3] - half + nm("li.1") // 2)
        cut_array(canvas, "licon", tap, "licon.3", "licon.2", 0, nm("licon.7"))

    # unlabelled p-tap ring outside the well
    spread = nm("diff/tap.19") + RING_TO_RING
    guard.draw_ring(canvas, (outer[0] - spread, outer[1] - spread, outer[2] + spread, outer[3] + spread),
                    "ptap", "", label=False)

    canvas.merge()
    x1, y1, x2, y2 = canvas.bbox()
    canvas.rect("boundary", x1, y1, x2, y2)
    return canvas


# -----------------------------------------------------------------------------
# Netlist and build
# -----------------------------------------------------------------------------

def netlist(name, arrangement, lines):
    devices = []
    for tier in range(arrangement.rows):
        for number, count in enumerate(arrangement.segments):
            regions = ["S" if index % 2 == 0 else "D" for index in range(count + 1)]
            row = Row(KIND, arrangement.width, LENGTH, ["G"] * count, regions, source="S", body="B")
            devices += spice_devices(row, prefix=f"M{tier + 1}_{number + 1}_")
    w = arrangement.width / 1000
    text = subcircuit(name, PORTS, devices,
                      f"pfet pass array, {arrangement.fingers} fingers of {w:g} um by {LENGTH_UM} um "
                      f"in {arrangement.rows} rows, met3 buses {arrangement.bus / 1000:g} um wide")
    head, _, rest = text.partition(".subckt")
    return head + "\n".join(table(lines, arrangement.current)) + "\n.subckt" + rest


def build(out, name="passarray", w=10, fingers=300, rows=6, current=0.025, bus=None):
    """Write name.gds and name.spice into out and return their paths."""
    arrangement = plan(w, fingers, rows, current, bus)
    lines = refuse_over([worst(element, instances) for element, instances in loads(arrangement)])
    canvas = draw(name, arrangement)
    return write_cell(out, name, canvas, netlist(name, arrangement, lines))
