# =============================================================================
# point.py : reader of the committed design point
# =============================================================================

import os
import tomllib

FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "design_point.toml")


class PointError(ValueError):
    pass


def tables(path=FILE):
    """The tables of a design-point file, or a clear error.

    This module imports nothing heavy, so a layout build can read the point
    without the sizing code's sympy and numpy.
    """
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise PointError(f"{path}: no such design-point file") from None
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path}: unreadable design point ({error})") from None
