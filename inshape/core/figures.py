# =============================================================================
# figures.py : figures that ngspice prints as name = value
# =============================================================================

import math
import re

# print, echo and meas lines, with an optional plot such as const. or ac1.
LINE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([a-z_]\w*(?:\([^()\s=]+\))?)\s*=\s*(\S*)(.*)$", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)(?:\(\w*\))?", re.I)

# what meas writes after its value: from= to=, targ= trig= or at=
TRAILER = re.compile(r"(?:\s+[a-z]+=\s*\S+)*\s*", re.I)


class FigureError(ValueError):
    pass


def read(text, names, source="ngspice output", only=False):
    """The named figures of a run as {name: value}, each printed exactly once.

    Names match without regard to case, as ngspice prints them in lower case.
    With only, a figure line of any other name is refused as well.
    """
    wanted = {}
    for name in names:
        if name.lower() in wanted:
            raise FigureError(f"{source}: figure {name} is asked for twice")
        wanted[name.lower()] = name
    if not wanted:
        raise FigureError(f"{source}: no figure names to read")
    if not text.strip():
        raise FigureError(f"{source}: empty, so no figure can be read")

    found = {}
    first = {}
    for number, line in enumerate(text.split("\n"), 1):
        match = LINE.match(line)
        if not match:
            continue
        printed, value, trailer = match.groups()
        key = printed.lower()
        if key not in wanted:
            if only:
                raise FigureError(f"{source}, line {number}: {printed} is not a figure of this run")
            continue
        name = wanted[key]
        if name in found:
            raise FigureError(f"{source}, line {number}: {name} is printed twice (first on line {first[name]})")
        found[name] = parse(value, trailer, name, f"{source}, line {number}")
        first[name] = number

    missing = [name for name in wanted.values() if name not in found]
    if len(missing) == 1:
        raise FigureError(f"{source}: figure {missing[0]} is missing")
    if missing:
        raise FigureError(f"{source}: figures {', '.join(missing)} are missing")
    return {name: found[name] for name in wanted.values()}


def parse(value, trailer, name, where):
    """One printed value, which must be a finite number."""
    if TRAILER.fullmatch(trailer):
        if NUMBER.fullmatch(value) and math.isfinite(float(value)):
            return float(value)
        if NUMBER.fullmatch(value) or NOT_FINITE.fullmatch(value):
            raise FigureError(f"{where}: {name} is {value}, not a finite number")
    shown = (value + trailer).strip()
    raise FigureError(f"{where}: {name} = {shown[:60]!r} is not a number")


def read_file(path, names, only=False):
    """The named figures of a run log, with the log's path in every error."""
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise FigureError(f"{path}: no such file, so no figure can be read") from None
    except OSError as error:
        raise FigureError(f"{path}: unreadable ({error.strerror or error})") from None
    return read(text, names, path, only)
