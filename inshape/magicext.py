# =============================================================================
# magicext.py : Magic extraction of a GDS for hand checks
# =============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass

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


def rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def extract(gds, cell, folder, limit=120):
    """Extract a cell with Magic and return its devices."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    if not os.path.isfile(gds):
        raise ExtractError(f"{gds}: no such GDS file")
    os.makedirs(folder, exist_ok=True)
    spice = os.path.join(folder, f"{cell}.spice")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as stream:
        stream.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell,
                                   folder=os.path.abspath(folder), spice=os.path.abspath(spice)))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), script],
                         cwd=folder, capture_output=True, text=True, timeout=limit)
    if run.returncode != 0 or not os.path.isfile(spice):
        raise ExtractError(f"magic did not extract {cell} from {gds}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return parse(spice)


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
            if "w" not in values or "l" not in values:
                raise ExtractError(f"{path}: device line without w or l: {line.strip()}")
            devices.append(Device(match.group(2), nets, float(values["w"]), float(values["l"])))
    return devices
