# =============================================================================
# compcap.py : drawn compensation capacitance of the regulator
# =============================================================================
"""Sum of Cc and Cm as drawn, from the netlist that signoff hands over.

Cc is every MiM device between CAX and VOUT and Cm every one between GATE
and VOUT, found by flattening the cell's hierarchy down to the kit devices.
Each device counts at its nominal value from w and l, so the schematic and
the extracted netlist give the same figure for the same drawing.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from inshape.primitives import mimarray  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
CELL = "ldo"
PAIRS = {"cc": ("CAX", "VOUT"), "cm": ("GATE", "VOUT")}
SCALE = {"": 1.0, "u": 1.0, "m": 1e3, "n": 1e-3, "p": 1e-6}
DEPTH = 20


class CompcapError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def lines_of(text):
    """Logical lines, continuations joined, comments and blank lines dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise CompcapError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def parse(text):
    """Subcircuits as name: (ports, [(number, words)]), and the top-level lines."""
    cells, top, current = {}, [], None
    for number, line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CompcapError(f"line {number}: .subckt {words[1] if len(words) > 1 else ''} inside "
                                   f".subckt {current}")
            if len(words) < 2:
                raise CompcapError(f"line {number}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise CompcapError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append((number, words))
        else:
            top.append((number, words))
    if current is not None:
        raise CompcapError(f".subckt {current} has no .ends")
    return cells, top


def micrometres(text, where):
    value = text.lower()
    suffix = value[-1] if value and value[-1] in SCALE and not value[-1].isdigit() else ""
    try:
        number = float(value[:-1] if suffix else value) * SCALE[suffix]
    except ValueError:
        raise CompcapError(f"{where}: unreadable size {text!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise CompcapError(f"{where}: size {text!r} is not a positive length")
    return number


def mim_value(words, where):
    """Nominal capacitance of one MiM instance line, F, with its multiplier."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    values = {key.lower(): value for key, value in values.items()}
    for key in ("w", "l"):
        if key not in values:
            raise CompcapError(f"{where}: {MIM} without {key}")
    count = 1.0
    for key in ("m", "mult"):
        if key in values:
            try:
                count *= float(values[key])
            except ValueError:
                raise CompcapError(f"{where}: unreadable {key}={values[key]!r}") from None
    if not math.isfinite(count) or count <= 0:
        raise CompcapError(f"{where}: multiplier {count!r} is not positive")
    return count * mimarray.unit_value(micrometres(values["w"], where), micrometres(values["l"], where))


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------

def mim_devices(cells, cell, nets, path, depth=0):
    """(top-level net pair, value, path) of every MiM device under cell, nets mapping its ports."""
    if depth > DEPTH:
        raise CompcapError(f"{path}: hierarchy deeper than {DEPTH}, a cell may instantiate itself")
    ports, body = cells[cell]
    found = []
    for number, words in body:
        name = words[0]
        if name[0].lower() not in "xc":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        where = f"{path}/{name} (line {number})"
        if len(nodes) < 2:
            raise CompcapError(f"{where}: too few nodes")
        model = nodes[-1]
        local = [nets.get(node, f"{path}/{node}") for node in nodes[:-1]]
        if model == MIM:
            found.append(((local[0], local[1]), mim_value(words, where), where))
        elif name[0].lower() == "x":
            if model not in cells:
                if model.startswith("sky130_fd_pr__"):
                    continue
                raise CompcapError(f"{where}: subcircuit {model} is not in the netlist")
            inner_ports = cells[model][0]
            if len(inner_ports) != len(local):
                raise CompcapError(f"{where}: {len(local)} nodes for {model}'s {len(inner_ports)} ports")
            found += mim_devices(cells, model, dict(zip(inner_ports, local)), f"{path}/{name}", depth + 1)
    return found


def compensation(text, cell=CELL):
    """Cc and Cm as drawn, F, from a netlist that holds the cell."""
    cells, _ = parse(text)
    if cell not in cells:
        raise CompcapError(f"no .subckt {cell} in the netlist")
    ports, _ = cells[cell]
    nets = {port: port for port in ports}
    for _, words in cells[cell][1]:
        for node in words[1:]:
            if "=" not in node:
                nets.setdefault(node, node)
    totals = {key: 0.0 for key in PAIRS}
    counts = {key: 0 for key in PAIRS}
    for pair, value, _ in mim_devices(cells, cell, nets, cell):
        for key, wanted in PAIRS.items():
            if set(pair) == set(wanted):
                totals[key] += value
                counts[key] += 1
    missing = [f"{key} ({' to '.join(PAIRS[key])})" for key in PAIRS if not counts[key]]
    if missing:
        raise CompcapError(f"no MiM device found for {' and '.join(missing)} in .subckt {cell}")
    return totals, counts


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(environment=None):
    environment = os.environ if environment is None else environment
    path = environment.get("SIGNOFF_NETLIST")
    if not path:
        print("compcap: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        print(f"compcap: {path}: {error}", file=sys.stderr)
        return 2
    try:
        totals, counts = compensation(text)
    except CompcapError as error:
        print(f"compcap: {path}: {error}", file=sys.stderr)
        return 1
    print(f"cc_pf = {totals['cc'] * 1e12:.6g}")
    print(f"cm_pf = {totals['cm'] * 1e12:.6g}")
    print(f"ccomp_pf = {(totals['cc'] + totals['cm']) * 1e12:.6g}")
    print(f"mim_units = {counts['cc'] + counts['cm']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
