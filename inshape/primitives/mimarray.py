# =============================================================================
# mimarray.py : array of MiM capacitor units
# =============================================================================

import math
from dataclasses import dataclass

from inshape.core.draw import Canvas, cut_array, cuts, snap_down
from inshape.core.rules import GRID_NM, RuleError, nm, snap_up, to_nm
from inshape.core.spice import subcircuit, write_cell

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["TOP", "BOT"]

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of the kit's nominal parameters
AREA_CAP    = 2e-15
EDGE_GROWTH = 0.15

# Magic's generator of the kit (sky130A.tcl) caps a unit at 30 um a side, and
# the technology file sets no largest size, so the generator's limit is kept.
MAX_SIDE  = 30_000
MAX_UNITS = 16

# chooser's relative error
TOLERANCE = 0.005

KEYS = ("cc", "cm")


class MimError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

def min_side():
    return nm("capm.1")


def check_side(value, argument):
    try:
        side = to_nm(value, argument)
    except RuleError as error:
        raise MimError(str(error)) from None
    if side < min_side():
        raise MimError(f"{argument} = {value} um is under the {min_side() / 1000} um of rule capm.1")
    if side > MAX_SIDE:
        raise MimError(f"{argument} = {value} um is over the {MAX_SIDE // 1000} um largest unit "
                       f"of the kit's generator")
    return side


def check_count(value, argument):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MimError(f"{argument} must be a whole number, got {value!r}")
    if value < 1:
        raise MimError(f"{argument} = {value} must be at least 1")
    if value > MAX_UNITS:
        raise MimError(f"{argument} = {value} is over the limit of {MAX_UNITS} units")
    return value


def check_arguments(rows, cols, w, l, dummies):
    check_count(rows, "rows")
    check_count(cols, "cols")
    width = check_side(w, "w")
    length = check_side(l, "l")
    if not isinstance(dummies, bool):
        raise MimError(f"dummies = {dummies!r} must be True or False")
    return width, length


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def unit_value(w, l):
    """Nominal capacitance of one unit of w by l um, in F."""
    return AREA_CAP * (w + EDGE_GROWTH) * (l + EDGE_GROWTH)


@dataclass(frozen=True)
class Choice:
    rows: int
    cols: int
    w: float
    l: float

    @property
    def units(self):
        return self.rows * self.cols

    @property
    def value(self):
        return self.units * unit_value(self.w, self.l)

    def arguments(self):
        return dict(rows=self.rows, cols=self.cols, w=self.w, l=self.l)


def shapes():
    """Array shapes in order of unit count: square, or one column more than rows."""
    for rows in range(1, MAX_UNITS + 1):
        yield rows, rows
        if rows < MAX_UNITS:
            yield rows, rows + 1


def value_range():
    low = unit_value(min_side() / 1000, min_side() / 1000)
    high = MAX_UNITS * MAX_UNITS * unit_value(MAX_SIDE / 1000, MAX_SIDE / 1000)
    return low, high


def target_range(tolerance=TOLERANCE):
    """Least and greatest target in F that the smallest and largest arrays meet within tolerance."""
    low, high = value_range()
    return low / (1 + tolerance), high / (1 - tolerance)


def percent(fraction):
    return f"{fraction * 100:.6g} %"


def nearest(rows, cols, capacitance, side, clamp):
    """Best near-square unit of one shape as (relative error, Choice), or None if no unit is legal.

    side is the ideal unit side in nm. With clamp set, the units tried are
    held within the side limits.
    """
    base = snap_down(int(side))
    if clamp:
        base = min(max(base, min_side()), MAX_SIDE)
    best = None
    for width in (base, base + GRID_NM):
        for length in (width, width + GRID_NM, width - GRID_NM):
            if not min_side() <= min(width, length) <= max(width, length) <= MAX_SIDE:
                continue
            choice = Choice(rows, cols, width / 1000, length / 1000)
            error = abs(choice.value / capacitance - 1)
            if best is None or error < best[0]:
                best = (error, choice)
    return best


def choose(capacitance, tolerance=TOLERANCE):
    """Fewest near-square units of a near-square array within tolerance of capacitance (F)."""
    for value, argument in ((capacitance, "capacitance"), (tolerance, "tolerance")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MimError(f"{argument} must be a finite number, got {value!r}")
    if not 0 < tolerance < 1:
        raise MimError(f"tolerance = {tolerance} must lie between 0 and 1")
    smallest, largest = value_range()
    inside = smallest <= capacitance <= largest or capacitance > 0 and (
        abs(smallest / capacitance - 1) <= tolerance or abs(largest / capacitance - 1) <= tolerance)
    if not inside:
        low, high = target_range(tolerance)
        raise MimError(f"capacitance = {capacitance:g} F is outside the {low:g} F to {high:g} F that "
                       f"arrays of up to {MAX_UNITS} by {MAX_UNITS} units of {min_side() / 1000} um to "
                       f"{MAX_SIDE // 1000} um meet within {percent(tolerance)}")

    # The first pass skips every shape whose ideal unit is over the largest,
    # as the chooser always has, so the signed-off cells keep their units.
    # Only a target that it misses is tried again with the units clamped to
    # the side limits, which reaches the ends of the range.
    for clamp in (False, True):
        for rows, cols in shapes():
            side = (math.sqrt(capacitance / (rows * cols * AREA_CAP)) - EDGE_GROWTH) * 1000
            if side > MAX_SIDE + GRID_NM and not clamp:
                continue
            best = nearest(rows, cols, capacitance, side, clamp)
            if best is not None and best[0] <= tolerance:
                return best[1]
            if side < min_side():
                break
    raise MimError(f"capacitance = {capacitance:g} F cannot be met within {percent(tolerance)} "
                   f"by a near-square array of near-square units")


def design_capacitance(key, table, source):
    """Cc or Cm of a design-point table read from source, in F."""
    if key not in KEYS:
        raise MimError(f"key = {key!r} must be one of {', '.join(KEYS)}")
    design = table.get("design") if isinstance(table, dict) else None
    if not isinstance(design, dict) or key not in design:
        raise MimError(f"{source}: the [design] table has no {key!r}")
    value = design[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MimError(f"{source}: [design] {key} = {value!r} must be a positive capacitance in F")
    return float(value)


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def _um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def draw(name, rows, cols, width, length, dummies):
    """Units on a grid in one met3 bottom plate, top plates joined on met4.

    A dummy's top plate is tied to the bottom plate through a via3 row on
    its outer side, so the dummy is a shorted device on BOT.
    """
    canvas = Canvas(name)
    gap = nm("capm.2a")
    pitch_x = width + gap
    pitch_y = length + gap
    ring = 1 if dummies else 0
    margin_via = nm("capm.4")
    via = nm("via3.1_a")
    reach = snap_up(nm("capm.5") + via + nm("m4.3"))
    margin = max(nm("capm.3"), nm("capm.5") + via + nm("via3.5"))

    def unit_box(row, col):
        x = col * pitch_x
        y = row * pitch_y
        return (x, y, x + width, y + length)

    places = [(row, col) for row in range(-ring, rows + ring) for col in range(-ring, cols + ring)]

    # bottom plate, wide enough past the outer units for the dummy ties
    first = unit_box(-ring, -ring)
    last = unit_box(rows + ring - 1, cols + ring - 1)
    plate = canvas.rect("met3", first[0] - margin, first[1] - margin, last[2] + margin, last[3] + margin)

    # units with their top-plate contacts
    for row, col in places:
        box = unit_box(row, col)
        canvas.box("capm", box)
        canvas.box("met4", box)
        cut_array(canvas, "via3", box, "via3.1_a", "via3.2", margin_via, margin_via)

    # Top plates are joined by one met4 sheet over the active units. Straps
    # across the 0.84 um gap fail Magic's met4.5a, because the 0.4 um halos
    # of the wide plates on either side come within 0.04 um of each other.
    sheet = unit_box(0, 0)[:2] + unit_box(rows - 1, cols - 1)[2:]
    canvas.box("met4", sheet)

    # dummy ties, a met4 tab past the outer edge and a via3 row down to met3
    clear = nm("capm.5")
    for row, col in places:
        if 0 <= row < rows and 0 <= col < cols:
            continue
        x1, y1, x2, y2 = unit_box(row, col)
        if row < 0 or row >= rows:
            outward = -1 if row < 0 else 1
            edge = y1 if row < 0 else y2
            near = edge + outward * clear
            canvas.rect("met4", x1, edge, x2, edge + outward * reach)
            for x in cuts(x1, x2, via, nm("via3.2"), nm("m4.3")):
                canvas.rect("via3", x, near, x + via, near + outward * via)
        else:
            outward = -1 if col < 0 else 1
            edge = x1 if col < 0 else x2
            near = edge + outward * clear
            canvas.rect("met4", edge, y1, edge + outward * reach, y2)
            for y in cuts(y1, y2, via, nm("via3.2"), nm("m4.3")):
                canvas.rect("via3", near, y, near + outward * via, y + via)

    # ports
    x1, y1, x2, y2 = unit_box(0, 0)
    canvas.label("met4.label", "TOP", (x1 + x2) // 2, (y1 + y2) // 2)
    canvas.label("met3.label", "BOT", plate[0] + margin // 2, plate[1] + margin // 2)

    canvas.merge()
    canvas.rect("boundary", *canvas.bbox())
    return canvas


def netlist_lines(rows, cols, width, length):
    return [f"XC{index} TOP BOT {MODEL} w={_um(width)} l={_um(length)}"
            for index in range(1, rows * cols + 1)]


def build(out, name="mimarray", rows=1, cols=2, w=10, l=10, dummies=False):
    """Write name.gds and name.spice into out and return their paths."""
    width, length = check_arguments(rows, cols, w, l, dummies)
    canvas = draw(name, rows, cols, width, length, dummies)
    value = rows * cols * unit_value(width / 1000, length / 1000)
    title = (f"MiM capacitor array, {rows} by {cols} units of {_um(width)} um by {_um(length)} um, "
             f"{value * 1e12:.4g} pF" + (", dummy ring tied to BOT" if dummies else ""))
    netlist = subcircuit(name, PORTS, netlist_lines(rows, cols, width, length), title)
    return write_cell(out, name, canvas, netlist)


def build_design(out, name, key, table, source, dummies=False):
    """Build the array that choose() gives for Cc or Cm of a design-point table."""
    choice = choose(design_capacitance(key, table, source))
    return build(out, name, dummies=dummies, **choice.arguments())
