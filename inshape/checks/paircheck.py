# =============================================================================
# paircheck.py : matched parasitics of the two halves of a pair
# =============================================================================

import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass

from inshape.core import magicext
from inshape.core.magicext import ExtractError

# ext2spice lvs sets the capacitance threshold to infinity, so cthresh 0 must
# come after it to keep every capacitor.
SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.spice
quit -noprompt
"""

USAGE = "usage: python -m inshape.checks.paircheck FILE.gds [CELL]"

# each half and its partner
HALVES = {"D1": "D2", "D2": "D1", "G1": "G2", "G2": "G1"}

# halves agree within 5 % of the larger value or 0.5 fF, whichever is larger
RELATIVE = 0.05
FLOOR_FF = 0.5

# SPICE scale suffixes, to fF
UNITS = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-zA-Z]*)$")

# Magic marks a net with no path to a port by an inline comment ($ **FLOATING)
INLINE_COMMENT = re.compile(r"\s\$.*$")


@dataclass
class Comparison:
    first: str
    first_ff: float
    second: str
    second_ff: float

    @property
    def difference(self):
        return abs(self.first_ff - self.second_ff)

    @property
    def allowed(self):
        return max(RELATIVE * max(self.first_ff, self.second_ff), FLOOR_FF)

    @property
    def passed(self):
        return self.difference <= self.allowed

    def __str__(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.first} {self.first_ff:.3f} fF against {self.second} {self.second_ff:.3f} fF, "
                f"difference {self.difference:.3f} fF, allowed {self.allowed:.3f} fF {verdict}")


@dataclass
class Result:
    cell: str
    comparisons: list

    @property
    def failures(self):
        return [comparison for comparison in self.comparisons if not comparison.passed]

    @property
    def worst(self):
        return max(self.comparisons, key=lambda comparison: comparison.difference)

    @property
    def passed(self):
        return not self.failures


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def extract(gds, cell, folder, limit=120):
    """Extract a cell with every capacitor kept and return the netlist path."""
    return magicext.run(gds, cell, folder, SCRIPT, limit)


def parse(path, name=None):
    """Capacitance in fF between every pair of nets, keyed by the sorted pair.

    Errors name the netlist by name when given, for a netlist that will not outlive the call.
    """
    name = name or path
    table = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            text = INLINE_COMMENT.sub("", line.strip())
            if text[:1] not in ("C", "c"):
                continue
            match = CAPACITOR.match(text)
            unit = match.group(4).lower() if match else None
            if not match or unit not in UNITS:
                raise ExtractError(f"{name}:{number}: unparsed capacitor line: {text}")
            try:
                value = float(match.group(3)) * UNITS[unit]
            except ValueError:
                raise ExtractError(f"{name}:{number}: unparsed capacitor line: {text}") from None
            first, second = match.group(1), match.group(2)
            if not math.isfinite(value) or value < 0:
                raise ExtractError(f"{name}:{number}: capacitance out of range: {text}")
            if first == second:
                raise ExtractError(f"{name}:{number}: capacitor from {first} to itself: {text}")
            key = tuple(sorted((first, second)))
            table[key] = table.get(key, 0.0) + value
    return table


def totals(table):
    """Capacitance in fF of every net to everything else."""
    result = {}
    for (first, second), value in table.items():
        result[first] = result.get(first, 0.0) + value
        result[second] = result.get(second, 0.0) + value
    return result


def nets(table):
    return set(totals(table))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def swap(net):
    return HALVES.get(net, net)


def compare(table):
    """Each half's total and couplings against its partner's with the halves swapped."""
    missing = sorted(set(HALVES) - nets(table))
    if missing:
        raise ExtractError(f"not a pair: no capacitor names {', '.join(missing)}")
    comparisons = []

    # totals
    summed = totals(table)
    for net in sorted(HALVES):
        if net < swap(net):
            comparisons.append(Comparison(net, summed[net], swap(net), summed[swap(net)]))

    # couplings, each mirrored pair once
    seen = set()
    for key in sorted(table):
        mirrored = tuple(sorted(swap(net) for net in key))
        if mirrored == key or mirrored in seen:
            continue
        seen.add(key)
        comparisons.append(Comparison("-".join(key), table[key],
                                      "-".join(mirrored), table.get(mirrored, 0.0)))
    return comparisons


def read(gds, cell, folder):
    """Extract and parse one cell, naming the GDS in errors when the netlist is a scratch file."""
    if folder:
        return parse(extract(gds, cell, folder))
    with tempfile.TemporaryDirectory(prefix="paircheck-") as scratch:
        return parse(extract(gds, cell, scratch), f"{gds} ({cell} as extracted)")


def check(gds, cell=None, folder=None):
    """Extract a pair and compare its halves. Without a name the single top cell is checked."""
    cell = magicext.pick_cell(gds, cell)
    table = read(gds, cell, folder)
    try:
        return Result(cell, compare(table))
    except ExtractError as error:
        raise ExtractError(f"{cell} in {gds} is {error}") from None


def coupling(gds, cell, first, second, folder=None):
    """Coupling in fF between two named nets of any cell."""
    table = read(gds, cell, folder)
    missing = [net for net in (first, second) if net not in nets(table)]
    if missing:
        raise ExtractError(f"{gds}: {cell}: no capacitor names {', '.join(missing)}")
    return table.get(tuple(sorted((first, second))), 0.0)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 2
    gds = argv[0]
    cell = argv[1] if len(argv) == 2 else None
    try:
        result = check(gds, cell)
    except (ExtractError, OSError) as error:
        print(error, file=sys.stderr)
        return 2

    for comparison in result.failures:
        print(f"{result.cell}: {comparison}")
    print(f"{result.cell}: worst {result.worst}")
    if not result.passed:
        print(f"{result.cell}: {len(result.failures)} of {len(result.comparisons)} comparisons fail")
        return 1
    print(f"{result.cell}: all {len(result.comparisons)} comparisons pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
