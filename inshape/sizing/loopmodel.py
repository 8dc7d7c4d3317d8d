# =============================================================================
# loopmodel.py : small-signal model of the current-amplifier LDO
# =============================================================================
"""Two-loop model of the regulator, derived from its nodal equations.

The circuit has six nodes: the pass gate (g), the CA input (x), VOUT (o),
the gate of the PMOS fold (p), the gate of the NMOS 1:K mirror (n) and the
gate of the common-gate input (b). The outer loop is broken at the EA input,
where a test voltage drives gm1 into the gate node and the divider returns
beta times VOUT.

The common-gate input's gate is held only by its replica, about 2 MOhm at
tt, so above a few hundred kHz it follows the CA input through the input
device's own gate-source capacitance Cgs, and the CA's input
transconductance falls by up to a half. With gcg and Cgs at zero the node
drops out and the input's gate is an AC ground.

Signs follow the circuit. A rise of the gate turns the pass device off, so
VOUT falls. A rise of VOUT raises x through Cc, which cuts the current of the
common-gate input, the fold and the 1:K mirror, so the sink on the gate node
falls and the gate rises, as through a Miller capacitor of K Cc. The element
sense is +1 for that order of inversions and -1 for a CA with one inversion
too many.

Three nodes outside the two loops are carried as plain factors of the loop
gain, because each is driven through a device whose input does not load it:
the EA's PMOS diode nodes (Pea, a pole in both halves of the balanced OTA),
its NMOS diode node (Nea, a pole in one half only, so a doublet with its zero
at twice the pole) and the divider tap at the EA input (Pfb). An infinite
frequency leaves its factor out.

The bias lines carry a second path from the EA input. The EA's tail follows
the input's common mode and couples through the tail devices' gate-drain
capacitance into NB, which NMOS-mirrors into PB, whose PMOS source of Ib
feeds the common-gate gate. That current, s Cline / ((1 + s / Pnb)(1 +
s / Ppb)) per volt at the EA input, enters node b beside the EA's own drive
at the gate node, and the divider tap's factor holds for both. A Cline of
zero leaves the path out.

The reference paper ("Robust Miller Compensation With Current Amplifiers
Applied to LDO Voltage Regulators", Section II) writes the loop gain as a
dominant pole times the internal loop's second-order polynomial, which
internal_loop_symbolic gives here. The stored copy of the paper lost its
equations, so every expression is derived from the circuit, and only the
paper's text was compared with it.
"""

import functools
import math
from dataclasses import dataclass, replace

import numpy as np
import sympy as sp

# -----------------------------------------------------------------------------
# Symbols
# -----------------------------------------------------------------------------

S = sp.Symbol("s")
NAMES = ["gm1", "R1", "C1", "gca", "Cx", "K", "gmp", "Cp", "gmn", "Cn",
         "Cc", "Cm", "gm2", "R2", "C2", "Cgd", "beta", "sense", "gcg", "Gb", "Cb", "Cgs", "Cdg"]
SYMBOL = {name: sp.Symbol(name, real=True) if name == "sense" else sp.Symbol(name, positive=True) for name in NAMES}
NODES = ["g", "x", "o", "p", "n", "b"]


@dataclass
class Elements:
    """Element values in SI units at one operating point.

    Cgd is the gate's capacitance to the drain and Cdg the drain's to the
    gate. The kit's models are not reciprocal there, and Cdg is taken equal
    to Cgd where it is not given. Pea, Nea, Pfb, Pnb and Ppb are angular
    frequencies.

    Cx is the whole capacitance of the CA input and Cb that of the
    common-gate input's gate, each with Cgs, the gate's capacitance to the
    source, included. gca is the input's gm + gmb, gcg its gm alone and Gb
    the conductance of its gate node.
    """
    gm1: float
    R1: float
    C1: float
    gca: float
    Cx: float
    K: float
    gmp: float
    Cp: float
    gmn: float
    Cn: float
    Cc: float
    Cm: float
    gm2: float
    R2: float
    C2: float
    Cgd: float
    beta: float = 2 / 3
    sense: float = 1.0
    gcg: float = 0.0
    Gb: float = 1.0
    Cb: float = 0.0
    Cgs: float = 0.0
    Cdg: float = None
    Pea: float = math.inf
    Nea: float = math.inf
    Pfb: float = math.inf
    Cline: float = 0.0
    Pnb: float = math.inf
    Ppb: float = math.inf

    def values(self):
        """The values of NAMES, in order."""
        return [self.Cgd if name == "Cdg" and self.Cdg is None else getattr(self, name) for name in NAMES]

    def outside(self):
        """Pea, Nea, Pfb, Cline, Pnb and Ppb, the elements outside the nodal model."""
        return tuple(getattr(self, name) for name in OUTSIDE)


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Nodal equations
# -----------------------------------------------------------------------------

def _equations(test_gm1=1, test_gm2=None, test_ca=None, test_line=0):
    """Admittance matrix and source vector, currents into each node summing to zero.

    test_gm1 scales the EA drive (gm1 times a test voltage of 1), and
    test_line is a test current into the common-gate gate. With test_gm2 or
    test_ca set, the control voltage of the pass device or of the CA's
    output current is replaced by a test voltage, so that the return ratio
    of that source can be taken.
    """
    e = SYMBOL
    s = S
    miller = e["Cm"] + e["Cgd"]
    unknown = {node: sp.Symbol(f"V{node}") for node in NODES}
    g, x, o, p, n, b = (unknown[node] for node in NODES)
    pass_drive = g if test_gm2 is None else test_gm2
    ca_drive = n if test_ca is None else test_ca

    into = {
        "g": e["gm1"] * test_gm1 - g * (1 / e["R1"] + s * e["C1"]) + s * miller * (o - g)
             - e["sense"] * e["K"] * e["gmn"] * ca_drive,
        "x": s * e["Cc"] * (o - x) - e["gca"] * x - s * e["Cx"] * x + (e["gcg"] + s * e["Cgs"]) * b,
        "p": -e["gmp"] * p - s * e["Cp"] * p + e["gca"] * x - e["gcg"] * b,
        "n": -e["gmp"] * p - e["gmn"] * n - s * e["Cn"] * n,
        "o": -e["gm2"] * pass_drive - o * (1 / e["R2"] + s * e["C2"]) + s * e["Cm"] * (g - o)
             + s * (e["Cdg"] * g - e["Cgd"] * o) + s * e["Cc"] * (x - o),
        "b": test_line - (e["Gb"] + s * e["Cb"]) * b + s * e["Cgs"] * x,
    }
    matrix = sp.Matrix([[sp.diff(into[row], unknown[column]) for column in NODES] for row in NODES])
    rest = sp.Matrix([into[row].subs({unknown[node]: 0 for node in NODES}) for row in NODES])
    return matrix, -rest


def _ratio_polynomials(expression):
    numerator, denominator = sp.fraction(sp.together(sp.expand(expression)))
    numerator = sp.Poly(sp.expand(numerator), S)
    denominator = sp.Poly(sp.expand(denominator), S)
    return numerator, denominator


def _solve(matrix, source, node, scale):
    """scale times the voltage of node over the test input, as two polynomials in s.

    Laplace expansion along the sparse rows takes a fraction of the time of
    Berkowitz's method on these matrices and gives the same polynomials.
    """
    determinant = sp.expand(matrix.det(method="laplace"))
    replaced = matrix.copy()
    replaced[:, NODES.index(node)] = source
    numerator = sp.expand(scale * replaced.det(method="laplace"))
    return _positive(sp.Poly(numerator, S), sp.Poly(determinant, S))


# loop gain T = -beta Vo / Vt, positive at dc for negative feedback, and the
# same for a current into the common-gate gate (line); return ratios of the
# pass device and of the CA's output current with the EA off
SYSTEMS = {
    "loop": (dict(), "o", -SYMBOL["beta"]),
    "line": (dict(test_gm1=0, test_line=1), "o", -SYMBOL["beta"]),
    "inner": (dict(test_gm1=0, test_gm2=1), "g", -1),
    "ca": (dict(test_gm1=0, test_ca=1), "n", -1),
}


def _derive(key):
    settings, node, scale = SYSTEMS[key]
    return _solve(*_equations(**settings), node, scale)


def _positive(numerator, denominator):
    """Both polynomials negated where the denominator's constant term is negative."""
    sample = {symbol: 1 for symbol in SYMBOL.values()}
    if denominator.as_expr().subs(S, 0).subs(sample) < 0:
        return -numerator, -denominator
    return numerator, denominator


class _Derived(dict):
    """Polynomials of each system, derived the first time they are asked for."""

    def __missing__(self, key):
        if key not in SYSTEMS:
            raise KeyError(key)
        self[key] = _derive(key)
        # the line's numerator is taken over the loop's denominator
        if key == "line" and self[key][1] != self["loop"][1]:
            raise ModelError("the line and loop systems do not share one denominator")
        return self[key]


class _Coefficients(dict):
    """Numeric functions of the element values for each system, highest power first."""

    def __missing__(self, key):
        symbols = [SYMBOL[name] for name in NAMES]
        self[key] = tuple(sp.lambdify(symbols, polynomial.all_coeffs(), "numpy") for polynomial in _DERIVED[key])
        return self[key]


_DERIVED = _Derived()
_COEFFICIENTS = _Coefficients()


def derived():
    """Polynomials in s of the loop gain and of the two return ratios, each derived on first use."""
    return _DERIVED


def _coefficients():
    return _COEFFICIENTS


def polynomials(elements, which="loop"):
    """Numerator and denominator coefficients, highest power first, as numpy arrays."""
    top, bottom = batch_polynomials(stack([elements]), which)
    return np.trim_zeros(top[0], "f"), np.trim_zeros(bottom[0], "f")


OUTSIDE = ["Pea", "Nea", "Pfb", "Cline", "Pnb", "Ppb"]


def stack(items):
    """One Elements whose fields are arrays, one entry for each point."""
    items = list(items)
    if not items:
        raise ModelError("no operating points to stack")
    columns = {name: np.array([value for value in column], dtype=float)
               for name, column in zip(NAMES + OUTSIDE, zip(*(item.values() + list(item.outside())
                                                              for item in items)))}
    return Elements(**columns)


def _multiply(first, second):
    """Row by row product of two coefficient arrays, highest power first."""
    rows = first.shape[0]
    product = np.zeros((rows, first.shape[1] + second.shape[1] - 1))
    for i in range(first.shape[1]):
        product[:, i:i + second.shape[1]] += first[:, i:i + 1] * second
    return product


def _outside_factors(elements, count):
    """Polynomials of the elements outside the nodal model, highest power first.

    Returns the EA's factor (numerator, denominator), the divider tap's
    denominator and the bias lines' current per volt at the EA input
    (numerator, denominator).
    """
    pea, nea, pfb, cline, pnb, ppb = (np.broadcast_to(np.asarray(value, dtype=float), (count,))
                                      for value in elements.outside())
    if not all(np.all(value > 0) for value in (pea, nea, pfb, pnb, ppb)):
        raise ModelError("Pea, Nea, Pfb, Pnb and Ppb must be positive frequencies or infinite")
    if not np.all(np.isfinite(cline) & (cline >= 0)):
        raise ModelError("Cline must be a capacitance of zero or more")
    zero = np.zeros(count)
    one = np.ones(count)
    ea = (np.stack([0.5 / nea, one], axis=1),
          _multiply(np.stack([1 / pea, one], axis=1), np.stack([1 / nea, one], axis=1)))
    tap = np.stack([1 / pfb, one], axis=1)
    line = (np.stack([cline, zero], axis=1),
            _multiply(np.stack([1 / pnb, one], axis=1), np.stack([1 / ppb, one], axis=1)))
    return ea, tap, line


def _add(first, second):
    """Row by row sum of two coefficient arrays, highest power first."""
    width = max(first.shape[-1], second.shape[-1])
    pad = [(0, 0)] * (first.ndim - 1)
    return (np.pad(first, pad + [(width - first.shape[-1], 0)])
            + np.pad(second, pad + [(width - second.shape[-1], 0)]))


def _outer_loop(top, line, bottom, factors):
    """Loop-gain numerator and denominator with the outside elements applied.

    top is the EA path's numerator, line that of a unit current into the
    common-gate gate and bottom their shared denominator.
    """
    (ea_top, ea_bottom), tap, (line_top, line_bottom) = factors
    numerator = _add(_multiply(_multiply(top, ea_top), line_bottom), _multiply(_multiply(line, ea_bottom), line_top))
    denominator = _multiply(_multiply(_multiply(bottom, ea_bottom), tap), line_bottom)
    return numerator, denominator


def batch_polynomials(elements, which="loop"):
    """Coefficient arrays of shape (points, degree + 1), highest power first."""
    values = elements.values()
    count = np.size(values[0])

    def evaluate(function):
        return np.stack([np.broadcast_to(np.asarray(value, dtype=float), (count,))
                         for value in function(*values)], axis=1)

    numerator, denominator = _coefficients()[which]
    top, bottom = evaluate(numerator), evaluate(denominator)
    if which == "loop":
        line = evaluate(_coefficients()["line"][0])
        top, bottom = _outer_loop(top, line, bottom, _outside_factors(elements, count))
    bad = ~(np.all(np.isfinite(top), axis=1) & np.all(np.isfinite(bottom), axis=1) & np.any(bottom != 0, axis=1))
    if np.any(bad):
        raise ModelError(f"element values give no finite transfer function at point {int(np.argmax(bad))}")
    return top, bottom


def batch_roots(coefficients):
    """Roots of each row of coefficients, highest power first, as a (points, degree) array."""
    coefficients = np.asarray(coefficients, dtype=float)
    if np.any(coefficients[:, 0] == 0):
        width = coefficients.shape[1] - 1
        rows = []
        for row in coefficients:
            found = np.roots(row)
            rows.append(np.pad(found.astype(complex), (0, width - len(found)), constant_values=np.nan))
        return np.array(rows)
    degree = coefficients.shape[1] - 1
    companion = np.zeros((len(coefficients), degree, degree))
    companion[:, 0, :] = -coefficients[:, 1:] / coefficients[:, :1]
    companion[:, 1:, :-1] = np.eye(degree - 1)
    return np.linalg.eigvals(companion)


# -----------------------------------------------------------------------------
# Dominant pole and internal loop
# -----------------------------------------------------------------------------

def internal_loop_symbolic():
    """Dominant pole and internal-loop polynomial of the three-node model.

    With the CA mirrors ideal (Cp = Cn = 0), Cx = 0 and the common-gate gate
    held (gcg = Cgs = Cb = 0), the denominator of the loop gain is a0 + a1 s
    + a2 s^2 + a3 s^3. With the dominant pole far below the rest it factors as a0 (1 + s a1 / a0)(1 + s a2 / a1 + s^2 a3 / a1),
    which gives the dominant pole a0 / a1 and the internal loop's natural
    frequency w0 = sqrt(a1 / a3) and quality factor Q = sqrt(a1 a3) / a2.
    """
    _, denominator = derived()["loop"]
    reduced = denominator.as_expr().subs({SYMBOL["Cp"]: 0, SYMBOL["Cn"]: 0, SYMBOL["Cx"]: 0, SYMBOL["gcg"]: 0,
                                          SYMBOL["Cgs"]: 0, SYMBOL["Cb"]: 0})
    reduced = sp.Poly(sp.expand(reduced), S)
    coefficients = list(reversed(reduced.all_coeffs()))
    # mirror gains gmp, gmn cancel once their capacitances are zero
    a0, a1, a2, a3 = (sp.factor(coefficient) for coefficient in coefficients[:4])
    return {
        "dominant_pole": sp.simplify(a0 / a1),
        "w0": sp.sqrt(sp.simplify(a1 / a3)),
        "q": sp.sqrt(sp.simplify(a1 * a3)) / a2,
        "coefficients": (a0, a1, a2, a3),
    }


# -----------------------------------------------------------------------------
# Numeric figures
# -----------------------------------------------------------------------------

FREQUENCIES = np.logspace(0, 10, 801) * 2 * math.pi

# relative size of a rounding edge in response_margins
EDGE = 1e-7


def batch_response(elements, which="loop", omega=FREQUENCIES):
    """Transfer function at each angular frequency, shape (points, frequencies)."""
    value = _response(*batch_polynomials(elements, which), omega)
    if not np.all(np.isfinite(value)):
        raise ModelError("transfer function is not finite over frequency")
    return value


def _response(top, bottom, omega=FREQUENCIES):
    powers = (1j * omega)[None, :] ** np.arange(top.shape[1] - 1, -1, -1)[:, None]
    return (top @ powers) / (bottom @ (1j * omega)[None, :] ** np.arange(bottom.shape[1] - 1, -1, -1)[:, None])


def response(elements, which="loop", omega=FREQUENCIES):
    return batch_response(stack([elements]), which, omega)[0]


def crossovers(omega, value):
    """Angular frequencies where |value| falls through 1, refined by interpolation in log."""
    magnitude = np.log(np.abs(value))
    found = []
    for i in np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]:
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        found.append(math.exp(math.log(omega[i]) + share * (math.log(omega[i + 1]) - math.log(omega[i]))))
    return found


def batch_phase_margin(elements, which="loop"):
    """Lowest phase margin in degrees at each point, and the crossover it is at.

    The phase is unwrapped from dc, where a loop gain of negative feedback
    has zero phase. A loop gain that never reaches 1 has no crossover, and
    the margin is then reported as 180 degrees at a crossover of 0.
    """
    margins, where, _ = response_margins(batch_response(elements, which))
    return margins, where


def response_margins(value):
    """Margins and crossovers of a response on FREQUENCIES, as batch_phase_margin gives them.

    The third array marks the rows whose figure rests on a grid value at a
    rounding edge: a magnitude of 1, a phase step of half a turn or a value
    that is not finite. A change in the last digits of such a row can move
    its crossing to the next grid point or its phase by a turn.
    """
    return _margins(np.angle(value), np.log(np.abs(value)), np.all(np.isfinite(value), axis=1))


def _margins(angle, magnitude, finite):
    step = np.diff(angle, axis=1)
    rows, columns = np.nonzero((magnitude[:, :-1] > 0) & (magnitude[:, 1:] <= 0))
    share = magnitude[rows, columns] / (magnitude[rows, columns] - magnitude[rows, columns + 1])
    logs = np.log(FREQUENCIES)
    crossing = logs[columns] + share * (logs[columns + 1] - logs[columns])
    before, after = np.split(_unwrapped(angle, step, np.tile(rows, 2), np.concatenate([columns, columns + 1])), 2)
    found = 180.0 + np.degrees(before + share * (after - before))
    margins = np.full(len(angle), 180.0)
    where = np.zeros(len(angle))
    for row, margin, log in zip(rows, found, crossing):
        if margin < margins[row]:
            margins[row], where[row] = margin, math.exp(log)
    turns = angle[:, 0] / (2 * math.pi)
    edge = ~finite | (np.abs(np.abs(turns - np.round(turns)) - 0.5) < EDGE)
    edge |= np.any(np.abs(magnitude) < EDGE, axis=1)
    edge |= np.any(np.abs(np.abs(step) - math.pi) < EDGE, axis=1)
    return margins, where, edge


def _unwrapped(angle, step, rows, columns):
    """np.unwrap of each row of angle, less the whole turns that bring its first value nearest to 0, at given places.

    The correction is worked out only where a step reaches half a turn.
    np.unwrap's running sum adds an exact zero at every other step, so the
    sum of the jumps alone, taken in the same order, is the same to the last
    bit.
    """
    count, width = angle.shape
    jump_rows, jump_columns = np.nonzero(np.abs(step) >= math.pi)
    taken = step[jump_rows, jump_columns]
    wrapped = np.mod(taken + math.pi, 2 * math.pi) - math.pi
    wrapped[(wrapped == -math.pi) & (taken > 0)] = math.pi

    # running sum of each row's corrections, column n holding the first n
    jumps = np.bincount(jump_rows, minlength=count)
    first = np.concatenate([[0], np.cumsum(jumps)[:-1]])
    table = np.zeros((count, jumps.max(initial=0) + 1))
    table[jump_rows, np.arange(len(jump_rows)) - first[jump_rows] + 1] = wrapped - taken
    table = table.cumsum(axis=1)

    # steps before each place, counted on keys in row-major order
    before = np.searchsorted(jump_rows * width + jump_columns, rows * width + columns) - first[rows]
    unwrapped = angle[rows, columns] + table[rows, before]
    return unwrapped - 2 * math.pi * np.round(angle[rows, 0] / (2 * math.pi))


def phase_margin(elements, which="loop"):
    """Lowest phase margin over every crossover and the crossover it is at (None without one)."""
    margins, where = batch_phase_margin(stack([elements]), which)
    return float(margins[0]), (float(where[0]) if where[0] else None)


def batch_loop_poles(elements):
    _, bottom = batch_polynomials(elements, "loop")
    return batch_roots(bottom)


def loop_poles(elements):
    """Poles of the loop gain: the dominant pole and the internal loop's closed-loop poles."""
    poles = batch_loop_poles(stack([elements]))[0]
    return poles[np.isfinite(poles)]


def batch_closed_loop_poles(elements):
    return _closed_roots(*batch_polynomials(elements, "loop"))


def _closed_roots(top, bottom):
    size = max(top.shape[1], bottom.shape[1])
    total = np.pad(bottom, ((0, 0), (size - bottom.shape[1], 0))) + np.pad(top, ((0, 0), (size - top.shape[1], 0)))
    return batch_roots(total)


def batch_quality_and_damping(elements):
    """Internal-loop Q and least closed-loop damping ratio at each point, from one evaluation."""
    top, bottom = batch_polynomials(elements, "loop")
    return batch_quality(batch_roots(bottom)), batch_damping(_closed_roots(top, bottom))


def closed_loop_poles(elements):
    """Poles of the whole regulator with the outer loop closed (roots of D + N)."""
    poles = batch_closed_loop_poles(stack([elements]))[0]
    return poles[np.isfinite(poles)]


def quality(poles):
    """Largest Q of any complex pair, 0.5 for real poles only, infinity for a pole on or right of the axis."""
    poles = np.asarray(poles)
    poles = poles[np.isfinite(poles)]
    if np.any(poles.real >= 0):
        return math.inf
    complex_poles = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    if not len(complex_poles):
        return 0.5
    return float(np.max(np.abs(complex_poles) / (2 * np.abs(complex_poles.real))))


def batch_quality(poles):
    """quality() of each row of a (points, count) pole array; nan marks no pole."""
    poles = np.asarray(poles, dtype=complex)
    present = np.isfinite(poles)
    size = np.abs(np.where(present, poles, 1.0))
    paired = present & (np.abs(poles.imag) > 1e-9 * size)
    values = np.where(paired, size / (2 * np.abs(np.where(paired, poles.real, 1.0))), 0.5)
    found = np.max(values, axis=1)
    unstable = np.any(present & (poles.real >= 0), axis=1)
    return np.where(unstable, math.inf, found)


def batch_internal_quality(elements):
    return batch_quality(batch_loop_poles(elements))


def internal_quality(elements):
    """Q of the internal loop: the largest Q among the loop gain's poles."""
    return float(batch_internal_quality(stack([elements]))[0])


def damping(poles):
    """Least damping ratio of a set of poles, negative for a pole in the right half plane."""
    poles = np.asarray(poles)
    poles = poles[np.isfinite(poles)]
    return float(np.min(-poles.real / np.abs(poles)))


def batch_damping(poles):
    """damping() of each row of a (points, count) pole array; nan marks no pole.

    A row with no pole at all gives nan, so that no bound is met by it.
    """
    poles = np.asarray(poles, dtype=complex)
    present = np.isfinite(poles)
    ratio = np.where(present, -poles.real / np.where(present, np.abs(poles), 1.0), np.inf)
    return np.where(present.any(axis=1), np.min(ratio, axis=1), np.nan)


def stable(poles):
    poles = np.asarray(poles)
    return bool(np.all(poles[np.isfinite(poles)].real < 0))


def batch_internal_crossover(elements, which="inner"):
    """Highest unity-gain angular frequency of a return ratio at each point.

    which is "inner" for the pass device's return ratio, the whole internal
    loop through Cm and the CA, or "ca" for the CA's output current alone.
    """
    return highest_crossovers(batch_response(elements, which))


def highest_crossovers(value):
    """Highest crossover of each row of a response on FREQUENCIES, 0 for a row without one.

    Each crossing is interpolated with the same operations as crossovers,
    so the figures agree with it to the last bit.
    """
    magnitude = np.log(np.abs(value))
    rows, columns = np.nonzero((magnitude[:, :-1] > 0) & (magnitude[:, 1:] <= 0))
    share = magnitude[rows, columns] / (magnitude[rows, columns] - magnitude[rows, columns + 1])
    logs = _logs()
    found = np.zeros(len(value))
    crossing = logs[columns] + share * (logs[columns + 1] - logs[columns])
    np.maximum.at(found, rows, [math.exp(log) for log in crossing.tolist()])
    return found


@functools.lru_cache(maxsize=None)
def _logs():
    return np.array([math.log(omega) for omega in FREQUENCIES])


def internal_crossover(elements, which="inner"):
    return float(batch_internal_crossover(stack([elements]), which)[0])


def mirror_poles(elements):
    """Angular frequencies of the PMOS fold and NMOS 1:K mirror poles."""
    return elements.gmp / elements.Cp, elements.gmn / elements.Cn


# -----------------------------------------------------------------------------
# Capacitor sweeps
# -----------------------------------------------------------------------------

# powers of Cc and Cm in the terms of a coefficient; each appears in one
# rank-one stamp of the nodal matrix, so no coefficient holds a higher power
TERMS = ((0, 0), (1, 0), (0, 1), (1, 1))

# A damping ratio within DAMPING_BAND of its bound, or a margin within
# MARGIN_BAND degrees of its limit, is judged again on the plain path. The
# bands are far wider than the rounding of the two paths, so every verdict of
# a sweep is the one that the plain path gives.
DAMPING_BAND = 1e-5
MARGIN_BAND = 1e-6

# points in one block of a sweep's margins
BLOCK = 32


class _Terms(dict):
    """Numeric functions of each system's coefficients, split into the terms of TERMS."""

    def __missing__(self, key):
        cc, cm = SYMBOL["Cc"], SYMBOL["Cm"]
        symbols = [SYMBOL[name] for name in NAMES]
        functions = []
        for polynomial in _DERIVED[key]:
            table = []
            for coefficient in polynomial.all_coeffs():
                split = sp.Poly(coefficient, cc, cm)
                if split.degree(cc) > 1 or split.degree(cm) > 1:
                    raise ModelError(f"the {key} coefficients hold Cc or Cm to a power above 1")
                table.append([split.coeff_monomial(cc ** a * cm ** b) for a, b in TERMS])
            functions.append(sp.lambdify(symbols, table, "numpy"))
        self[key] = tuple(functions)
        return self[key]


_TERMS = _Terms()


def _term_arrays(function, values, count):
    """Coefficients of one polynomial as an array of shape (terms, points, degree + 1)."""
    table = [[np.broadcast_to(np.asarray(entry, dtype=float), (count,)) for entry in row]
             for row in function(*values)]
    return np.ascontiguousarray(np.array(table).transpose(1, 2, 0))


def _pad(terms, width):
    return np.pad(terms, ((0, 0), (0, 0), (width - terms.shape[2], 0)))


class Sweep:
    """The loop gain at every point of one design, with Cc and Cm left free.

    The coefficients are evaluated once for each term of TERMS, so a pair of
    capacitor values costs only a weighted sum. The internal-loop Q and the
    closed-loop damping are judged by a Routh test of the polynomial rotated
    onto the bound's damping ray, and the margins on the grid of FREQUENCIES.
    """

    def __init__(self, elements):
        values = elements.values()
        self.count = count = np.size(values[0])
        self.elements = elements
        numerator, denominator = (_term_arrays(function, values, count) for function in _TERMS["loop"])
        line = _term_arrays(_TERMS["line"][0], values, count)
        factors = _outside_factors(elements, count)
        terms = [_outer_loop(*parts, factors) for parts in zip(numerator, line, denominator)]
        self.top = np.array([top for top, _ in terms])
        self.bottom = np.array([bottom for _, bottom in terms])
        width = max(self.top.shape[2], self.bottom.shape[2])
        closed = _pad(self.bottom, width) + _pad(self.top, width)

        # poles for Q and closed-loop poles for damping, once for the band
        # above the bounds and once for the band below, one per column
        stacked = np.concatenate([_pad(self.bottom, width), closed], axis=1)
        self.stacked = np.ascontiguousarray(np.concatenate([stacked, stacked], axis=1).transpose(0, 2, 1))

    def _sum(self, terms, cc, cm, rows=slice(None)):
        cc, cm = cc[rows], cm[rows]
        return (terms[0][rows] + cc[:, None] * terms[1][rows] + cm[:, None] * terms[2][rows]
                + (cc * cm)[:, None] * terms[3][rows])

    def _plain(self, cc, cm):
        return replace(self.elements, Cc=cc, Cm=cm)

    def polynomials(self, cc, cm):
        """Loop-gain numerator and denominator with Cc and Cm at each point, as batch_polynomials gives them."""
        return self._sum(self.top, cc, cm), self._sum(self.bottom, cc, cm)

    def damped(self, cc, cm, quality, damping=None):
        """Whether the internal loop's Q is at most quality and the least closed-loop damping ratio at least damping.

        cc and cm hold the capacitors at each point. Without damping only the
        Q is judged. Both bounds are tested at once, each a band above and a
        band below, so that one Routh chain runs on every polynomial.
        """
        bounds = (1 / (2 * quality),) + (() if damping is None else (damping,))
        if not all(DAMPING_BAND < bound < 1 - DAMPING_BAND for bound in bounds):
            return self._plain_damped(cc, cm, quality, damping)
        size = len(bounds) * self.count
        terms = self.stacked
        if damping is None:
            terms = terms[:, :, np.r_[:self.count, 2 * self.count:3 * self.count]]
        each_cc, each_cm = np.tile(cc, 2 * len(bounds)), np.tile(cm, 2 * len(bounds))
        coefficients = terms[0] + each_cc * terms[1] + each_cm * terms[2] + (each_cc * each_cm) * terms[3]
        if not (np.all(np.isfinite(coefficients)) and np.all(np.any(coefficients != 0, axis=0))):
            return self._plain_damped(cc, cm, quality, damping)
        inside, broken = _sector(coefficients, *_rays(bounds, self.count, len(coefficients)))
        passed = inside[:size] & ~broken[:size]
        failed = ~inside[size:] & ~broken[size:]
        if failed.any() and not (passed & failed).any():
            return False
        if passed.all():
            return True
        return self._plain_damped(cc, cm, quality, damping)

    def _plain_damped(self, cc, cm, quality, damping):
        sized = self._plain(cc, cm)
        if damping is None:
            return float(np.max(batch_internal_quality(sized))) <= quality
        found, damped = batch_quality_and_damping(sized)
        return float(np.max(found)) <= quality and float(np.min(damped)) >= damping

    def margins_meet(self, cc, cm, limits):
        """Whether the loop's phase margin reaches its limit (degrees, one for each point) at every point.

        The points of the strictest limit are taken first, because a design
        most often fails there. The rest are taken in blocks of BLOCK points,
        because large temporary arrays cost more in page faults than in
        arithmetic.
        """
        limits = np.broadcast_to(np.asarray(limits, dtype=float), (self.count,))
        strictest = limits == limits.max()
        rest = np.nonzero(~strictest)[0]
        blocks = [np.nonzero(strictest)[0]] + [rest[start:start + BLOCK] for start in range(0, len(rest), BLOCK)]
        for rows in blocks:
            with np.errstate(all="ignore"):
                margins, edge = _quick_margins(self._sum(self.top, cc, cm, rows), self._sum(self.bottom, cc, cm, rows))
            short = margins - limits[rows]
            if np.any((short < -MARGIN_BAND) & ~edge):
                return False
            if np.any(edge | (np.abs(short) <= MARGIN_BAND)):
                found, _ = batch_phase_margin(self._plain(cc, cm))
                return bool(np.all(found >= limits))
        return True


@functools.lru_cache(maxsize=None)
def _axis(width):
    """Real and imaginary parts of (j omega)^k on FREQUENCIES, k from width - 1 down to 0, side by side."""
    powers = np.arange(width - 1, -1, -1)
    magnitude = FREQUENCIES[None, :] ** powers[:, None]
    real = magnitude * np.array([1, 0, -1, 0])[powers % 4][:, None]
    imaginary = magnitude * np.array([0, 1, 0, -1])[powers % 4][:, None]
    return np.concatenate([real, imaginary], axis=1)


def _quick_margins(top, bottom):
    """Margins of top / bottom on FREQUENCIES as response_margins gives them, with their rounding edges.

    The phase is worked out only up to the last crossing, and the log
    magnitude only at the crossings.
    """
    size = len(FREQUENCIES)
    numerator, denominator = top @ _axis(top.shape[1]), bottom @ _axis(bottom.shape[1])
    top_real, top_imaginary = numerator[:, :size], numerator[:, size:]
    bottom_real, bottom_imaginary = denominator[:, :size], denominator[:, size:]
    power = ((top_real * top_real + top_imaginary * top_imaginary)
             / (bottom_real * bottom_real + bottom_imaginary * bottom_imaginary))
    above = power > 1
    rows, columns = np.nonzero(above[:, :-1] & ~above[:, 1:])
    edge = ~np.all(np.isfinite(power), axis=1) | np.any(np.abs(power - 1) < EDGE, axis=1)
    margins = np.full(len(top), 180.0)
    if not len(rows):
        return margins, edge

    # phase of the rows that cross, up to the last crossing
    crossing, rows = np.unique(rows, return_inverse=True)
    end = columns.max() + 2
    top_real, top_imaginary = top_real[crossing, :end], top_imaginary[crossing, :end]
    bottom_real, bottom_imaginary = bottom_real[crossing, :end], bottom_imaginary[crossing, :end]
    angle = np.arctan2(top_imaginary * bottom_real - top_real * bottom_imaginary,
                       top_real * bottom_real + top_imaginary * bottom_imaginary)
    step = np.diff(angle, axis=1)
    turns = angle[:, 0] / (2 * math.pi)
    edge[crossing] |= ~np.all(np.isfinite(angle), axis=1)
    edge[crossing] |= np.any(np.abs(np.abs(step) - math.pi) < EDGE, axis=1)
    edge[crossing] |= np.abs(np.abs(turns - np.round(turns)) - 0.5) < EDGE

    # interpolated phase at each crossing
    magnitude = np.log(power[crossing[rows], columns]), np.log(power[crossing[rows], columns + 1])
    share = magnitude[0] / (magnitude[0] - magnitude[1])
    before, after = np.split(_unwrapped(angle, step, np.tile(rows, 2), np.concatenate([columns, columns + 1])), 2)
    np.minimum.at(margins, crossing[rows], 180.0 + np.degrees(before + share * (after - before)))
    return margins, edge


@functools.lru_cache(maxsize=None)
def _rays(bounds, count, width):
    """Weights that take coefficients to the real and imaginary parts along each bound's damping ray.

    Each column is one polynomial, count points for each bound a band above
    it and then the same a band below it.
    """
    dampings = [bound + DAMPING_BAND for bound in bounds] + [bound - DAMPING_BAND for bound in bounds]
    angle = np.repeat(math.pi - np.arccos(dampings), count)[None, :]
    powers = (np.arange(width - 1, -1, -1) - (width - 1))[:, None]
    return np.cos(powers * angle), np.sin(powers * angle)[1:]


def _sector(coefficients, cosine, sine):
    """Where every root has a damping ratio above that of its ray, and where the test breaks down.

    Each column of coefficients is one polynomial, highest power first.

    P(s) has every root inside the sector exactly when P(s exp(j phi)), for
    phi = 90 degrees - acos(damping), is Hurwitz; the conjugate roots of a
    real polynomial take care of the sector's other edge. Evaluated on the
    imaginary axis and turned so that its real part has the full degree, the
    rotated polynomial is Hurwitz exactly when the Euclidean chain of its
    real and imaginary parts is regular and every quotient falls with y.
    """
    degree = len(coefficients) - 1
    first, second = coefficients * cosine, coefficients[1:] * sine
    ratios = np.empty((degree, coefficients.shape[1]))
    with np.errstate(all="ignore"):
        for step in range(degree):
            ratio = np.divide(first[0], second[0], out=ratios[step])
            if step == degree - 1:
                break
            head = first[1:-1] - ratio * second[1:]
            following = (head[0] / second[0]) * second[1:]
            following[:-1] -= head[1:]
            following[-1] -= first[-1]
            first, second = second, following
    inside = np.all(ratios < 0, axis=0)
    broken = ~np.all(np.isfinite(ratios) & (ratios != 0), axis=0)
    return inside, broken
