# =============================================================================
# gencell_area.py : cell area against the kit's Magic generator
# =============================================================================

import os
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

from inshape.primitives import cells, diffpair, mirror, mos
from inshape.core import devices, guard, magicext
from inshape.core.rules import PDK, layer

MODULES = {mos.build: mos, diffpair.build: diffpair, mirror.build: mirror}

MAGICRC = os.path.join(PDK, "libs.tech", "magic", "sky130A.magicrc")
MAGIC_TIMEOUT = 300

# Run without a layout window, gencell cannot place or name its instance and
# says so on stderr, but the generated cell itself is complete. The script
# therefore looks the new cell up by name and writes that cell alone.
GENCELL_SCRIPT = """\
set before [cellname list allcells]
if {[catch {magic::gencell sky130::@MODEL@ gencell_area w @W@ l @L@ nf @NF@ guard 1} message]} {
    puts "GENCELL error $message"
}
set made {}
foreach cell [cellname list allcells] {
    if {[lsearch -exact $before $cell] < 0 && [string match @MODEL@_* $cell]} {
        lappend made $cell
    }
}
puts "GENCELL made $made"
if {[llength $made] == 1} {
    set parameters [cellname list property $made parameters]
    foreach key {w l nf guard} {
        puts "GENCELL $key [dict get $parameters $key]"
    }
    load $made
    gds write @GDS@
    puts "GENCELL written"
}
quit -noprompt
"""


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Layout measures
# -----------------------------------------------------------------------------

def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BenchError(f"{path}: cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BenchError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def shapes_of(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer(name))))


def to_nm(layout, value):
    return round(value * layout.dbu * 1000)


def bbox_area(layout, cell, path):
    """Bounding-box area of the top cell in square nanometres."""
    box = cell.bbox()
    area = 0 if box.empty() else to_nm(layout, box.width()) * to_nm(layout, box.height())
    if area <= 0:
        raise BenchError(f"{path}: bounding box area reads zero")
    return area


def gate_sizes(layout, cell):
    """(length, width) in nm of each gate, poly over diffusion."""
    gates = (shapes_of(layout, cell, "poly") & shapes_of(layout, cell, "diff")).merged()
    return sorted((to_nm(layout, polygon.bbox().width()), to_nm(layout, polygon.bbox().height()))
                  for polygon in gates.each())


def track_order(builder, arguments):
    """Nets of the met2 tracks, top to bottom, as the builder draws them."""
    module = MODULES[builder]
    if module is mos:
        return mos.tracks(arguments.get("dummies", True))
    return list(module.TRACKS)


# -----------------------------------------------------------------------------
# inshape cell
# -----------------------------------------------------------------------------

def measure_inshape(folder, name, builder, arguments):
    row = MODULES[builder].row(**arguments)
    active = sum(1 for finger in row.fingers if finger.gate != row.body)
    gds, _ = builder(folder, name, **arguments)
    layout, cell = read_top(gds)
    area = bbox_area(layout, cell, gds)

    gates = gate_sizes(layout, cell)
    if gates != [(row.length, row.width)] * len(row.fingers):
        raise BenchError(f"{name}: found gates {gates}, expected {len(row.fingers)} of "
                         f"{row.length} nm by {row.width} nm")

    # every met2 track drawn, a body track reaching the ring included
    tracks = track_order(builder, arguments)
    drawn = shapes_of(layout, cell, "met2").merged().count()
    if drawn != len(tracks):
        raise BenchError(f"{gds}: {drawn} met2 tracks drawn where the order {tracks} has {len(tracks)}")

    # same row and tracks without the end dummies
    dummies = 0
    if row.gates[0] == row.body and row.gates[-1] == row.body:
        bare = devices.Row(row.kind, row.width, row.length, row.gates[1:-1], row.regions[1:-1],
                           source=row.source, body=row.body)
        x1, y1, x2, y2 = devices.draw_array(f"{name}_bare", bare, tracks).bbox()
        dummies = area - (x2 - x1) * (y2 - y1)

    # track band below the row, across the ring
    tap = shapes_of(layout, cell, "tap").bbox()
    inner_width = 0 if tap.empty() else to_nm(layout, tap.width()) - 2 * guard.TAP_WIDTH
    if inner_width <= 0:
        raise BenchError(f"{gds}: no ring found on the tap layer")
    count = len(tracks)
    stack = (devices.TRACK_CLEARANCE + count * devices.TRACK_WIDTH
             + (count - 1) * devices.TRACK_GAP + devices.RING_TRACK_GAP)
    routing = stack * inner_width

    return row, active, area, dummies, routing, count


# -----------------------------------------------------------------------------
# Generator cell
# -----------------------------------------------------------------------------

def um(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def measure_gencell(name, row, active):
    model = devices.MODELS[row.kind]
    with tempfile.TemporaryDirectory(prefix=f"gencell_{name}_") as folder:
        gds = os.path.join(folder, "gencell.gds")
        script = os.path.join(folder, "gencell.tcl")
        text = GENCELL_SCRIPT
        for key, value in (("@MODEL@", model), ("@W@", um(row.width)), ("@L@", um(row.length)),
                           ("@NF@", str(active)), ("@GDS@", magicext.tcl_path(gds))):
            text = text.replace(key, value)
        with open(script, "w") as stream:
            stream.write(text)

        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                                 cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                 text=True, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: magic did not finish within {MAGIC_TIMEOUT} s") from None
        log = run.stdout + run.stderr
        report = {}
        for line in run.stdout.splitlines():
            if line.startswith("GENCELL "):
                key, _, value = line[len("GENCELL "):].partition(" ")
                report[key] = value.strip()

        def fail(reason):
            raise BenchError(f"{name}: the generator {model} failed, {reason}\n{log[-3000:]}")

        if run.returncode != 0:
            fail(f"magic exited with {run.returncode}")
        if "error" in report:
            fail(f"gencell raised: {report['error']}")
        if "written" not in report or not os.path.isfile(gds):
            fail(f"no generated cell was written (made: {report.get('made', 'nothing')!r})")

        # The generator's check step clamps a w, l or nf it does not accept and
        # only warns, so every parameter is read back from the generated cell.
        expected = {"w": um(row.width), "l": um(row.length), "nf": str(active), "guard": "1"}
        for key, value in expected.items():
            try:
                same = float(report[key]) == float(value)
            except (KeyError, ValueError):
                fail(f"parameter {key} unreadable in {report.get(key)!r}")
            if not same:
                fail(f"parameter {key} came back as {report[key]}, asked for {value}")

        layout, cell = read_top(gds)
        area = bbox_area(layout, cell, gds)
        gates = gate_sizes(layout, cell)
        if gates != [(row.length, row.width)] * active:
            fail(f"found gates {gates}, expected {active} of {row.length} nm by {row.width} nm")
        return area


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

COLUMNS = [
    ("cell",           "<14", "{}"),
    ("W um",           ">6",  "{}"),
    ("L um",           ">5",  "{}"),
    ("fingers",        ">7",  "{}"),
    ("inshape um2",    ">11", "{:.2f}"),
    ("generator um2",  ">13", "{:.2f}"),
    ("ratio",          ">5",  "{:.2f}"),
    ("dummies um2",    ">11", "{:.2f}"),
    ("dummies %",      ">9",  "{:.1f}"),
    ("tracks",         ">6",  "{}"),
    ("routing um2",    ">11", "{:.2f}"),
    ("routing %",      ">9",  "{:.1f}"),
]


def table_line(values):
    return "  ".join(format(value if isinstance(value, str) else fmt.format(value), align)
                     for (_, align, fmt), value in zip(COLUMNS, values))


def main():
    if shutil.which("magic") is None:
        print("gencell_area: magic is not on PATH", file=sys.stderr)
        return 1
    if not os.path.isfile(MAGICRC):
        print(f"gencell_area: no Magic start-up file at {MAGICRC}", file=sys.stderr)
        return 1

    rows = []
    try:
        with tempfile.TemporaryDirectory(prefix="gencell_area_") as folder:
            for name, builder, arguments, _ in cells.CELLS:
                if builder not in MODULES:
                    continue
                row, active, area, dummies, routing, count = measure_inshape(folder, name, builder, arguments)
                generator = measure_gencell(name, row, active)
                rows.append([name, um(row.width), um(row.length), active, area / 1e6, generator / 1e6,
                             area / generator, dummies / 1e6, 100 * dummies / area, count,
                             routing / 1e6, 100 * routing / area])
    except (BenchError, devices.DeviceError, magicext.ExtractError) as error:
        print(f"gencell_area: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("gencell_area: no device cells found in inshape.primitives.cells", file=sys.stderr)
        return 1

    print(table_line([title for title, _, _ in COLUMNS]))
    print(table_line(["-" * int(align[1:]) for _, align, _ in COLUMNS]))
    for values in rows:
        print(table_line(values))
    ratios = [values[6] for values in rows]
    print()
    print(f"device cells                      {len(rows)}")
    print(f"inshape over generator area       {min(ratios):.2f} to {max(ratios):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
