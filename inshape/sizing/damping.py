# =============================================================================
# damping.py : damping ratio and equivalent margin of a step response
# =============================================================================
"""Fit of a small-signal step response as a constant, one or two exponentials
and one or two decaying sinusoids, with the order read from the record.

The response after the step is fitted by weighted least squares at the
record's own samples, each weighted by the time it stands for, so the misfit
is an rms over time and carries no error of interpolation between the
simulator's samples, which are 40 ns apart where ringing of 3 MHz is
resolved with eight to a period. The amplitudes are solved linearly at each
trial (variable projection), so only the rates are searched, by
Levenberg-Marquardt with Kaufman's Jacobian. A pair is held as its decay rate
and signed frequency: a frequency below zero splits the pair into two real
poles, so a response that does not ring is fitted by the same terms, and one
exponential and a split pair hold the orders with no pair at all.

The orders form a chain in which each holds the one before it: one
exponential and a pair (1, 1), two and a pair (2, 1), one and two pairs
(1, 2), two and two pairs (2, 2). Each is refined from seeds of three kinds:
a coarse grid of (1, 1), searched at once by its small normal equations; the
fit of the order below with the added term found the same way on a grid
beside the fitted rates; and the poles of a matrix pencil of the record
resampled uniformly, from the singular vectors of its Hankel matrix. Every
seed takes a few steps and the best goes on alone. Along the chain a larger
order is taken only where it cuts the misfit to FALL of the order taken or
less, and the chain stops once that misfit is below FLOOR (see _select).

The least damped significant pair is converted into the phase margin of a
second-order loop with the same closed-loop damping ratio. Overshoot past the
final value is not used, because ringing that rides on the outer loop's slow
tail barely crosses it.
"""

import math
from dataclasses import dataclass

import numpy as np

# -----------------------------------------------------------------------------
# Fit settings
# -----------------------------------------------------------------------------

GRID = 400              # uniform samples of the resampled record, for the seeds only
RATES = np.geomspace(0.3, 3000, 15)      # decay rates searched, per window
FREQUENCIES = np.geomspace(1, 2000, 20)  # pair frequencies searched, rad per window
SPLITS = (0.95, 0.7, 0.4)                # real-pair half splits searched, share of the decay rate
SEEDS = 3               # coarse points refined
ORDERS = ((1, 1), (2, 1), (1, 2), (2, 2))  # (exponentials, pairs), each holding the one before
FALL = 0.5              # a larger order is taken where it cuts the rms misfit to this share or less
FLOOR = 2e-4            # misfit, share of the excursion, below which no larger order is sought
SETTLE = 1.0            # nepers that every term must fall over the record
SIGNIFICANT = 0.02      # a term counts above this share of the response's excursion
ALIASED = 1e-3          # misfit below which a larger order's unresolved pair is taken as aliasing
CANCEL = 5.0            # a term this many times the excursion cancels another, so its order is not taken
ONSET = 1e-3            # share of the excursion that marks the step's arrival
NOISE_MARGIN = 5        # arrival stands this factor above the first samples' noise
BASELINE = 10           # first samples, before the step, that set the level and its noise
MIN_SAMPLES = 50        # written samples after the step
MIN_PER_PERIOD = 8      # written samples in one period of the ringing
MAX_RESIDUAL = 0.01     # rms misfit over the excursion
REFINE_STEPS = 60       # steps of the best seed of an order
EXACT = 1e-9            # misfit, share of the excursion, at which a fit stops as exact
TRIAL_STEPS = 8         # steps from every seed before the best one of an order goes on alone
LIMIT = 1e4             # largest rate or frequency, per window, that a fit may reach
GROWTH = 30             # fastest growth, nepers per window, that a fit may reach


class DampingError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    zeta: float         # damping ratio of the least damped significant pair, 1 where the response does not ring
    natural: float      # natural frequency of that pair, rad/s, 0 where there is none
    slow: float         # decay rate of the slowest significant real pole, 1/s, negative where it grows
    settled: bool       # every significant pole decays
    residual: float     # rms misfit over the response's excursion
    poles: tuple        # every significant pole, rad/s
    order: tuple = (1, 1)   # exponentials and pairs of the chosen fit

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


def fit_file(path, edge=0.0, flat=0.0, end=None):
    """Fit of a wrdata step record; with end, a record that stops short of that time is refused."""
    try:
        return fit(*read_response(path), edge=edge, flat=flat, end=end)
    except DampingError as error:
        message = str(error)
        raise DampingError(message if message.startswith(str(path)) else f"{path}: {message}") from None


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit(time, value, edge=0.0, flat=0.0, end=None):
    """Damping ratio and natural frequency of the least damped ringing in a step response.

    The record starts before the step. The step is found where the value
    first leaves its starting level, and the fit begins edge seconds later,
    once the input has stopped moving. An excursion of flat or less is
    refused as no response at all. With end, the time at which the bench
    stops the record, a record whose last sample falls more than one sample
    interval short of it is refused as cut.

    A response without a significant pair, or whose pairs do not ring, is
    taken as critically damped, the least damping of a second-order response
    that does not ring. One that grows, or whose ringing falls by less than
    SETTLE nepers over the record, is not settled and has a margin of 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise DampingError("time and value must be two columns of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DampingError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise DampingError("time runs backwards")
    if end is not None and len(time):
        interval = float(np.diff(time).max()) if len(time) > 1 else 0.0
        if end - time[-1] > interval * (1 + 1e-6):
            raise DampingError(f"the record ends at {time[-1]:.4g} s, short of the bench's step window, "
                               f"which ends at {end:.4g} s, so the file is cut or the simulation stopped early")
    if len(time) < MIN_SAMPLES:
        raise DampingError(f"only {len(time)} samples, at least {MIN_SAMPLES} are needed")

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

    # the record's samples on a window of unit length, in units of the excursion,
    # each weighted by the square root of the time it stands for
    tau = (time[inside] - start) / window
    samples = (value[inside] - level) / excursion
    share = np.empty_like(tau)
    share[1:-1] = (tau[2:] - tau[:-2]) / 2
    share[0] = (tau[1] - tau[0]) / 2 + tau[0]
    share[-1] = (tau[-1] - tau[-2]) / 2
    data = _Data(tau, samples, np.sqrt(share / share.sum()))

    (order, rates, weights, residual), _ = _select(data)
    if residual > MAX_RESIDUAL:
        raise DampingError(f"the fit leaves {100 * residual:.3g} % of the excursion unexplained (rms), "
                           f"more than {100 * MAX_RESIDUAL:g} %, so the record is noisy or not a step response")

    kept = [(pole, size) for pole, size in _terms(tau, order, rates, weights) if size >= SIGNIFICANT]
    if not kept:
        raise DampingError("no term of the fit carries a significant part of the response")
    poles = np.array([pole for pole, _ in kept])
    pairs = poles[poles.imag > 0]
    real = poles[poles.imag == 0]
    slowest = real[np.argmax(real.real)] if len(real) else None
    slow = -slowest.real / window if slowest is not None else 0.0
    if len(pairs):
        ringing = pairs[np.argmin(-pairs.real / np.abs(pairs))]
        zeta = float(-ringing.real / abs(ringing))
        natural = float(abs(ringing)) / window
    else:
        zeta, natural = 1.0, 0.0

    # A pair that falls by less than SETTLE over the record rings on, so it
    # gives no margin rather than an error.
    settled = bool(np.all(poles.real < 0) and np.all(-pairs.real >= SETTLE))
    if settled and len(pairs) and not _resolved(tau, ringing):
        raise DampingError(f"the ringing near {ringing.imag / window / (2 * math.pi):.3g} Hz is sampled "
                           f"with fewer than {MIN_PER_PERIOD} points a period")
    if settled and slowest is not None and -slowest.real < SETTLE:
        raise DampingError(f"the record ends before one time constant of the slow settling "
                           f"({window / -slowest.real:.3g} s against {window:.3g} s)")
    scaled = tuple(complex(pole) / window for pole in poles)
    return Fit(zeta, float(natural), float(slow), settled, float(residual), scaled, order)


@dataclass
class _Data:
    tau: np.ndarray     # sample times on the unit window
    samples: np.ndarray  # values in units of the excursion
    root: np.ndarray    # square roots of the samples' time shares, summing in square to 1

    @property
    def target(self):
        return self.samples * self.root


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def _decays(rates, tau):
    """exp(-rate tau), one column for each rate; a growing term is capped far above any response."""
    exponent = np.multiply.outer(tau, -np.asarray(rates, dtype=float))
    return np.exp(np.minimum(exponent, 300, out=exponent))


def _pair_columns(decays, frequencies, tau):
    """The two columns of each pair, side by side for arrays of decays and signed frequencies.

    A negative frequency splits the pair into two real poles that far either
    side of its decay rate; at zero the pair is a double real pole. The
    columns run smoothly through zero, so a fit can pass from ringing to not.
    """
    decays = np.atleast_1d(np.asarray(decays, dtype=float))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if len(decays) == 1:
        return _one_pair(float(decays[0]), float(frequencies[0]), tau)
    phase = np.outer(tau, np.abs(frequencies))
    envelope = _decays(decays, tau)
    ringing = frequencies > 0
    split = np.abs(frequencies)
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        upper = _decays(decays - split, tau)
        lower = _decays(decays + split, tau)
        cosine = np.where(ringing, envelope * np.cos(phase), (upper + lower) / 2)
        sine = np.where(ringing, envelope * np.sin(phase), (upper - lower) / 2) / np.where(split > 0, split, 1.0)
    sine = np.where(split * tau.max(initial=0.0) > 1e-6, sine, envelope * tau[:, None])
    return np.stack([cosine, sine], axis=2).reshape(len(tau), 2 * len(decays))


def _one_pair(decay, frequency, tau):
    """The two columns of one pair, as _pair_columns."""
    columns = np.empty((len(tau), 2))
    split = abs(frequency)
    if split * tau[-1] <= 1e-6:
        envelope = np.exp(np.minimum(-decay * tau, 300))
        columns[:, 0] = envelope
        columns[:, 1] = envelope * tau
    elif frequency > 0:
        envelope = np.exp(np.minimum(-decay * tau, 300))
        columns[:, 0] = envelope * np.cos(frequency * tau)
        columns[:, 1] = envelope * np.sin(frequency * tau) / frequency
    else:
        upper = np.exp(np.minimum((split - decay) * tau, 300))
        lower = np.exp(np.minimum(-(split + decay) * tau, 300))
        columns[:, 0] = (upper + lower) / 2
        columns[:, 1] = (upper - lower) / (2 * split)
    return columns


def _basis(tau, order, rates):
    """Constant, exponential and pair columns of an order: rates, then decay and signed frequency of each pair."""
    exponentials, pairs = order
    columns = np.empty((len(tau), 1 + exponentials + 2 * pairs))
    columns[:, 0] = 1.0
    for index in range(exponentials):
        columns[:, 1 + index] = np.exp(np.minimum(-rates[index] * tau, 300))
    for index in range(pairs):
        first = exponentials + 2 * index
        columns[:, 1 + first:3 + first] = _one_pair(rates[first], rates[first + 1], tau)
    return columns


def _slopes(tau, order, rates, basis):
    """Derivative of each basis column by each rate, as (rate, column, derivative) triples."""
    exponentials, pairs = order
    found = [(index, 1 + index, -tau * basis[:, 1 + index]) for index in range(exponentials)]
    for index in range(pairs):
        decay, frequency = rates[exponentials + 2 * index:exponentials + 2 * index + 2]
        first = 1 + exponentials + 2 * index
        found.append((exponentials + 2 * index, first, -tau * basis[:, first]))
        found.append((exponentials + 2 * index, first + 1, -tau * basis[:, first + 1]))
        delta = 1e-6 * max(1.0, abs(frequency))
        moved = (_one_pair(decay, frequency + delta, tau) - basis[:, first:first + 2]) / delta
        found.append((exponentials + 2 * index + 1, first, moved[:, 0]))
        found.append((exponentials + 2 * index + 1, first + 1, moved[:, 1]))
    return found


def _project(data, order, rates):
    """Amplitudes by weighted least squares and the weighted misfit, for fixed rates, with the solve's parts."""
    basis = _basis(data.tau, order, rates)
    weighted = basis * data.root[:, None]
    scale = np.linalg.norm(weighted, axis=0)
    scale[~(scale > 0) | ~np.isfinite(scale)] = 1.0
    target = data.target
    try:
        unit, upper = np.linalg.qr(weighted / scale)
        weights = np.linalg.solve(upper, unit.T @ target) / scale
    except np.linalg.LinAlgError:
        unit = None
        weights = np.linalg.lstsq(weighted / scale, target, rcond=None)[0] / scale
    error = target - weighted @ weights
    if not np.all(np.isfinite(error)):
        error = np.full_like(error, np.inf)
    return weights, error, (basis, unit)


def _jacobian(data, order, rates, weights, parts):
    """Derivative of the weighted misfit by each rate, in Kaufman's form of variable projection.

    It is the columns' derivatives times the amplitudes, less their part
    that the columns already hold.
    """
    basis, unit = parts
    moved = np.zeros((len(data.tau), len(rates)))
    for rate, column, slope in _slopes(data.tau, order, rates, basis):
        moved[:, rate] += slope * weights[column]
    moved *= data.root[:, None]
    if unit is None:
        unit, _ = np.linalg.qr(_unit(basis * data.root[:, None]))
    return -(moved - unit @ (unit.T @ moved))


def _decay_rates(order):
    """Indices of the exponentials' rates and the pairs' decays among an order's rates."""
    exponentials, pairs = order
    return list(range(exponentials)) + [exponentials + 2 * index for index in range(pairs)]


def _refine(data, order, seed, steps=REFINE_STEPS):
    """Levenberg-Marquardt on the rates; the seed stands where it does not help."""
    values = np.array(seed, dtype=float)
    weights, error, parts = _project(data, order, values)
    cost = float(error @ error)
    if not math.isfinite(cost):
        return values, weights, math.inf
    jacobian = _jacobian(data, order, values, weights, parts)
    damping = 1e-3
    for _ in range(steps):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            try:
                trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            if np.abs(trial).max() > LIMIT or trial[_decay_rates(order)].min() < -GROWTH:
                damping *= 10
                continue
            trial_weights, trial_error, trial_parts = _project(data, order, trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-9 * cost
                values, weights, error, cost = trial, trial_weights, trial_error, trial_cost
                jacobian = _jacobian(data, order, values, weights, trial_parts)
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved or cost < EXACT ** 2:
            break
    return values, weights, math.sqrt(cost)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

class _Grid(_Data):
    """The record on a uniform grid over the unit window, with the coarse grid's columns, for the search."""

    def __init__(self, data):
        tau = np.linspace(0.0, 1.0, GRID)
        super().__init__(tau, np.interp(tau, data.tau, data.samples), np.full(GRID, 1 / math.sqrt(GRID)))
        self.pairs = _unit(_pair_columns(PAIRS[:, 0], PAIRS[:, 1], tau))
        self.pair_gram = _block_gram(self.pairs, 2)
        self.exponentials = _unit(_decays(RATES, tau))


def _candidate_pairs():
    """Decay and signed frequency of every pair on the coarse grid."""
    found = []
    for decay in RATES:
        for frequency in np.concatenate([-decay * np.array(SPLITS), [0.0], FREQUENCIES]):
            found.append((decay, frequency))
    return np.array(found)


PAIRS = _candidate_pairs()


def _unit(columns):
    """Columns scaled to unit length, zero columns left at zero."""
    norms = np.linalg.norm(columns, axis=0)
    return columns / np.where(norms > 0, norms, 1.0)


def _best_additions(fixed, candidates, target, width, count, gram=None):
    """Indices of the best count candidate blocks of width columns added to the fixed ones, and their misfits.

    candidates holds the blocks side by side, each column of unit length;
    gram, where given, holds each block's own inner products. The part of a
    block that the fixed columns hold is taken out of its inner products, and
    the misfit of every block is found at once from its small normal
    equations.
    """
    basis, _ = np.linalg.qr(_unit(fixed))
    left = target - basis @ (basis.T @ target)
    blocks = candidates.shape[1] // width
    held = (basis.T @ candidates).T.reshape(blocks, width, -1)
    if gram is None:
        gram = _block_gram(candidates, width)
    rest = gram - held @ held.transpose(0, 2, 1)
    moment = (candidates.T @ left).reshape(blocks, width)
    # a column that the fixed ones already hold adds nothing
    diagonal = np.diagonal(rest, axis1=1, axis2=2)
    moment = np.where(diagonal > 1e-9, moment, 0.0)
    rest = rest + np.eye(width) * (1e-12 + np.where(diagonal > 1e-9, 0.0, 1.0))[:, None, :]
    gain = np.einsum("bi,bi->b", moment, np.linalg.solve(rest, moment[..., None])[..., 0])
    misfit = float(left @ left) - gain
    best = np.argsort(misfit)[:count]
    return best, misfit[best]


def _block_gram(columns, width):
    """Inner products of the columns within each block of width."""
    stacked = columns.T.reshape(columns.shape[1] // width, width, -1)
    return stacked @ stacked.transpose(0, 2, 1)


def _coarse(grid):
    """Best points of the base order on the coarse grid, found at once for every rate, decay and frequency."""
    found = []
    for index, rate in enumerate(RATES):
        fixed = np.stack([np.ones_like(grid.tau), grid.exponentials[:, index]], axis=1)
        best, misfit = _best_additions(fixed, grid.pairs, grid.samples, 2, SEEDS, grid.pair_gram)
        found += [(error, (rate, *PAIRS[pair])) for pair, error in zip(best, misfit)]
    found.sort(key=lambda item: item[0])
    return [np.array(rates) for _, rates in found[:SEEDS]]


def _tail(grid):
    """Rate of the one exponential that best fits the response beside a constant, on a fine grid of rates."""
    rates = np.geomspace(RATES[0] / 3, RATES[-1], 200)
    best, _ = _best_additions(np.ones((len(grid.tau), 1)), _unit(_decays(rates, grid.tau)), grid.samples, 1, 1)
    return float(rates[best[0]])


def _extended(grid, order, rates, added, count=2):
    """Seeds of the order with one more exponential or pair, found on the grid beside the fitted rates."""
    exponentials, _ = order
    fixed = _basis(grid.tau, order, rates)
    if added == "exponential":
        best, _ = _best_additions(fixed, grid.exponentials, grid.samples, 1, count)
        return [np.concatenate([rates[:exponentials], [RATES[index]], rates[exponentials:]]) for index in best]
    best, _ = _best_additions(fixed, grid.pairs, grid.samples, 2, count, grid.pair_gram)
    return [np.concatenate([rates, PAIRS[index]]) for index in best]


def _pencil_basis(grid):
    """Right singular vectors of the Hankel matrix of the resampled record, strongest first."""
    length = len(grid.samples) // 3
    hankel = np.lib.stride_tricks.sliding_window_view(grid.samples, length + 1)
    return np.linalg.svd(hankel, full_matrices=False)[2]


def _pencil(grid, right, count):
    """Poles of a matrix pencil of count poles beside the constant, on the unit window."""
    kept = right[:count + 1].T
    shifted = np.linalg.lstsq(kept[:-1], kept[1:], rcond=None)[0]
    roots = np.linalg.eigvals(shifted)
    roots = roots[np.abs(roots) > 1e-12]
    poles = np.log(roots.astype(complex)) / (grid.tau[1] - grid.tau[0])
    # the pole nearest zero is the constant
    return np.delete(poles, np.argmin(np.abs(poles)))


def _pencil_seed(poles, order):
    """Rates of an order from pencil poles, or None where they do not fit its shape."""
    exponentials, pairs = order
    upper = sorted([pole for pole in poles if pole.imag > 1e-9], key=lambda pole: pole.real)
    real = sorted([pole.real for pole in poles if abs(pole.imag) <= 1e-9], reverse=True)
    if len(upper) > pairs:
        return None
    found = [(-pole.real, pole.imag) for pole in upper]
    while len(found) < pairs and len(real) >= exponentials + 2:
        # the two fastest real poles left make a split pair
        first, second = real.pop(), real.pop()
        found.append((-(first + second) / 2, -abs(first - second) / 2 - 1e-6))
    if len(found) < pairs or len(real) != exponentials:
        return None
    return np.array([-pole for pole in real] + [value for item in found for value in item])


def _select(data):
    """Fits of the orders along the chain, and the one chosen, as (order, rates, weights, misfit).

    The least order is taken that no larger one beats by a significant fall
    of the misfit, to FALL of it or less, and the chain stops once the order
    taken leaves no more than FLOOR unexplained. An order whose terms cancel
    one another, one larger than CANCEL times the excursion, fits by the
    difference of two large terms and is passed over. So is one whose
    significant pair rings faster than the record's samples resolve, where
    the order taken leaves no more than ALIASED unexplained: such a pair fits
    the last small misfit between the simulator's samples, not ringing of the
    loop. Where the order taken leaves more, the pair is taken, and the fit
    then fails on its sampling.
    """
    grid = _Grid(data)
    try:
        right = _pencil_basis(grid)
    except np.linalg.LinAlgError:
        right = None

    def pencil(order):
        try:
            return _pencil_seed(_pencil(grid, right, order[0] + 2 * order[1]), order)
        except (np.linalg.LinAlgError, TypeError):
            return None

    def seeds(order):
        if order == (1, 1):
            tail = np.array([_tail(grid)])
            return _coarse(grid) + _extended(grid, (1, 0), tail, "pair") + [pencil(order)]
        if order == (2, 1):
            return _extended(grid, (1, 1), fitted[(1, 1)][0], "exponential") + [pencil(order)]
        if order == (1, 2):
            return _extended(grid, (1, 1), fitted[(1, 1)][0], "pair") + [pencil(order)]
        return (_extended(grid, (2, 1), fitted[(2, 1)][0], "pair")
                + _extended(grid, (1, 2), fitted[(1, 2)][0], "exponential") + [pencil(order)])

    fitted = {}
    chosen = None
    for order in ORDERS:
        if chosen is not None and chosen[3] <= FLOOR:
            break
        # a few steps from every seed, then the best goes on alone
        tried = [_refine(data, order, seed, TRIAL_STEPS) for seed in seeds(order)
                 if seed is not None and np.all(np.isfinite(seed))]
        leader = min(tried, key=lambda found: found[2])
        rates, weights, misfit = fitted[order] = _refine(data, order, leader[0])
        if chosen is None:
            chosen = (order, rates, weights, misfit)
            continue
        terms = _terms(data.tau, order, rates, weights)
        if max(size for _, size in terms) > CANCEL or not misfit < FALL * chosen[3]:
            continue
        resolved = all(_resolved(data.tau, pole) for pole, size in terms if size >= SIGNIFICANT and pole.imag > 0)
        if resolved or chosen[3] > ALIASED:
            chosen = (order, rates, weights, misfit)
    return chosen, fitted


def _resolved(tau, pole):
    """Whether the samples resolve a pair's ringing: MIN_PER_PERIOD samples a period while it lasts.

    The pair lasts three time constants or to the record's end, and the
    longest sample interval over that time counts.
    """
    period = 2 * math.pi / pole.imag
    lasting = min(1.0, 3 / -pole.real) if pole.real < 0 else 1.0
    last = min(int(np.searchsorted(tau, tau[0] + lasting)), len(tau) - 1)
    spacing = float(np.diff(tau[:last + 1]).max(initial=0.0))
    return spacing * MIN_PER_PERIOD <= period


def _terms(tau, order, rates, weights):
    """Each pole of the fit, on the unit window, with the largest size of its term over the window.

    A pair's pole is its upper member. A pair split into two real poles
    gives each pole its own term.
    """
    exponentials, pairs = order
    terms = []
    for index in range(exponentials):
        rate = rates[index]
        terms.append((complex(-rate, 0.0), float(np.abs(weights[1 + index] * _decays([rate], tau)).max())))
    for index in range(pairs):
        decay, frequency = rates[exponentials + 2 * index:exponentials + 2 * index + 2]
        cosine, sine = weights[1 + exponentials + 2 * index:3 + exponentials + 2 * index]
        if frequency < 0:
            split = -frequency
            for sign in (1, -1):
                amplitude = cosine / 2 + sign * sine / (2 * split)
                pole = -decay + sign * split
                terms.append((complex(pole, 0.0), float(np.abs(amplitude * _decays([-pole], tau)).max())))
        else:
            size = float(np.abs(_pair_columns([decay], [frequency], tau) @ [cosine, sine]).max())
            terms.append((complex(-decay, max(frequency, 0.0)), size))
    return terms
