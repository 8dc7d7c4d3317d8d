# =============================================================================
# damping.py : damping ratio and equivalent margin of a step response
# =============================================================================
"""Fit of a small-signal step response as a constant, a slow exponential and
a decaying sinusoid.

The response after the step is resampled on a uniform grid and fitted by
least squares with exactly those three terms. The amplitudes are solved
linearly at each trial (variable projection), so only the exponential's rate
and the pair's decay rate and squared frequency are searched, first on a
coarse grid and then by Levenberg-Marquardt from its best points. A squared
frequency below zero makes the pair two real poles, so a response that does
not ring is fitted by the same three terms. The pair's damping ratio is
converted into the phase margin of a second-order loop with the same
closed-loop damping ratio. Overshoot past the final value is not used,
because ringing that rides on the outer loop's slow tail barely crosses it.
"""

import math
from dataclasses import dataclass

import numpy as np

# -----------------------------------------------------------------------------
# Fit settings
# -----------------------------------------------------------------------------

GRID = 2000             # uniform samples over the fitted window
COARSE = 4              # every fourth sample in the coarse search
RATES = np.geomspace(0.3, 3000, 15)      # decay rates searched, per window
FREQUENCIES = np.geomspace(1, 2000, 20)  # pair frequencies searched, rad per window
SPLITS = (0.95, 0.7, 0.4)                # real-pair half splits searched, share of the decay rate
SEEDS = 4               # coarse points refined
SETTLE = 1.0            # nepers that every term must fall over the record
SIGNIFICANT = 0.02      # a term counts above this share of the response's excursion
ONSET = 1e-3            # share of the excursion that marks the step's arrival
NOISE_MARGIN = 5        # arrival stands this factor above the first samples' noise
BASELINE = 10           # first samples, before the step, that set the level and its noise
MIN_SAMPLES = 50        # written samples after the step
MIN_PER_PERIOD = 8      # uniform samples in one period of the ringing
MAX_RESIDUAL = 0.01     # rms misfit over the excursion
REFINE_STEPS = 80


class DampingError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    zeta: float         # damping ratio of the ringing pair, 1 where the response does not ring
    natural: float      # natural frequency of that pair, rad/s, 0 where there is none
    slow: float         # decay rate of the slow exponential, 1/s, negative where it grows
    settled: bool       # every significant pole decays
    residual: float     # rms misfit over the response's excursion
    poles: tuple        # every significant pole, rad/s

    @property
    def margin(self):
        return equivalent_margin(self.zeta) if self.settled else 0.0


# -----------------------------------------------------------------------------
# Margin of a damping ratio
# -----------------------------------------------------------------------------

def equivalent_margin(zeta):
    """Phase margin in degrees of the second-order loop whose closed-loop pair has damping ratio zeta."""
    if not math.isfinite(zeta):
        raise DampingError(f"damping ratio {zeta} is not a finite number")
    if zeta <= 0:
        return 0.0
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def lowest(margins):
    """The least margin and its key, from a mapping of key to margin."""
    if not margins:
        raise DampingError("no margins to choose from")
    key = min(margins, key=lambda name: margins[name])
    return margins[key], key


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def read_response(path):
    """Time and value columns of a wrdata file, or a clear error that names the file and line."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise DampingError(f"{path}: no such step-response file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DampingError(f"{path}: unreadable step-response file ({error})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise DampingError(f"{path}, line {number}: expected two finite numbers (time, value), "
                               f"found {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise DampingError(f"{path}: the step-response file is empty")
    time, value = np.array(rows).T
    if np.any(np.diff(time) < 0):
        line = int(np.argmax(np.diff(time) < 0)) + 2
        raise DampingError(f"{path}: time runs backwards near data row {line}")
    return time, value


def fit_file(path, edge=0.0, flat=0.0):
    try:
        return fit(*read_response(path), edge=edge, flat=flat)
    except DampingError as error:
        message = str(error)
        raise DampingError(message if message.startswith(str(path)) else f"{path}: {message}") from None


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit(time, value, edge=0.0, flat=0.0):
    """Damping ratio and natural frequency of the ringing in a step response.

    The record starts before the step. The step is found where the value
    first leaves its starting level, and the fit begins edge seconds later,
    once the input has stopped moving. An excursion of flat or less is
    refused as no response at all.

    A response whose pair does not ring, or rings with less than a
    significant share of the excursion, is taken as critically damped, the
    least damping of a second-order response that does not ring. One that
    grows, or whose ringing falls by less than SETTLE nepers over the record,
    is not settled and has a margin of 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise DampingError("time and value must be two columns of one length")
    if len(time) < MIN_SAMPLES:
        raise DampingError(f"only {len(time)} samples, at least {MIN_SAMPLES} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DampingError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise DampingError("time runs backwards")

    # repeated time points, as at a breakpoint, keep their last value
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]

    # arrival of the step, above the noise of the first samples
    level = np.median(value[:BASELINE])
    deviation = np.abs(value - level)
    excursion = float(deviation.max())
    if excursion <= max(flat, 1e-12 * max(1.0, float(np.abs(value).max()))):
        raise DampingError(f"the response is flat (excursion {excursion:.3g}, at most {flat:.3g})")
    noise = float(np.std(value[:BASELINE]))
    arrival = int(np.argmax(deviation > max(ONSET * excursion, NOISE_MARGIN * noise)))
    start = time[arrival] + edge
    inside = time >= start
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise DampingError(f"only {np.count_nonzero(inside)} samples after the step, "
                           f"at least {MIN_SAMPLES} are needed")
    window = time[-1] - start

    # uniform grid on a window of unit length
    grid = np.linspace(0.0, 1.0, GRID)
    samples = np.interp(start + grid * window, time, value)
    step = grid[1]

    # coarse search, then the best points refined
    seeds = _search(grid[::COARSE], samples[::COARSE])
    rates, weights, misfit = min((_refine(grid, samples, seed) for seed in seeds), key=lambda found: found[2])
    residual = misfit / excursion
    if residual > MAX_RESIDUAL:
        raise DampingError(f"the fit leaves {100 * residual:.2g} % of the excursion unexplained (rms), "
                           f"more than {100 * MAX_RESIDUAL:g} %, so the record is noisy or not a step response")

    terms = _terms(grid, rates, weights)
    kept = [(pole, size) for pole, size in terms if size >= SIGNIFICANT * excursion]
    if not kept:
        raise DampingError("no term of the fit carries a significant part of the response")
    poles = np.array([pole for pole, _ in kept])
    pairs = poles[poles.imag > 0]
    real = poles[poles.imag == 0]
    slowest = real[np.argmax(real.real)] if len(real) else None
    slow = -slowest.real / window if slowest is not None else 0.0
    if len(pairs):
        ringing = pairs[0]
        zeta = float(-ringing.real / abs(ringing))
        natural = float(abs(ringing)) / window
    else:
        zeta, natural = 1.0, 0.0

    # A pair that falls by less than SETTLE over the record rings on, so it
    # gives no margin rather than an error.
    settled = bool(np.all(poles.real < 0) and np.all(-pairs.real >= SETTLE))
    if settled and len(pairs) and ringing.imag * step > 2 * math.pi / MIN_PER_PERIOD:
        raise DampingError(f"the ringing near {ringing.imag / window / (2 * math.pi):.3g} Hz is sampled "
                           f"with fewer than {MIN_PER_PERIOD} points a period")
    if settled and slowest is not None and -slowest.real < SETTLE:
        raise DampingError(f"the record ends before one time constant of the slow settling "
                           f"({window / -slowest.real:.3g} s against {window:.3g} s)")
    scaled = tuple(complex(pole) / window for pole in poles)
    return Fit(zeta, float(natural), float(slow), settled, float(residual), scaled)


def _basis(grid, rates):
    """Constant, exponential and pair columns for the exponential's rate, the pair's decay and its signed frequency.

    A negative frequency stands for a pair split into two real poles, that
    far either side of the decay rate.
    """
    rate, decay, frequency = rates
    columns = [np.ones_like(grid), np.exp(np.clip(-rate * grid, -300, 300))]
    if frequency > 0:
        envelope = np.exp(np.clip(-decay * grid, -300, 300))
        columns += [envelope * np.cos(frequency * grid), envelope * np.sin(frequency * grid) / frequency]
    elif frequency < 0:
        split = -frequency
        upper = np.exp(np.clip((split - decay) * grid, -300, 300))
        lower = np.exp(np.clip((-split - decay) * grid, -300, 300))
        columns += [(upper + lower) / 2, (upper - lower) / (2 * split)]
    else:
        envelope = np.exp(np.clip(-decay * grid, -300, 300))
        columns += [envelope, envelope * grid]
    return np.stack(columns, axis=1)


def _project(grid, samples, rates):
    """Amplitudes by least squares and the misfit, for fixed rates."""
    basis = _basis(grid, rates)
    scale = np.linalg.norm(basis, axis=0)
    scale[~(scale > 0) | ~np.isfinite(scale)] = 1.0
    weights, *_ = np.linalg.lstsq(basis / scale, samples, rcond=None)
    weights = weights / scale
    return weights, samples - basis @ weights


def _search(grid, samples):
    """Best points of a coarse grid of rates, decays and frequencies.

    Ringing a hundred times smaller than the slow tail is lost in the grid
    error of the tail's rate, so the search is also run for the pair alone,
    behind the exponential's rate fitted on its own first.
    """
    found = []
    for rate in RATES:
        found += _pair_grid(grid, samples, rate)
    found.sort(key=lambda item: item[0])
    seeds = [rates for _, rates in found[:SEEDS]]

    tail = _tail_rate(grid, samples)
    behind = sorted(_pair_grid(grid, samples, tail), key=lambda item: item[0])
    return seeds + [rates for _, rates in behind[:SEEDS]]


def _pair_grid(grid, samples, rate):
    found = []
    for decay in RATES:
        for frequency in np.concatenate([-decay * np.array(SPLITS), [0.0], FREQUENCIES]):
            _, error = _project(grid, samples, (rate, decay, frequency))
            found.append((float(error @ error), (rate, decay, frequency)))
    return found


def _tail_rate(grid, samples, steps=40):
    """Rate of the one exponential that best fits the response beside a constant."""
    def misfit(logarithm):
        columns = np.stack([np.ones_like(grid), np.exp(np.clip(-math.exp(logarithm) * grid, -300, 300))], axis=1)
        weights, *_ = np.linalg.lstsq(columns, samples, rcond=None)
        error = samples - columns @ weights
        return float(error @ error)

    logarithms = np.log(np.geomspace(RATES[0], RATES[-1], 4 * len(RATES)))
    best = int(np.argmin([misfit(point) for point in logarithms]))
    low, high = logarithms[max(best - 1, 0)], logarithms[min(best + 1, len(logarithms) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def _refine(grid, samples, seed):
    """Levenberg-Marquardt on the three rates; the seed stands where it does not help."""
    values = np.array(seed, dtype=float)
    weights, error = _project(grid, samples, values)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(REFINE_STEPS):
        jacobian = np.empty((len(grid), len(values)))
        for column in range(len(values)):
            moved = values.copy()
            delta = 1e-7 * max(1.0, abs(values[column]))
            moved[column] += delta
            jacobian[:, column] = (_project(grid, samples, moved)[1] - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_weights, trial_error = _project(grid, samples, trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                values, weights, error, cost = trial, trial_weights, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved:
            break
    return values, weights, math.sqrt(cost / len(grid))


def _terms(grid, rates, weights):
    """Each pole of the fit, on the unit window, with the largest size of its term.

    The pair's pole is its upper member. A pair split into two real poles
    gives each pole its own term.
    """
    rate, decay, frequency = rates
    terms = [(complex(-rate, 0.0), float(np.abs(weights[1] * np.exp(np.clip(-rate * grid, -300, 300))).max()))]
    cosine, sine = weights[2], weights[3]
    if frequency > 0:
        envelope = np.exp(np.clip(-decay * grid, -300, 300))
        size = np.abs(envelope * (cosine * np.cos(frequency * grid) + sine * np.sin(frequency * grid) / frequency))
        terms.append((complex(-decay, frequency), float(size.max())))
    elif frequency < 0:
        split = -frequency
        for sign in (1, -1):
            amplitude = cosine / 2 + sign * sine / (2 * split)
            pole = -decay + sign * split
            terms.append((complex(pole, 0.0), float(np.abs(amplitude * np.exp(np.clip(pole * grid, -300, 300))).max())))
    else:
        envelope = np.exp(np.clip(-decay * grid, -300, 300))
        terms.append((complex(-decay, 0.0), float(np.abs(envelope * (cosine + sine * grid)).max())))
    return terms
