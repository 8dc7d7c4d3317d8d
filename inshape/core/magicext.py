# =============================================================================
# magicext.py : Magic extraction of a GDS for hand checks
# =============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path {folder}
extract all
ext2spice lvs
ext2spice -o {spice}
quit -noprompt
"""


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


def run(gds, cell, folder, script=SCRIPT, limit=120):
    """Run a Magic extraction script on one cell and return the netlist it wrote."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    if not os.path.isfile(gds):
        raise ExtractError(f"{gds}: no such GDS file")
    os.makedirs(folder, exist_ok=True)
    spice = os.path.join(folder, f"{cell}.spice")
    path = os.path.join(folder, "extract.tcl")
    with open(path, "w") as stream:
        stream.write(script.format(gds=os.path.abspath(gds), cell=cell,
                                   folder=os.path.abspath(folder), spice=os.path.abspath(spice)))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), path],
                              cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic did not finish extracting {cell} from {gds} within {limit} s") from None
    if done.returncode != 0 or not os.path.isfile(spice):
        raise ExtractError(f"magic did not extract {cell} from {gds}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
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
