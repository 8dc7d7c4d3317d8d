# =============================================================================
# magicext.py : Magic extraction of a GDS for hand checks
# =============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

import klayout.db as db

from inshape.core.rules import CellNameError, check_name

# Magic runs in the output folder, so only the GDS path and the cell name
# enter the script, and both are checked first.
SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""

# Tcl still acts on these inside braces
UNQUOTABLE = set("{}\\\n\r")


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    model: str
    nets: tuple
    w: float
    l: float
    junction: dict = field(default_factory=dict)


JUNCTION = ("ad", "as", "pd", "ps")

# resistance class of the 5 V source and drain diffusion in the kit's extract style
DIFFUSION_CLASSES = {"nfet": 114000, "pfet": 191000}


def rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def diffusion(ext, kind):
    """Drawn 5 V source and drain diffusion of each net in a .ext file, as (um2, um).

    The n-tap of a PMOS ring shares the NMOS diffusion class, so only the
    class of the device kind is read.
    """
    if kind not in DIFFUSION_CLASSES:
        raise ExtractError(f"unknown device {kind!r}, expected one of {sorted(DIFFUSION_CLASSES)}")
    if not os.path.isfile(ext):
        raise ExtractError(f"{ext}: no such extraction file")
    unit = None
    classes = None
    found = {}
    with open(ext) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "scale":
                unit = float(words[3]) * 1e-8
            elif words[0] == "resistclasses":
                values = [int(value) for value in words[1:]]
                if DIFFUSION_CLASSES[kind] not in values:
                    raise ExtractError(f"{ext}: resistance classes {values} lack the {kind} diffusion class")
                classes = [values.index(DIFFUSION_CLASSES[kind])]
            elif words[0] == "node":
                if unit is None or classes is None:
                    raise ExtractError(f"{ext}: node before the scale and resistclasses lines")
                pairs = words[7:]
                if len(pairs) % 2 or len(pairs) < 2 * (max(classes) + 1):
                    raise ExtractError(f"{ext}: unreadable node line: {line.strip()}")
                try:
                    area = sum(int(pairs[2 * index]) for index in classes) * unit * unit
                    perimeter = sum(int(pairs[2 * index + 1]) for index in classes) * unit
                except ValueError:
                    raise ExtractError(f"{ext}: unreadable node line: {line.strip()}") from None
                if area:
                    found[words[1].strip('"')] = (area, perimeter)
    if unit is None or classes is None:
        raise ExtractError(f"{ext}: no scale or resistclasses line")
    return found


def tcl_path(path):
    """A path as one brace-quoted Tcl word, so Tcl substitutes nothing in it."""
    full = os.path.abspath(path)
    bad = sorted(UNQUOTABLE & set(full))
    if bad:
        raise ExtractError(f"{path}: path holds {''.join(bad)!r}, which cannot be passed to Magic safely")
    return "{" + full + "}"


def top_cells(gds):
    """Names of every cell and of the top cells in a GDS file."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise ExtractError(f"{gds}: not a readable GDS file ({reason})") from None
    return {cell.name for cell in layout.each_cell()}, sorted(cell.name for cell in layout.top_cells())


def listed(names, most=10):
    shown = ", ".join(names[:most])
    return shown + (f" and {len(names) - most} more" if len(names) > most else "")


def pick_cell(gds, cell=None):
    """The cell to extract, checked against the file. Without a name the single top cell is taken."""
    if os.path.isdir(gds):
        raise ExtractError(f"{gds}: is a folder, not a GDS file")
    if not os.path.isfile(gds):
        raise ExtractError(f"{gds}: no such GDS file")
    if cell is not None:
        try:
            check_name(cell)
        except CellNameError as error:
            raise ExtractError(str(error)) from None
    names, tops = top_cells(gds)
    if cell is None:
        if not tops:
            raise ExtractError(f"{gds}: no cell in the file")
        if len(tops) > 1:
            raise ExtractError(f"{gds}: {len(tops)} top cells ({listed(tops)}), so the cell must be named")
        cell = tops[0]
        try:
            check_name(cell)
        except CellNameError as error:
            raise ExtractError(f"{gds}: top {error}") from None
    elif cell not in names:
        raise ExtractError(f"{cell}: no such cell in {gds}; cells are {listed(sorted(names))}")
    return cell


def stamp(path):
    try:
        status = os.stat(path)
    except FileNotFoundError:
        return None
    return status.st_mtime_ns, status.st_size, status.st_ino


def last_message(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run(gds, cell, folder, script=SCRIPT, limit=120):
    """Run a Magic extraction script on one cell and return the netlist it wrote."""
    cell = pick_cell(gds, cell)
    quoted = tcl_path(gds)
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    os.makedirs(folder, exist_ok=True)
    spice = os.path.join(folder, f"{cell}.spice")
    path = os.path.join(folder, "extract.tcl")
    with open(path, "w") as stream:
        stream.write(script.format(gds=quoted, cell=cell))
    before = stamp(spice)

    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "extract.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=limit)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic did not finish extracting {cell} from {gds} within {limit} s") from None
    with open(os.path.join(folder, "magic.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0 or stamp(spice) in (None, before):
        raise ExtractError(f"magic did not extract {cell} from {gds} (exit {done.returncode}), "
                           f"last message: {last_message(done.stdout + done.stderr)}")
    return spice


def extract(gds, cell, folder, limit=120):
    """Extract a cell with Magic and return its devices."""
    return parse(run(gds, cell, folder, SCRIPT, limit))


RESISTOR_WIDTH = re.compile(r"__res_\w+_po_(\d+)p(\d+)$")


def parse(path):
    devices = []
    pattern = re.compile(r"^X\S+\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$")
    with open(path) as stream:
        for line in stream:
            match = pattern.match(line.strip())
            if not match:
                continue
            nets = tuple(match.group(1).split())
            values = dict(item.split("=", 1) for item in match.group(3).split() if "=" in item)

            # Magic writes no w for a resistor of fixed width, whose model name ends in it (_2p85)
            fixed = RESISTOR_WIDTH.search(match.group(2))
            if fixed and "w" not in values:
                values["w"] = f"{fixed.group(1)}.{fixed.group(2)}"
            if "w" not in values or "l" not in values:
                raise ExtractError(f"{path}: device line without w or l: {line.strip()}")
            junction = {key: float(values[key]) for key in JUNCTION if key in values}
            devices.append(Device(match.group(2), nets, float(values["w"]), float(values["l"]), junction))
    return devices
