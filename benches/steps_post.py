# =============================================================================
# steps_post.py : load-step and line-step figures from VOUT records
# =============================================================================

import math
import os
import sys

from inshape.core.figures import FigureError, read_file

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

FIRST  = 0.2e-6       # start of the first edge, s
SECOND = 10.2e-6      # start of the edge back, s
EDGE   = 1e-6         # edge time, s
END    = 20.2e-6      # tran stop of both decks, s
BAND   = 0.018        # settling band, 1 % of 1.8 V
START  = 1e-3         # most distance of the record's first VOUT from the checked operating point, V
ROWS   = 100          # fewest rows of a record
OFF    = 1e6          # every figure of a run not in ON, mV or us

LOADS = ("light", "heavy")


class PostError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def record(path, end=END):
    """Time and VOUT columns of a wrdata record that spans the deck's tran."""
    times, values = [], []
    try:
        stream = open(path)
    except FileNotFoundError:
        raise PostError(f"{path}: no such record") from None
    except OSError as error:
        raise PostError(f"{path}: unreadable ({error.strerror or error})") from None
    with stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise PostError(f"{path}, line {number}: {len(words)} columns, not 2")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise PostError(f"{path}, line {number}: unreadable {line.strip()[:60]!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise PostError(f"{path}, line {number}: {line.strip()[:60]!r} is not finite")
            if times and time <= times[-1]:
                raise PostError(f"{path}, line {number}: time does not rise")
            times.append(time)
            values.append(value)
    if len(times) < ROWS:
        raise PostError(f"{path}: {len(times)} rows, fewer than {ROWS}")
    if times[0] > 0 or times[-1] < end * (1 - 1e-6):
        raise PostError(f"{path}: spans {times[0]:g} s to {times[-1]:g} s, not 0 to {end:g} s")
    return times, values


def at(times, values, moment):
    """VOUT at moment, interpolated between the two samples around it."""
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PostError(f"the record ends at {times[-1]:g} s, before {moment:g} s")


# -----------------------------------------------------------------------------
# One edge
# -----------------------------------------------------------------------------

def edge(times, values, start, stop, before, after, band=BAND):
    """Response to an edge that starts at start, up to stop.

    before and after are VOUT's settled levels before and after the edge.
    Returns the largest fall and the largest rise from before, and the time
    from start to the last moment outside the band around after, which is 0
    if VOUT never leaves it.
    """
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(inside) < 2:
        raise PostError(f"fewer than 2 samples from {start * 1e6:g} us to {stop * 1e6:g} us")
    last = at(times, values, stop)
    if abs(last - after) > band:
        raise PostError(f"VOUT lies {abs(last - after) * 1e3:.2f} mV from its settled level at {stop * 1e6:g} us, "
                        f"outside the {band * 1e3:g} mV band, so it settles after the record's window")
    fall = before - min(value for _, value in inside)
    rise = max(value for _, value in inside) - before

    settle = 0.0
    for index in range(len(inside) - 1, 0, -1):
        time, value = inside[index - 1]
        if abs(value - after) > band:
            later, next_value = inside[index]
            # the band edge is crossed between this sample and the next
            limit = after + math.copysign(band, value - after)
            share = (value - limit) / (value - next_value)
            settle = time + share * (later - time) - start
            break
    return dict(fall=fall, rise=rise, settle=settle)


def started(times, values, level, path):
    """The record must start at the checked operating point."""
    if abs(values[0] - level) > START:
        raise PostError(f"{path}: VOUT starts at {values[0] * 1e3:.2f} mV, {abs(values[0] - level) * 1e3:.2f} mV "
                        f"from the checked operating point, so the tran started elsewhere")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def deck(folder, names):
    """The deck's state_on, which must be 0 or 1, and its settled levels in V."""
    path = os.path.join(folder, "run.log")
    found = read_file(path, ["state_on", *names])
    if found["state_on"] not in (0.0, 1.0):
        raise PostError(f"{path}: state_on is {found['state_on']:g}, not 0 or 1")
    return bool(found["state_on"]), {name: found[name] * 1e-3 for name in names}


def loadstep(folder):
    """undershoot_mv, overshoot_mv, settle_up_us and settle_down_us of the load step."""
    on, level = deck(folder, ["vout_light_mv", "vout_heavy_mv"])
    if not on:
        return dict(undershoot_mv=OFF, overshoot_mv=OFF, settle_up_us=OFF, settle_down_us=OFF)
    light, heavy = level["vout_light_mv"], level["vout_heavy_mv"]
    path = os.path.join(folder, "loadstep.txt")
    times, values = record(path)
    started(times, values, light, path)
    up = edge(times, values, FIRST, SECOND, light, heavy)
    down = edge(times, values, SECOND, END, heavy, light)
    return dict(undershoot_mv=up["fall"] * 1e3, overshoot_mv=down["rise"] * 1e3,
                settle_up_us=up["settle"] * 1e6, settle_down_us=down["settle"] * 1e6)


def larger(found, name):
    """The larger of the light-load and heavy-load figure."""
    return max(found[f"{name}_{load}"] for load in LOADS)


def linestep(folder):
    """Largest deviation and longest settling time at each load, and the larger of the two loads."""
    names = [f"vout_{load}{far}_mv" for load in LOADS for far in ("", "_far")]
    on, level = deck(folder, names)
    if not on:
        out = {f"{name}_{load}_{unit}": OFF for load in LOADS for name, unit in (("deviation", "mv"), ("settle", "us"))}
        return out | dict(deviation_mv=OFF, settle_us=OFF)
    found = {}
    for number, load in enumerate(LOADS, 1):
        rest, far = level[f"vout_{load}_mv"], level[f"vout_{load}_far_mv"]
        path = os.path.join(folder, f"linestep_{number}.txt")
        times, values = record(path)
        started(times, values, rest, path)
        edges = (edge(times, values, FIRST, SECOND, rest, far), edge(times, values, SECOND, END, far, rest))
        found[f"deviation_{load}"] = max(max(each["fall"], each["rise"]) for each in edges) * 1e3
        found[f"settle_{load}"] = max(each["settle"] for each in edges) * 1e6
    out = {}
    for load in LOADS:
        out[f"deviation_{load}_mv"] = found[f"deviation_{load}"]
        out[f"settle_{load}_us"] = found[f"settle_{load}"]
    out["deviation_mv"] = larger(found, "deviation")
    out["settle_us"] = larger(found, "settle")
    return out


BENCHES = {"loadstep": loadstep, "linestep": linestep}


def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    environment = os.environ if environment is None else environment
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: steps_post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = environment.get("SIGNOFF_DIR", "").strip()
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        out = BENCHES[arguments[0]](folder)
    except (PostError, FigureError) as error:
        print(f"steps_post: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
