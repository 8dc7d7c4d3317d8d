# =============================================================================
# loopgain_post.py : step-response and model margins of the loopgain bench
# =============================================================================

import math
import os
import re
import sys

# The fit's small matrices run several times slower on many BLAS threads,
# so a run by hand takes the single thread that signoff sets.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from inshape.core.figures import FigureError, read_file  # noqa: E402
from inshape.sizing import damping  # noqa: E402

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

LOADS = (50e-6, 200e-6, 1e-3, 5e-3, 20e-3)
EDGE = 10e-9              # edge of the load step, s
END = 5.2e-6              # end of the deck's tran, where every step record must reach, s
FLAT = 1e-6               # least excursion of a step response, V
OFF_AGREEMENT = 180.0     # agreement figure of a load that is not in ON

DECK_FIGURES = ("state", "tian_pm", "tian_ugf", "broken_pm")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITANCE = re.compile(r"\s*((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)F?\s*$", re.I)


class PostError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def setting(environment, name):
    value = environment.get(name, "").strip()
    if not value:
        raise PostError(f"{name} is not set")
    return value


def capacitance(text):
    """Farads from a load capacitance as the configuration prints it, such as 100p."""
    match = CAPACITANCE.match(text)
    if not match:
        raise PostError(f"SIGNOFF_CLOAD {text!r} is not a capacitance such as 100p")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"SIGNOFF_CLOAD {text!r} must be a positive capacitance")
    return value


def deck_figures(path, count=len(LOADS)):
    """The deck's figures of each load from its log, as {name: value}."""
    names = [f"{name}_{load}" for load in range(1, count + 1) for name in DECK_FIGURES]
    found = read_file(path, names)
    for load in range(1, count + 1):
        if found[f"state_{load}"] not in (0.0, 1.0):
            raise PostError(f"{path}: state_{load} is {found[f'state_{load}']:g}, not 0 or 1")
    return found


def step_margins(folder, figures, count=len(LOADS)):
    """Fitted damping ratio and equivalent margin of each load in ON, by load number."""
    found = {}
    for load in range(1, count + 1):
        if not figures[f"state_{load}"]:
            continue
        path = os.path.join(folder, f"step_{load}.txt")
        try:
            fit = damping.fit_file(path, edge=EDGE, flat=FLAT, end=END)
        except damping.DampingError as error:
            raise PostError(str(error)) from None
        found[load] = (fit.zeta, fit.margin)
    return found


def model_margins(corner, vin, cload):
    """Outer-loop margin of the sizing model at each load, from the committed design point."""
    from inshape.sizing import loopmodel, oppoints, point, search

    try:
        kit = search.Kit()
        design = search.read_point(point.FILE)
        if corner not in kit.corners:
            raise PostError(f"SIGNOFF_CORNER {corner!r} is not a corner of the operating-point tables "
                            f"({', '.join(kit.corners)})")
        at = [search.Point(corner, vin, load, cload) for load in LOADS]
        return [margin for margin, _ in search.margins(kit, design, at)]
    except (search.SizingError, oppoints.OpPointError, loopmodel.ModelError) as error:
        raise PostError(f"sizing model at {corner}, {vin:g} V: {error}") from None


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def summary(figures, steps, models, count=len(LOADS)):
    """Every figure of the post script, in print order."""
    out = {}
    for load in range(1, count + 1):
        zeta, margin = steps.get(load, (0.0, 0.0))
        out[f"step_pm_{load}"] = margin
        out[f"step_zeta_{load}"] = zeta
        out[f"model_pm_{load}"] = models[load - 1]
    on = [load for load in range(1, count + 1) if figures[f"state_{load}"]]
    if len(on) < count:
        out["pm_min_deg"] = 0.0
        out["agree_deg"] = OFF_AGREEMENT
        out["model_agree_deg"] = OFF_AGREEMENT
        return out
    margins = {f"tian_pm_{load}": figures[f"tian_pm_{load}"] for load in on}
    margins |= {f"step_pm_{load}": steps[load][1] for load in on}
    out["pm_min_deg"], _ = damping.lowest(margins)
    out["agree_deg"] = max(abs(figures[f"tian_pm_{load}"] - figures[f"broken_pm_{load}"]) for load in on)
    out["model_agree_deg"] = max(abs(figures[f"tian_pm_{load}"] - models[load - 1]) for load in on)
    return out


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = setting(environment, "SIGNOFF_DIR")
        corner = setting(environment, "SIGNOFF_CORNER")
        text = setting(environment, "SIGNOFF_VDD")
        try:
            vin = float(text)
        except ValueError:
            raise PostError(f"SIGNOFF_VDD {text!r} is not a voltage") from None
        cload = capacitance(setting(environment, "SIGNOFF_CLOAD"))
        figures = deck_figures(os.path.join(folder, "run.log"))
        steps = step_margins(folder, figures)
        models = model_margins(corner, vin, cload)
        out = summary(figures, steps, models)
    except (PostError, FigureError) as error:
        print(f"loopgain_post: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
