# =============================================================================
# point.py : reader of the committed design point
# =============================================================================

import math
import os
import tomllib

from inshape.core.rules import GRID_NM
from inshape.primitives import mimarray

FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "design_point.toml")


class PointError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Accepted values
# -----------------------------------------------------------------------------

# The ranges keep every cell that the point sets inside its builder's limits:
# the EA tail of i_ea / ib fingers stays within 1000, the CA level resistor
# within 0.51 um to 1000 um, and the mirrors' rows within 1000 fingers.
CURRENTS = {"i_ea": (1e-6, 50e-6), "ib": (50e-9, 5e-6)}
COUNTS   = {"k": (1, 16, 1), "pair_fingers": (4, 64, 4), "load_fingers": (4, 64, 4)}
SIZES    = ("unit", "load_unit")
WIDTH    = (0.42, 100)
LENGTH   = (0.5, 20)
CAPACITORS = ("cc", "cm")

TABLES = {
    "design":          ("i_ea", "k", "ib", "unit", "cc", "cm"),
    "error_amplifier": ("pair_fingers", "load_unit", "load_fingers"),
}


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _on_grid(value):
    return abs(value * 1000 / GRID_NM - round(value * 1000 / GRID_NM)) < 1e-6


def check_value(key, value):
    """The reason a value of the design point is refused, or None."""
    if key in CURRENTS:
        low, high = CURRENTS[key]
        if not _number(value) or not low <= value <= high:
            return f"must be a current of {low:g} A to {high:g} A"
    elif key in COUNTS:
        low, high, step = COUNTS[key]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high or value % step:
            multiple = f" and a multiple of {step}" if step > 1 else ""
            return f"must be a whole number from {low} to {high}{multiple}"
    elif key in SIZES:
        if not isinstance(value, list) or len(value) != 2 or not all(_number(item) for item in value) \
                or not WIDTH[0] <= value[0] <= WIDTH[1] or not LENGTH[0] <= value[1] <= LENGTH[1] \
                or not all(_on_grid(item) for item in value):
            return (f"must be [w, l] in um, w from {WIDTH[0]:g} to {WIDTH[1]:g} and l from {LENGTH[0]:g} "
                    f"to {LENGTH[1]:g}, on the {GRID_NM / 1000:g} um grid")
    elif key in CAPACITORS:
        low, high = mimarray.target_range()
        if not _number(value) or not low <= value <= high:
            return f"must be a capacitance of {low:g} F to {high:g} F, which a MiM array can meet"
    return None


def check(values, path):
    """Refuse a design point that lacks a key or holds a value out of range, naming both."""
    for table, keys in TABLES.items():
        found = values.get(table)
        if not isinstance(found, dict):
            raise PointError(f"{path}: no [{table}] table")
        missing = [key for key in keys if key not in found]
        if missing:
            raise PointError(f"{path}: the [{table}] table needs {', '.join(missing)}")
        for key in keys:
            reason = check_value(key, found[key])
            if reason:
                raise PointError(f"{path}: [{table}] {key} = {found[key]!r} {reason}")
    return values


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def tables(path=FILE):
    """The tables of a design-point file, every value checked, or a clear error.

    This module imports nothing of the sizing code, so a layout build can read
    the point without sympy and numpy.
    """
    try:
        with open(path, "rb") as stream:
            values = tomllib.load(stream)
    except FileNotFoundError:
        raise PointError(f"{path}: no such design-point file") from None
    except IsADirectoryError:
        raise PointError(f"{path}: is a folder, not a design-point file") from None
    except OSError as error:
        raise PointError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise PointError(f"{path}: unreadable design point (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path}: unreadable design point ({error})") from None
    return check(values, path)
