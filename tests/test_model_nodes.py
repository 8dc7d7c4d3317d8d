# =============================================================================
# test_model_nodes.py : sizing model on the loopgain bench's operating point
# =============================================================================

import importlib.util
import math
import os
from dataclasses import replace

import numpy as np
import pytest

from inshape.core import figures, ngspice
from inshape.regulator import ldo
from inshape.sizing import damping, loopmodel, search
from inshape.sizing.loopmodel import Elements
from netlists import subcircuits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "loopgain.sp")

spec = importlib.util.spec_from_file_location("loopgain_post", os.path.join(ROOT, "benches", "loopgain_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# bench point: tt, 3.6 V, the first load of the deck (50 uA) and 500 pF
CORNER  = "tt"
VIN     = 3.6
LOAD    = 36e3
CLOAD   = 500e-12

# angular frequency at which the gate node's capacitance is read, well under its own pole
SLOPE   = 2 * math.pi * 1e6

# The CA's output is cut from GATE in the test copy and joined again through
# a Tian probe, so its return ratio is read with the outer loop opened.
MIRROR  = "XCAMIRROR CAM GATE VSS VSS ldo_ca_mirror"
BREAK   = ["XCAMIRROR CAM CAOUT VSS VSS ldo_ca_mirror",
           "VCATIAN GATE CAOUT dc 0 ac 0",
           "ICATIAN 0 GATE dc 0 ac 0"]

# nets whose devices the model's elements are read from
NETS = {"GATE", "CAOUT", "CAX", "CAF", "CAM", "CAB", "CARS", "VOUT", "EAD1", "EAD2", "EANX", "FBMID",
        "EATAIL", "NB", "PB"}

# device figures that ngspice reports at the operating point
FIGURES = ("gm", "gds", "gmbs", "id", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
           "capbd", "capbs", "cgso", "cgdo")

# comparisons
FREQUENCIES   = (1e4, 1e5, 1e6)   # Hz
GAIN_RATIO    = 0.10              # relative error of |T|
PHASE_LOW     = 3.0               # degrees, up to 100 kHz
PHASE_HIGH    = 8.0               # degrees, at 1 MHz
MARGIN        = 2.0               # degrees
CROSSOVER     = 0.10              # relative
CA_RATIO      = 0.10              # relative error of the CA return ratio at 10 kHz
CA_TURN       = 0.15              # relative error of the frequency where its phase reaches -180 degrees
CA_SIZE       = 0.30              # relative error of its magnitude there
ZETA          = 0.03              # damping ratio of the least damped pair
NATURAL       = 0.15              # relative error of that pair's natural frequency
START_UP      = 0.15              # relative error of search.START_UP_GATES


# -----------------------------------------------------------------------------
# Netlist copy and its devices
# -----------------------------------------------------------------------------

def broken(text):
    """The regulator's netlist with the CA output on a Tian probe of its own."""
    if text.count(MIRROR) != 1:
        raise AssertionError(f"the netlist does not hold exactly one {MIRROR!r}")
    return text.replace(MIRROR, "\n".join(BREAK))


def devices(cells, cell="ldo", nets=None, path="xdut"):
    """Every transistor finger below cell, with its nets on the top level and its ngspice name."""
    ports, lines = cells[cell]
    nets = dict(zip(ports, ports if nets is None else nets))

    def net(name):
        return nets.get(name, name if cell == "ldo" else f"{path}.{name}")

    found = []
    for words in lines:
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model and "fet" in model:
            d, g, s, b = (net(name) for name in words[1:5])
            geometry = " ".join(word for word in words if "=" in word)
            found.append(dict(name=f"m.{path}.{words[0]}.m{model}".lower(), d=d, g=g, s=s, b=b,
                              instance=path, geometry=geometry))
        elif words[0][0] in "Xx" and words[-1] in cells:
            inner = [net(name) for name in words[1:-1]]
            found += devices(cells, words[-1], inner, f"{path}.{words[0]}".lower())
    return found


def groups(fingers):
    """Fingers of one instance on the same nets with the same geometry, as (first, count)."""
    found = {}
    for finger in fingers:
        if not NETS & {finger["d"], finger["g"], finger["s"]}:
            continue
        key = (finger["instance"], finger["d"], finger["g"], finger["s"], finger["geometry"])
        first, count = found.get(key, (finger, 0))
        found[key] = (first, count + 1)
    return list(found.values())


# -----------------------------------------------------------------------------
# Test deck
# -----------------------------------------------------------------------------

def deck(netlist, sets):
    """The loopgain bench's circuit at the bench point with a control script of its own."""
    with open(BENCH) as stream:
        title, body = stream.read().split("\n", 1)
    circuit, control = body.split(".control", 1)
    ison = next(line for line in control.splitlines() if line.startswith("define ison"))
    body = circuit.replace(".param load = 36k", f".param load = {LOAD:g}")
    head = [title, f".lib {ngspice.library()} {CORNER}", ".temp 27", f".param vdd={VIN} cload={CLOAD!r}",
            f".include {netlist}"]
    script = [".control", "set noaskquit", "set num_threads=1", ison,
              "option reltol=1e-4 srcsteps=100", "op",
              "let state = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), "
              "v(xdut.fbmid), i(vkeep), v(vin))",
              "print state",
              "echo divider = $&i(ltie)",
              "echo vout = $&v(vout)",
              "echo tap = $&v(xdut.fbmid)",
              "echo cars = $&v(xdut.cars)",
              "echo cc = $&@c.xdut.xcc.xc1.c1[capacitance]",
              "echo cm = $&@c.xdut.xcm.xc1.c1[capacitance]"]
    for index, (first, _) in enumerate(sets):
        script += [f"echo d{index}_{name} = $&@{first['name']}[{name}]" for name in FIGURES]

    # Tian probe of the outer loop, as the deck takes it
    script += ["alter @vtian[acmag] = 1", "ac dec 20 1k 10meg", "set voltage = $curplot", "let across = v(vfb)",
               "alter @vtian[acmag] = 0", "alter @itian[acmag] = 1", "ac dec 20 1k 10meg",
               "let loop = (i(vtian) - {$voltage}.across) / (1 + {$voltage}.across - i(vtian))",
               "wrdata outer.txt loop", "alter @itian[acmag] = 0"]

    # CA output's return ratio with VFB held by the broken loop's 1 F
    script += ["alter ltie = 1e6", "alter cdrive = 1",
               "alter @v.xdut.vcatian[acmag] = 1", "ac dec 20 1k 10meg", "set voltage = $curplot",
               "let across = v(xdut.gate)",
               "alter @v.xdut.vcatian[acmag] = 0", "alter @i.xdut.icatian[acmag] = 1", "ac dec 20 1k 10meg",
               "let loop = (i(v.xdut.vcatian) - {$voltage}.across) / (1 + {$voltage}.across - i(v.xdut.vcatian))",
               "wrdata inner.txt loop", "alter @i.xdut.icatian[acmag] = 0",
               "alter cdrive = 1e-18", "alter ltie = 1e-12"]

    # the deck's load step
    script += ["tran 40n 5.2u 0 40n", "wrdata step.txt v(vout)", ".endc", ".end"]
    return "\n".join(head) + "\n" + body + "\n".join(script) + "\n"


def response(path):
    """Frequencies (Hz) and the complex vector of a wrdata file."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3:
        raise AssertionError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Operating point, loop gains and step fit of the bench point."""
    folder = tmp_path_factory.mktemp("nodes")
    with open(ldo.write(str(folder))) as stream:
        text = broken(stream.read())
    netlist = os.path.join(folder, "ldo_break.spice")
    with open(netlist, "w") as stream:
        stream.write(text)
    cells = subcircuits(text, "XVIvi")
    sets = groups(devices(cells))
    output = ngspice.run(str(folder), deck(netlist, sets), limit=600)
    names = ["state", "divider", "vout", "tap", "cars", "cc", "cm"]
    names += [f"d{index}_{name}" for index in range(len(sets)) for name in FIGURES]
    found = figures.read(output, names, f"ngspice output of {folder}/run.sp")
    fingers = []
    for index, (first, count) in enumerate(sets):
        fingers.append(dict(first, count=count, **{name: found[f"d{index}_{name}"] for name in FIGURES}))
    step = damping.fit_file(os.path.join(folder, "step.txt"), edge=post.EDGE, flat=post.FLAT, end=post.END)
    units = {name: len(cells[name][1]) for name in ("ldo_cc", "ldo_cm")}
    return dict(op=found, fingers=fingers, units=units, outer=response(os.path.join(folder, "outer.txt")),
                inner=response(os.path.join(folder, "inner.txt")), step=step)


# -----------------------------------------------------------------------------
# Elements from the operating point
# -----------------------------------------------------------------------------

def matrix(finger):
    """Charge of each terminal per volt at each, overlaps and junctions included, for one finger."""
    f = finger
    return {("g", "g"): f["cgg"] + f["cgso"] + f["cgdo"], ("g", "d"): f["cgd"] - f["cgdo"],
            ("g", "s"): f["cgs"] - f["cgso"],
            ("d", "g"): f["cdg"] - f["cgdo"], ("d", "d"): f["cdd"] + f["cgdo"] + f["capbd"], ("d", "s"): f["cds"],
            ("s", "g"): f["csg"] - f["cgso"], ("s", "d"): f["csd"], ("s", "s"): f["css"] + f["cgso"] + f["capbs"]}


class OpPoint:
    """Sums over the fingers of the bench's operating point."""

    def __init__(self, found):
        self.op = found["op"]
        self.fingers = found["fingers"]

    def pick(self, instance, **nets):
        chosen = [f for f in self.fingers if f["instance"] == f"xdut.{instance}".lower()
                  and all(f[terminal] == net for terminal, net in nets.items())]
        if not chosen:
            raise AssertionError(f"no finger of {instance} on {nets}")
        return chosen

    def total(self, name, instance, **nets):
        return sum(f["count"] * f[name] for f in self.pick(instance, **nets))

    def capacitance(self, first, second=None, within=None):
        """Charge on net first per volt on net second, or its own capacitance; "+" joins two nets into one."""
        second = second or first
        found = 0.0
        for f in self.fingers:
            if within and not f["instance"].startswith(f"xdut.{within}".lower()):
                continue
            for (row, column), value in matrix(f).items():
                if f[row] in first.split("+") and f[column] in second.split("+"):
                    found += f["count"] * value
        return found

    def conductance(self, net):
        """Output conductance of every drain on net, and gm + gds of its diodes."""
        return sum(f["count"] * (f["gds"] + (f["gm"] if f["g"] == net else 0.0))
                   for f in self.fingers if f["d"] == net)


def from_bench(found):
    """The model's elements from the bench's own operating point."""
    at = OpPoint(found)
    op = at.op
    beta = op["tap"] / op["vout"]

    # pass device, resistive load and divider
    cgd = -at.capacitance("GATE", "VOUT", "xpass")
    cdg = -at.capacitance("VOUT", "GATE", "xpass")
    divider = op["divider"] / op["vout"]

    # CA input's gate node, with the level resistor's top reduced into its admittance
    diode = sum(f["count"] * (f["gm"] + f["gds"]) for f in at.pick("xcareplica", d="CAB"))
    body = at.total("gmbs", "xcareplica", d="CAB")
    level = at.total("id", "xcareplica", d="CAB") / op["cars"]

    def gate_node(s):
        return (at.conductance("CAB") + s * at.capacitance("CAB")
                - (s * at.capacitance("CAB", "CARS") - diode - body) * (s * at.capacitance("CARS", "CAB") - diode)
                / (diode + body + level + s * at.capacitance("CARS")))

    # bias lines, driven from the tail by its share of the EA input
    pair = at.pick("xeapair", s="EATAIL")
    share = (sum(f["count"] * f["gm"] for f in pair if f["g"] == "FBMID")
             / sum(f["count"] * (f["gm"] + f["gmbs"] + f["gds"]) for f in pair))
    line_n, line_p = at.conductance("NB"), at.conductance("PB")
    drive = -share * at.capacitance("NB", "EATAIL")

    return Elements(
        gm1=at.total("gm", "xeapair", g="FBMID"), R1=1 / (at.conductance("GATE") + at.conductance("CAOUT")),
        C1=at.capacitance("GATE+CAOUT") - cgd,
        gca=at.total("gm", "xcain", s="CAX") + at.total("gmbs", "xcain", s="CAX"), Cx=at.capacitance("CAX"),
        K=at.total("gm", "xcamirror", d="CAOUT") / at.total("gm", "xcamirror", d="CAM"),
        gmp=at.total("gm", "xcafold", d="CAF"), Cp=at.capacitance("CAF"),
        gmn=at.total("gm", "xcamirror", d="CAM"), Cn=at.capacitance("CAM"),
        Cc=found["units"]["ldo_cc"] * op["cc"], Cm=found["units"]["ldo_cm"] * op["cm"],
        gm2=at.total("gm", "xpass"), R2=1 / (at.total("gds", "xpass") + 1 / LOAD + divider),
        C2=CLOAD + at.capacitance("VOUT") - cgd, Cgd=cgd, Cdg=cdg, beta=beta,
        gcg=at.total("gm", "xcain", s="CAX"), Gb=gate_node(0.0).real,
        Cb=((gate_node(1j * SLOPE) - gate_node(0.0)) / (1j * SLOPE)).real, Cgs=-at.capacitance("CAB", "CAX"),
        Pea=at.total("gm", "xeaload1", d="EAD1") / at.capacitance("EAD1"),
        Nea=at.total("gm", "xeasink", d="EANX") / at.capacitance("EANX"),
        Pfb=divider / (beta * (1 - beta) * at.capacitance("FBMID")),
        Cline=drive * at.total("gm", "xbias.xn4", d="PB") * at.total("gm", "xcasource", d="CAB") / (line_n * line_p),
        Pnb=line_n / at.capacitance("NB"), Ppb=line_p / at.capacitance("PB"))


@pytest.fixture(scope="module")
def model(bench):
    return from_bench(bench)


# -----------------------------------------------------------------------------
# Comparisons
# -----------------------------------------------------------------------------

def test_bench_point_is_in_on(bench):
    assert bench["op"]["state"] == 1


def margin(frequency, value):
    """Lowest phase margin (degrees) and its crossover (Hz) of a loop gain sampled on frequency."""
    phase = np.degrees(np.unwrap(np.angle(value)))
    phase -= 360 * np.round(phase[0] / 360)
    found = []
    for omega in loopmodel.crossovers(2 * math.pi * frequency, value):
        found.append((180 + np.interp(math.log(omega), np.log(2 * math.pi * frequency), phase), omega / (2 * math.pi)))
    if not found:
        raise AssertionError("the loop gain has no crossover")
    return min(found)


def turn(frequency, value):
    """Frequency (Hz) where the phase first reaches -180 degrees, and the magnitude there."""
    phase = np.degrees(np.unwrap(np.angle(value)))
    phase -= 360 * np.round(phase[0] / 360)
    below = np.nonzero(phase <= -180)[0]
    if not len(below) or below[0] == 0:
        raise AssertionError("the phase does not reach -180 degrees inside the sweep")
    i = below[0]
    share = (phase[i - 1] + 180) / (phase[i - 1] - phase[i])
    log = math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1])
    size = math.exp(math.log(abs(value[i - 1])) + share * math.log(abs(value[i]) / abs(value[i - 1])))
    return math.exp(log), size


def pair(poles):
    """Least damped complex pair: damping ratio and natural frequency (Hz)."""
    poles = np.asarray(poles)
    paired = poles[poles.imag > 0]
    if not len(paired):
        raise AssertionError("no complex pair")
    least = min(paired, key=lambda pole: -pole.real / abs(pole))
    return -least.real / abs(least), abs(least) / (2 * math.pi)


def slowest(poles):
    poles = np.asarray(poles)
    real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)]
    return float(np.min(np.abs(real))) / (2 * math.pi)


def comparisons(values, bench):
    """Each figure of the model against the bench's, as name: (model, bench, error, limit)."""
    found = {}
    frequency, outer = bench["outer"]
    mine = loopmodel.response(values, "loop", 2 * math.pi * frequency)
    for hertz in FREQUENCIES:
        i = int(np.argmin(abs(frequency - hertz)))
        found[f"|T| at {hertz:g} Hz"] = (abs(mine[i]), abs(outer[i]), abs(mine[i]) / abs(outer[i]) - 1, GAIN_RATIO)
        limit = PHASE_LOW if hertz <= 1e5 else PHASE_HIGH
        found[f"phase of T at {hertz:g} Hz"] = (np.degrees(np.angle(mine[i])), np.degrees(np.angle(outer[i])),
                                              np.degrees(np.angle(mine[i] / outer[i])), limit)
    (model_margin, model_crossing), (bench_margin, bench_crossing) = margin(frequency, mine), margin(frequency, outer)
    found["margin"] = (model_margin, bench_margin, model_margin - bench_margin, MARGIN)
    found["crossover"] = (model_crossing, bench_crossing, model_crossing / bench_crossing - 1, CROSSOVER)

    frequency, inner = bench["inner"]
    mine = loopmodel.response(values, "ca", 2 * math.pi * frequency)
    low = int(np.argmin(abs(frequency - FREQUENCIES[0])))
    found["|CA| at 10 kHz"] = (abs(mine[low]), abs(inner[low]), abs(mine[low]) / abs(inner[low]) - 1, CA_RATIO)
    (model_turn, model_size), (bench_turn, bench_size) = turn(frequency, mine), turn(frequency, inner)
    found["CA at -180 deg"] = (model_turn, bench_turn, model_turn / bench_turn - 1, CA_TURN)
    found["|CA| at -180 deg"] = (model_size, bench_size, model_size / bench_size - 1, CA_SIZE)

    poles = loopmodel.closed_loop_poles(values)
    step = bench["step"]
    (zeta, natural), (step_zeta, step_natural) = pair(poles), pair(step.poles)
    found["pair damping"] = (zeta, step_zeta, zeta - step_zeta, ZETA)
    found["pair frequency"] = (natural, step_natural, natural / step_natural - 1, NATURAL)
    found["slowest pole"] = (slowest(poles), slowest(step.poles), slowest(poles) / slowest(step.poles) - 1, NATURAL)
    return found


def misses(values, bench):
    return [name for name, (_, _, error, limit) in comparisons(values, bench).items() if not abs(error) <= limit]


def check(found, names):
    failed = [f"{name}: model {found[name][0]:.4g}, bench {found[name][1]:.4g}, error {found[name][2]:+.3g} "
              f"over {found[name][3]:g}" for name in names if not abs(found[name][2]) <= found[name][3]]
    assert not failed, "; ".join(failed)


OUTER = [f"|T| at {hertz:g} Hz" for hertz in FREQUENCIES] + [f"phase of T at {hertz:g} Hz" for hertz in FREQUENCIES]
OUTER += ["margin", "crossover"]
INNER = ["|CA| at 10 kHz", "CA at -180 deg", "|CA| at -180 deg"]
CLOSED = ["pair damping", "pair frequency", "slowest pole"]


def test_outer_loop_gain_against_the_tian_run(bench, model):
    check(comparisons(model, bench), OUTER)


def test_ca_return_ratio_against_the_ac_run(bench, model):
    check(comparisons(model, bench), INNER)


def test_closed_loop_poles_against_the_step_fit(bench, model):
    check(comparisons(model, bench), CLOSED)


def test_start_up_gates_of_the_sizing(bench):
    found = OpPoint(bench).capacitance("NB", within="xbias.xsu")
    assert search.START_UP_GATES == pytest.approx(found, rel=START_UP)


# -----------------------------------------------------------------------------
# What the comparisons catch
# -----------------------------------------------------------------------------

CHANGES = {
    "Cc doubled": lambda m: dict(Cc=2 * m.Cc),
    "Cm halved": lambda m: dict(Cm=m.Cm / 2),
    "CA input gm halved": lambda m: dict(gca=m.gca / 2, gcg=m.gcg / 2),
    "gm1 doubled": lambda m: dict(gm1=2 * m.gm1),
    "gm2 halved": lambda m: dict(gm2=m.gm2 / 2),
    "K halved": lambda m: dict(K=m.K / 2),
    "gate node capacitance doubled": lambda m: dict(C1=2 * m.C1),
    "1:K mirror node capacitance doubled": lambda m: dict(Cn=2 * m.Cn),
    "no common-gate gate node": lambda m: dict(gcg=0.0, Cgs=0.0),
    "its conductance halved": lambda m: dict(Gb=m.Gb / 2),
    "its capacitance doubled": lambda m: dict(Cb=2 * m.Cb),
    "its gate-source capacitance doubled": lambda m: dict(Cgs=2 * m.Cgs),
    "no bias-line path": lambda m: dict(Cline=0.0),
    "bias-line coupling doubled": lambda m: dict(Cline=2 * m.Cline),
    "no divider tap pole": lambda m: dict(Pfb=math.inf),
    "no EA PMOS diode pole": lambda m: dict(Pea=math.inf),
}


# At the design point of commit 08da176 this one stays inside every limit.
MISSED = {
    "its capacitance doubled": "the common-gate gate's capacitance doubled: the CA return ratio's magnitude error "
                               "at -180 deg goes from -0.164 to -0.293 of 0.3 and the loop's phase error at 1 MHz "
                               "from +6.1 to +7.6 deg of 8",
}


@pytest.mark.parametrize("change", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSED[name])) if name in MISSED else name
    for name in CHANGES])
def test_a_doubled_or_missing_element_is_caught(bench, model, change):
    assert misses(replace(model, **CHANGES[change](model)), bench)


# The doubled CA input capacitance leaves every figure inside its limit, so the
# check does not hold it. The EA NMOS doublet left out moves the loop's phase
# error at 1 MHz from +6.1 to +10.8 deg, past its 8 deg.
@pytest.mark.parametrize("change", [
    pytest.param(dict(Cx=2), marks=pytest.mark.xfail(strict=True, reason="CA input capacitance doubled: the "
                 "pair's damping error goes from -0.006 to -0.012 of 0.03 and its frequency's from -0.086 to "
                 "-0.085 of 0.15")),
    dict(Nea=math.inf),
])
def test_a_small_element_is_caught(bench, model, change):
    changes = {name: getattr(model, name) * factor if math.isfinite(factor) else factor
               for name, factor in change.items()}
    assert misses(replace(model, **changes), bench)


# -----------------------------------------------------------------------------
# Readers and pickers
# -----------------------------------------------------------------------------

def test_least_damped_pair_in_both_orders():
    poles = [complex(-1, 1), complex(-1, -1), complex(-0.2, 1), complex(-0.2, -1), -3.0]
    for order in (poles, poles[::-1]):
        zeta, natural = pair(order)
        assert zeta == pytest.approx(0.2 / math.hypot(0.2, 1))
        assert natural == pytest.approx(math.hypot(0.2, 1) / (2 * math.pi))
    assert slowest(poles) == slowest(poles[::-1]) == pytest.approx(3 / (2 * math.pi))
    with pytest.raises(AssertionError, match="no complex pair"):
        pair([-1.0, -2.0])


def test_margin_of_two_poles():
    frequency = np.logspace(2, 8, 241)
    s = 2j * math.pi * frequency
    found, crossing = margin(frequency, 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6))))
    # crossing near 786 kHz, where the second pole costs 38.2 degrees
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert found == pytest.approx(90 - math.degrees(math.atan(crossing / 1e6)), abs=0.1)
    with pytest.raises(AssertionError, match="no crossover"):
        margin(frequency, 0.5 / (1 + s / 1e3))


def test_phase_that_never_turns_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(AssertionError, match="does not reach -180"):
        turn(frequency, 0.3 / (1 + 2j * math.pi * frequency / 1e5))


def test_comparison_just_past_its_limit_fails():
    found = {"a": (1.0, 1.0, ZETA * 0.99, ZETA), "b": (1.0, 1.0, -ZETA * 1.01, ZETA)}
    check(found, ["a"])
    with pytest.raises(AssertionError, match="b: model"):
        check(found, ["a", "b"])


def test_garbled_ac_record_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 0.5\n1e4 0.4\n")
    with pytest.raises(AssertionError, match="expected frequency, real and imaginary"):
        response(str(path))


@pytest.mark.parametrize("text", ["\n".join(BREAK) + "\n", MIRROR + "\n" + MIRROR + "\n"])
def test_netlist_without_exactly_one_mirror_line_fails(text):
    with pytest.raises(AssertionError, match="exactly one"):
        broken(text)
