# =============================================================================
# test_loopgain_deck.py : loopgain bench figures, steps and a hand loop
# =============================================================================

import math
import os

import pytest

from inshape.regulator import ldo
from inshape.core import figures as printed, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "loopgain.sp")

LOADS     = 5
NAMES     = ("tian_pm", "tian_ugf", "broken_pm", "state")
AGREEMENT = 10.0      # Tian against broken loop, degrees
STEP_AT   = 200e-9    # edge of the load step, s
VISIBLE   = 1e-3      # least excursion of VOUT after the step, V
FLAT      = 5e-5      # most drift of VOUT before the step, V

# Tian and broken-loop blocks of the deck's control script, run as they stand
TIAN_FROM   = "  * Tian probe."
TIAN_UNTIL  = "  * Step, checked in ON"


class DeckError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def figures(output, count=LOADS, source="loopgain output"):
    """Every figure of each load from the deck's output."""
    names = [f"{name}_{load}" for load in range(1, count + 1) for name in NAMES]
    return printed.read(output, names, source)


def step(path):
    """Time and VOUT columns of a step file, or an error."""
    times, values = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise DeckError(f"{path}, line {number}: {len(words)} columns, not 2")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise DeckError(f"{path}, line {number}: unreadable {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise DeckError(f"{path}, line {number}: {line.strip()!r} is not finite")
            if times and time <= times[-1]:
                raise DeckError(f"{path}, line {number}: time does not rise")
            times.append(time)
            values.append(value)
    if len(times) < 10:
        raise DeckError(f"{path}: {len(times)} rows")
    return times, values


def response(times, values, edge=STEP_AT):
    """Drift of VOUT before the edge and its largest excursion after it, V."""
    before = [value for time, value in zip(times, values) if time < edge]
    after = [value for time, value in zip(times, values) if time >= edge]
    if not before or not after:
        raise DeckError("the step file does not span the edge")
    start = values[0]
    return max(abs(value - start) for value in before), max(abs(value - start) for value in after)


def agree(tian, broken, limit=AGREEMENT):
    return abs(tian - broken) <= limit


# -----------------------------------------------------------------------------
# Regulator at tt, 3.6 V, 100 pF
# -----------------------------------------------------------------------------

def deck(netlist, vin=3.6, cload="100p", section="tt", temp=27):
    """The bench as signoff runs it: models, temperature and parameters ahead of its body."""
    with open(BENCH) as stream:
        title, body = stream.read().split("\n", 1)
    head = [title, f".lib {ngspice.library()} {section}", f".temp {temp}", f".param vdd={vin} cload={cload}",
            f".include {netlist}"]
    return "\n".join(head) + "\n" + body


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    netlist = ldo.write(str(tmp_path_factory.mktemp("ldo")))
    folder = tmp_path_factory.mktemp("loopgain")
    output = ngspice.run(str(folder), deck(netlist), limit=600)
    return str(folder), figures(output, source=f"ngspice output of {folder}/run.sp")


def test_every_load_is_in_on(typical):
    _, found = typical
    for load in range(1, LOADS + 1):
        assert found[f"state_{load}"] == 1, f"load {load} was not found in ON"
        assert found[f"tian_pm_{load}"] > 0
        assert found[f"tian_ugf_{load}"] > 0


def test_tian_and_broken_loop_agree(typical):
    _, found = typical
    for load in range(1, LOADS + 1):
        tian, broken = found[f"tian_pm_{load}"], found[f"broken_pm_{load}"]
        assert agree(tian, broken), f"load {load}: Tian {tian:.2f} deg, broken loop {broken:.2f} deg"


def test_every_step_shows_a_response(typical):
    folder, _ = typical
    for load in range(1, LOADS + 1):
        drift, excursion = response(*step(os.path.join(folder, f"step_{load}.txt")))
        assert drift < FLAT, f"load {load}: VOUT drifts {drift * 1e3:.3f} mV before the step"
        assert excursion > VISIBLE, f"load {load}: VOUT moves only {excursion * 1e3:.3f} mV"


# -----------------------------------------------------------------------------
# Hand loop: two real poles of known margin
# -----------------------------------------------------------------------------

def control_blocks():
    """The deck's margin functions and its Tian and broken-loop blocks."""
    with open(BENCH) as stream:
        text = stream.read()
    start, end = text.index(TIAN_FROM), text.index(TIAN_UNTIL)
    defines = [line for line in text.splitlines() if line.startswith(("define margin", "define folded"))]
    if len(defines) != 2:
        raise DeckError("the deck's margin functions were not found")
    return "\n".join(defines), text[start:end]


def hand_deck(gain, first, second):
    """A loop of two real poles (Hz) behind the deck's own probe and break."""
    defines, blocks = control_blocks()
    r1, r2 = 1e3, 1e3
    return "\n".join([
        "* hand loop of two poles",
        "Rfb   vfb 0 100k",
        f"G1    0 n1 vfb 0 {math.sqrt(gain) / r1!r}",
        f"R1    n1 0 {r1!r}",
        f"C1    n1 0 {1 / (2 * math.pi * first * r1)!r}",
        f"G2    vout 0 n1 0 {math.sqrt(gain) / r2!r}",
        f"R2    vout 0 {r2!r}",
        f"C2    vout 0 {1 / (2 * math.pi * second * r2)!r}",
        "Ltie   vout  tie  1e-12",
        "Vtian  vfb   tie  dc 0 ac 0",
        "Itian  0     vfb  dc 0 ac 0",
        "Vdrive drive 0    dc 0 ac 0",
        "Cdrive drive vfb  1e-18",
        ".control",
        "set noaskquit",
        defines,
        "set k = 1",
        "set done = 1",
        "set tian_pm = 0",
        "set tian_ugf = 0",
        "set broken_pm = 0",
        "op",
        blocks,
        "let tian_pm_1 = $tian_pm",
        "let tian_ugf_1 = $tian_ugf",
        "let broken_pm_1 = $broken_pm",
        "let state_1 = $done",
        "print tian_pm_1 tian_ugf_1 broken_pm_1 state_1",
        ".endc",
        ".end",
    ]) + "\n"


def hand_margin(gain, first, second):
    """Phase margin (degrees) and crossing (Hz) of gain / ((1 + s/p1)(1 + s/p2))."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("second", [3e6, 300e3])
def test_tian_on_a_hand_loop(tmp_path, second):
    gain, first = 1000.0, 1e3
    margin, crossing = hand_margin(gain, first, second)
    found = figures(ngspice.run(str(tmp_path), hand_deck(gain, first, second)), count=1)
    assert found["state_1"] == 1
    assert found["tian_pm_1"] == pytest.approx(margin, abs=1.0)
    assert found["broken_pm_1"] == pytest.approx(margin, abs=1.0)
    assert found["tian_ugf_1"] == pytest.approx(crossing, rel=0.02)


def test_hand_loop_without_gain_prints_no_margin(tmp_path):
    """A loop under 20 dB at 100 Hz is not taken as ON, and its margins read 0."""
    found = figures(ngspice.run(str(tmp_path), hand_deck(5.0, 1e3, 3e6)), count=1)
    assert found["state_1"] == 0
    assert found["tian_pm_1"] == 0 and found["broken_pm_1"] == 0 and found["tian_ugf_1"] == 0


# -----------------------------------------------------------------------------
# Readers on bad input
# -----------------------------------------------------------------------------

def test_agreement_just_past_its_limit_fails():
    assert agree(60.0, 60.0 + AGREEMENT - 0.01)
    assert not agree(60.0, 60.0 + AGREEMENT + 0.01)


def test_missing_or_garbled_figures_fail():
    whole = "\n".join(f"{name}_{load} = 1" for load in range(1, LOADS + 1) for name in NAMES)
    assert figures(whole)["state_5"] == 1
    for old, new, message in (
            ("broken_pm_3 = 1", "", "figure broken_pm_3 is missing"),
            ("tian_pm_2 = 1", "tian_pm_2 = 1.2.3", r"line 5: tian_pm_2 = '1\.2\.3' is not a number"),
            ("tian_ugf_4 = 1", "tian_ugf_4 = nan", "line 14: tian_ugf_4 is nan, not a finite number"),
            ("state_1 = 1", "state_1 = 1\nstate_1 = 1", r"line 5: state_1 is printed twice \(first on line 4\)")):
        with pytest.raises(printed.FigureError, match=message):
            figures(whole.replace(old, new))


def test_bad_step_files_fail(tmp_path):
    rows = [f"{index * 1e-8:.6e} {1.8 - (0.001 if index >= 20 else 0):.6e}" for index in range(40)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    drift, excursion = response(*step(str(good)))
    assert drift == 0 and excursion == pytest.approx(1e-3)
    for name, text, message in (
            ("three.txt", rows[0] + " 1\n" + "\n".join(rows[1:]), "3 columns"),
            ("nan.txt", "\n".join(rows[:5] + ["5e-8 nan"] + rows[6:]), "not finite"),
            ("word.txt", "\n".join(rows[:5] + ["5e-8 high"] + rows[6:]), "unreadable"),
            ("back.txt", "\n".join(rows[:5] + [rows[3]] + rows[6:]), "does not rise"),
            ("short.txt", "\n".join(rows[:3]), "rows")):
        path = tmp_path / name
        path.write_text(text + "\n")
        with pytest.raises(DeckError, match=message):
            step(str(path))
    with pytest.raises(DeckError, match="span"):
        response([1e-9, 2e-9], [1.8, 1.8], edge=1e-6)
