# =============================================================================
# test_benches_hand.py : psrr, load-step and line-step figures by hand
# =============================================================================

import importlib.util
import math
import os

import numpy as np
import pytest

from inshape.core import figures, ngspice
from inshape.regulator import ldo

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

spec = importlib.util.spec_from_file_location("steps_post", os.path.join(BENCHES, "steps_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

# bench point
CORNER  = "tt"
VIN     = 3.6
CLOAD   = 100e-12

# loads of the probe copy, Ohm: 50 uA, 0.5 mA and 20 mA at 1.8 V
LOADS   = {"light": 36e3, "step": 3.6e3, "heavy": 90.0}
DROPS   = {"light": "0.8 1.05 0.55 1.3", "step": "0.8 1.05 0.55 1.3", "heavy": "1.3 1.05 1.5 0.8"}

# the steps
LOAD_STEP = 19.5e-3   # A
LINE_STEP = 0.5       # V

# agreement
FACTOR  = 1.5         # hand value against the bench, either way
SECOND  = 0.10        # second simulation against the bench, relative
BROKEN  = 0.5         # broken-loop rejection against the bench, dB

# Tian probe and break of the loopgain bench, with VFB parted from VOUT
PROBE = """Ltie   vout  tie  1e-12
Vtian  vfb   tie  dc 0 ac 0
Itian  0     vfb  dc 0 ac 0
Vdrive drive 0    dc 0 ac 0
Cdrive drive vfb  1e-18
"""


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def within(figure, hand, factor=FACTOR):
    """Figure and hand value of the same sign within factor of each other."""
    return figure > 0 and hand > 0 and 1 / factor <= figure / hand <= factor


def within_db(figure, hand, factor=FACTOR):
    """Two figures in dB within the ratio factor of each other."""
    return abs(figure - hand) <= 20 * math.log10(factor)


def ramp_error(size, crossover, edge=post.EDGE):
    """Largest error of a loop with one pole and crossover (Hz) that must follow a ramp of size over edge.

    The error of T = wc / s to a ramp of slope a is a (1 - exp(-wc t)) / wc,
    largest where the ramp ends.
    """
    x = 2 * math.pi * crossover * edge
    return size * (1 - math.exp(-x)) / x


def settle_time(peak, crossover, band=post.BAND, edge=post.EDGE):
    """Time from the start of the edge until an error of peak at its end decays into band."""
    return edge + math.log(peak / band) / (2 * math.pi * crossover) if peak > band else 0.0


def test_agreement_just_past_its_limits_fails():
    assert within(1.5 * (1 - 1e-9), 1.0) and within(1 / 1.5 * (1 + 1e-9), 1.0)
    assert not within(1.5 * (1 + 1e-9), 1.0) and not within(1 / 1.5 * (1 - 1e-9), 1.0)
    assert not within(-1.0, -1.0) and not within(0.0, 1.0)
    limit = 20 * math.log10(1.5)
    assert within_db(40.0, 40.0 + limit - 1e-9) and within_db(40.0 + limit - 1e-9, 40.0)
    assert not within_db(40.0, 40.0 + limit + 1e-9) and not within_db(40.0 + limit + 1e-9, 40.0)


def test_ramp_error_and_settling_by_hand():
    assert ramp_error(1.0, 1e9) == pytest.approx(1 / (2 * math.pi * 1e3), rel=1e-6)
    assert ramp_error(1.0, 1.0) == pytest.approx(1.0, rel=1e-4)
    assert settle_time(post.BAND * math.e, 1 / (2 * math.pi * 1e-6)) == pytest.approx(2e-6)
    assert settle_time(post.BAND * 0.99, 1e5) == 0


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def head(netlist):
    return [f".lib {ngspice.library()} {CORNER}", ".temp 27", f".param vdd={VIN} cload={CLOAD!r}",
            f".include {netlist}"]


def bench(name, netlist):
    """A bench as signoff runs it: models, temperature and parameters ahead of its body."""
    with open(os.path.join(BENCHES, name)) as stream:
        title, body = stream.read().split("\n", 1)
    return "\n".join([title, *head(netlist)]) + "\n" + body


def parts(name):
    """Circuit and the ON check of a bench deck."""
    with open(os.path.join(BENCHES, name)) as stream:
        title, body = stream.read().split("\n", 1)
    circuit, control = body.split(".control", 1)
    ison = next(line for line in control.splitlines() if line.startswith("define ison"))
    return title, circuit, ison


def operating_point(drops):
    """Control lines that find the ON point from the deck's starting points, leaving ready set."""
    return [f"foreach drop {drops}",
            "  if ready = 0",
            "    alterparam drop = $drop",
            "    reset",
            "    option reltol=1e-4 srcsteps=100",
            "    op",
            "    let ready = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), "
            "v(xdut.fbmid), i(vkeep), v(vin))",
            "  end",
            "end"]


def pass_fingers(netlist):
    """ngspice names of the pass device's fingers."""
    with open(netlist) as stream:
        lines = stream.read().splitlines()
    start = lines.index(".subckt ldo_pass D G S B")
    fingers = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        fingers.append(f"m.xdut.xpass.{words[0].lower()}.m{words[5]}")
    return fingers


def probe_deck(netlist):
    """The psrr bench's circuit with VFB on a Tian probe, at the three loads.

    At each load it prints the state, VOUT, the gate, the divider current and
    (light and heavy) the pass device's gds summed over its fingers and the
    supply gain to VOUT at 1 kHz with the outer loop broken, and writes the
    Tian loop gain from 1 kHz to 10 MHz.
    """
    title, circuit, ison = parts("psrr.sp")
    joined = "Xdut vin 0 vout vout vref"
    assert circuit.count(joined) == 1, "the psrr bench's regulator instance was not found"
    circuit = circuit.replace(joined, "Xdut vin 0 vout vfb vref") + PROBE
    fingers = pass_fingers(netlist)
    script = [".control", "set noaskquit", "set num_threads=1", ison]
    for name, load in LOADS.items():
        script += [f"alterparam load = {load!r}", "let ready = 0", *operating_point(DROPS[name]),
                   f"let state_{name} = ready", f"print state_{name}",
                   f"echo vout_{name} = $&v(vout)", f"echo gate_{name} = $&v(xdut.gate)",
                   f"echo divider_{name} = $&i(ltie)"]
        if name == "step":
            continue
        script += [f"echo gds_{name}_{index} = $&@{finger}[gds]" for index, finger in enumerate(fingers)]
        script += ["alter @vin[acmag] = 0", "alter @vtian[acmag] = 1", "ac dec 20 1k 10meg",
                   "set voltage = $curplot", "let across = v(vfb)",
                   "alter @vtian[acmag] = 0", "alter @itian[acmag] = 1", "ac dec 20 1k 10meg",
                   "let loop = (i(vtian) - {$voltage}.across) / (1 + {$voltage}.across - i(vtian))",
                   f"wrdata loop_{name}.txt loop", "alter @itian[acmag] = 0",
                   "alter ltie = 1e6", "alter cdrive = 1", "alter @vin[acmag] = 1", "ac lin 1 1k 1k",
                   f"let open_re_{name} = real(v(vout))", f"let open_im_{name} = imag(v(vout))",
                   f"print open_re_{name} open_im_{name}", "alter cdrive = 1e-18", "alter ltie = 1e-12"]
    script += [".endc", ".end"]
    return "\n".join([title, *head(netlist)]) + "\n" + circuit + "\n".join(script) + "\n", len(fingers)


def second_deck(netlist):
    """The loadstep bench's circuit with a load step of its own, written at 10 ns."""
    title, circuit, ison = parts("loadstep.sp")
    lines = [line for line in circuit.splitlines() if line.startswith("Istep ")]
    assert len(lines) == 1, "the loadstep bench's Istep was not found"
    own = f"Istep vout 0 pwl(0 0 0.2u 0 1.2u {LOAD_STEP!r} 10.2u {LOAD_STEP!r} 11.2u 0)"
    circuit = circuit.replace(lines[0], own)
    script = [".control", "set noaskquit", "set num_threads=1", ison, "let ready = 0",
              *operating_point(DROPS["step"]), "let state_second = ready", "print state_second",
              "tran 10n 20.2u 0 10n", "wrdata second.txt v(vout)", ".endc", ".end"]
    return "\n".join([title, *head(netlist)]) + "\n" + circuit + "\n".join(script) + "\n"


# -----------------------------------------------------------------------------
# Runs at tt, 3.6 V
# -----------------------------------------------------------------------------

def loop_file(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 3:
        raise AssertionError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def crossover(frequency, loop):
    """First frequency (Hz) where |T| falls through 1, interpolated in log-log."""
    size = np.log(np.abs(loop))
    below = np.nonzero(size <= 0)[0]
    if not len(below) or below[0] == 0:
        raise AssertionError("the loop gain does not fall through 0 dB inside the sweep")
    i = below[0]
    share = size[i - 1] / (size[i - 1] - size[i])
    return math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1]))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return ldo.write(str(tmp_path_factory.mktemp("ldo")))


@pytest.fixture(scope="module")
def probe(netlist, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("probe"))
    deck, count = probe_deck(netlist)
    output = ngspice.run(folder, deck, limit=600)
    names = [f"{figure}_{name}" for name in LOADS for figure in ("state", "vout", "gate", "divider")]
    names += [f"gds_{name}_{index}" for name in ("light", "heavy") for index in range(count)]
    names += [f"open_{part}_{name}" for name in ("light", "heavy") for part in ("re", "im")]
    found = figures.read(output, names, f"ngspice output of {folder}/run.sp")
    out = {name: {"state": found[f"state_{name}"], "vout": found[f"vout_{name}"], "gate": found[f"gate_{name}"],
                  "divider": found[f"divider_{name}"]} for name in LOADS}
    for name in ("light", "heavy"):
        frequency, loop = loop_file(os.path.join(folder, f"loop_{name}.txt"))
        if abs(frequency[0] - 1e3) > 1:
            raise AssertionError(f"the Tian sweep starts at {frequency[0]:g} Hz, not 1 kHz")
        out[name] |= dict(gds=sum(found[f"gds_{name}_{index}"] for index in range(count)), loop=loop[0],
                          crossover=crossover(frequency, loop),
                          open=complex(found[f"open_re_{name}"], found[f"open_im_{name}"]))
    out["fingers"] = count
    return out


def run_bench(name, netlist, folder):
    output = ngspice.run(folder, bench(name, netlist), limit=600)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(output)
    return output


@pytest.fixture(scope="module")
def psrr(netlist, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("psrr"))
    output = run_bench("psrr.sp", netlist, folder)
    return figures.read(output, ["psrr_1k_db", "psrr_light_db", "psrr_heavy_db", "state_on"],
                        f"ngspice output of {folder}/run.sp")


@pytest.fixture(scope="module")
def loadstep(netlist, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("loadstep"))
    run_bench("loadstep.sp", netlist, folder)
    return post.loadstep(folder)


@pytest.fixture(scope="module")
def linestep(netlist, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("linestep"))
    run_bench("linestep.sp", netlist, folder)
    return post.linestep(folder)


@pytest.fixture(scope="module")
def second(netlist, tmp_path_factory):
    """Undershoot and overshoot of the second simulation, V."""
    folder = str(tmp_path_factory.mktemp("second"))
    output = ngspice.run(folder, second_deck(netlist), limit=600)
    assert figures.read(output, ["state_second"])["state_second"] == 1
    table = np.loadtxt(os.path.join(folder, "second.txt"))
    time, vout = table[:, 0], table[:, 1]
    up = (time >= post.FIRST) & (time <= post.SECOND)
    down = time >= post.SECOND
    before_down = np.interp(post.SECOND, time, vout)
    return dict(undershoot=vout[0] - vout[up].min(), overshoot=vout[down].max() - before_down)


def test_every_load_is_in_on(probe, psrr):
    assert [probe[name]["state"] for name in LOADS] == [1, 1, 1]
    assert psrr["state_on"] == 1
    assert probe["fingers"] == 300


# -----------------------------------------------------------------------------
# PSRR
# -----------------------------------------------------------------------------

def output_conductance(at, name):
    """Pass device's gds, the load and the divider on VOUT, S."""
    return at["gds"] + 1 / LOADS[name] + at["divider"] / at["vout"]


def gds_hand(probe, name):
    """Rejection (dB) if VIN reached VOUT only through the pass device's gds."""
    at = probe[name]
    return 20 * math.log10(abs(1 + at["loop"]) * output_conductance(at, name) / at["gds"])


@pytest.mark.xfail(strict=True, reason="at tt, 3.6 V the gds path alone gives 51.9 dB at 50 uA and 56.6 dB at 20 mA "
                                       "against 44.8 dB and 44.9 dB from the bench: with the outer loop broken, VIN "
                                       "reaches VOUT with a gain of 0.99 and 0.91 at 1 kHz, not the 0.44 and 0.24 of "
                                       "the gds divider, because the gate follows VIN and Cm ties VOUT to the gate")
def test_psrr_against_gds_over_the_loop_gain(probe, psrr):
    misses = [f"{name}: bench {psrr[f'psrr_{name}_db']:.2f} dB, gds over loop gain {gds_hand(probe, name):.2f} dB"
              for name in ("light", "heavy") if not within_db(psrr[f"psrr_{name}_db"], gds_hand(probe, name))]
    assert not misses, "; ".join(misses)


def test_psrr_against_the_loop_gain(probe, psrr):
    """Rejection |1 + T| at 1 kHz, with VIN passed whole to VOUT when the outer loop is open.

    The EA's PMOS loads hold the gate to VIN, and at 1 kHz Cm and the CA tie
    VOUT to the gate, so VOUT follows VIN with the outer loop broken. The
    bench agreed within 0.8 dB at both loads, and a factor of 2 (6 dB) in
    either would take it past the 3.5 dB of a factor of 1.5.
    """
    hands = {}
    for name in ("light", "heavy"):
        at = probe[name]
        assert within(abs(at["open"]), 1.0), f"{name}: open-loop supply gain {abs(at['open']):.3f} at 1 kHz"
        hands[name] = 20 * math.log10(abs(1 + at["loop"]))
        found = psrr[f"psrr_{name}_db"]
        assert within_db(found, hands[name]), f"{name}: bench {found:.2f} dB, |1 + T| {hands[name]:.2f} dB"
    assert within_db(psrr["psrr_1k_db"], min(hands.values()))
    assert psrr["psrr_1k_db"] == min(psrr["psrr_light_db"], psrr["psrr_heavy_db"])


def test_psrr_against_the_broken_loop(probe, psrr):
    """The closed-loop rejection is the broken loop's supply gain over |1 + T| at the same point."""
    for name in ("light", "heavy"):
        at = probe[name]
        second = -20 * math.log10(abs(at["open"]) / abs(1 + at["loop"]))
        found = psrr[f"psrr_{name}_db"]
        assert abs(found - second) <= BROKEN, f"{name}: bench {found:.2f} dB, broken loop {second:.2f} dB"


# -----------------------------------------------------------------------------
# Load step
# -----------------------------------------------------------------------------

def crossover_undershoot(probe):
    """Load step over the load capacitance for the time to the crossover at 20 mA, V."""
    return LOAD_STEP / (2 * math.pi * probe["heavy"]["crossover"] * CLOAD)


def gate_undershoot(probe):
    """Gate swing from 0.5 mA to 20 mA, less what a one-pole loop recovers during the edge, V.

    Cm holds the gate to VOUT within the edge, so VOUT must move as far as
    the gate does, and the outer loop with its crossover at 20 mA takes back
    its ramp error's share.
    """
    swing = probe["step"]["gate"] - probe["heavy"]["gate"]
    return ramp_error(swing, probe["heavy"]["crossover"])


@pytest.mark.xfail(strict=True, reason="at tt, 3.6 V the 19.5 mA step over 100 pF for 1 / (2 pi 164 kHz) gives 190 V "
                                       "against 170 mV from the bench: Cm and the CA tie the pass gate to VOUT, so "
                                       "the pass device takes up the load within the edge, and the output capacitor "
                                       "gives 17 pC of the step's 10 nC")
def test_undershoot_against_the_crossover(probe, loadstep):
    hand = crossover_undershoot(probe)
    assert within(loadstep["undershoot_mv"], hand * 1e3), \
        f"bench {loadstep['undershoot_mv']:.1f} mV, dI / (2 pi fc C) {hand * 1e3:.1f} mV"


def test_undershoot_and_overshoot_against_the_gate_swing(probe, loadstep):
    """Both excursions within a factor of 1.5 of the gate swing's ramp error.

    At tt, 3.6 V the hand value read 1.26 times the undershoot and 0.87 times
    the overshoot, so a factor of 2 in the bench or in the hand value would
    take either past 1.5.
    """
    hand = gate_undershoot(probe) * 1e3
    for name in ("undershoot_mv", "overshoot_mv"):
        assert within(loadstep[name], hand), f"{name}: bench {loadstep[name]:.1f} mV, hand {hand:.1f} mV"


def test_load_step_against_a_second_simulation(loadstep, second):
    """A load source of the test's own, read at 10 ns without the post script.

    The undershoot and overshoot differ by a factor of 1.46 at tt, 3.6 V, so
    10 % catches swapped edges as well as a factor of 2.
    """
    for name, key in (("undershoot_mv", "undershoot"), ("overshoot_mv", "overshoot")):
        mine = second[key] * 1e3
        assert abs(loadstep[name] / mine - 1) <= SECOND, f"{name}: bench {loadstep[name]:.1f} mV, second {mine:.1f} mV"


def test_load_step_settling_against_the_crossover(probe, loadstep):
    """The edge plus the decay of the hand undershoot into the band at the 20 mA crossover, within 1.5.

    At tt, 3.6 V the hand value read 1.10 and 1.03 times the bench's.
    """
    hand = settle_time(gate_undershoot(probe), probe["heavy"]["crossover"]) * 1e6
    for name in ("settle_up_us", "settle_down_us"):
        assert within(loadstep[name], hand), f"{name}: bench {loadstep[name]:.2f} us, hand {hand:.2f} us"


# -----------------------------------------------------------------------------
# Line step
# -----------------------------------------------------------------------------

def test_line_step_against_the_loop(probe, linestep):
    """VOUT follows VIN with the outer loop open, so the deviation is the ramp error of a 0.5 V step.

    At tt, 3.6 V the hand value read 0.98 and 1.09 times the bench's
    deviations, so a factor of 2 would take either past 1.5. The settling
    time is the edge plus the decay of that error into the band, 0.90 and
    0.95 times the bench's.
    """
    for name in ("light", "heavy"):
        fc = probe[name]["crossover"]
        hand = ramp_error(LINE_STEP, fc) * 1e3
        found = linestep[f"deviation_{name}_mv"]
        assert within(found, hand), f"{name}: bench {found:.1f} mV, hand {hand:.1f} mV"
        hand = settle_time(ramp_error(LINE_STEP, fc), fc) * 1e6
        found = linestep[f"settle_{name}_us"]
        assert within(found, hand), f"{name}: bench settling {found:.2f} us, hand {hand:.2f} us"
    assert linestep["deviation_mv"] == max(linestep["deviation_light_mv"], linestep["deviation_heavy_mv"])
