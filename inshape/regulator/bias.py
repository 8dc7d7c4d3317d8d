# =============================================================================
# bias.py : VGS-over-R bias generator with start-up
# =============================================================================

import math
import os
import re

from inshape.core import figures
from inshape.primitives import divider, mimarray, mos
from inshape.sizing import oppoints
from inshape.regulator import schematic

NAME  = "ldo_bias"
PORTS = ["VIN", "VSS", "PDH", "NB", "PB"]

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES = os.path.join(ROOT, "tests", "cases")

# M1 and the resistor share SOURCE_UNITS PMOS units, of which M1 takes one
SOURCE_UNITS    = 4
RESISTOR_WIDTH  = 0.69
RESISTOR_RATIO  = "1/3"
RESISTOR_UNITS  = 3
CAP_UNITS       = 2
CAP_SIDE        = 20
PULLUP_STAGES   = 4
SINK_UNITS      = 2
SWITCH_SIZE     = (0.42, 0.5)
KICK_SIZE       = (0.42, 4)
# the 5 V models are binned only up to L = 20 um, so the pull-up is a chain
PULLUP_SIZE     = (0.42, 20)


class BiasError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Design point
# -----------------------------------------------------------------------------

def point(tables):
    """ib (A) and the unit finger (w, l in um) of a design point's tables."""
    if not isinstance(tables, dict) or not isinstance(tables.get("design"), dict):
        raise BiasError("design point: no [design] table")
    design = tables["design"]
    ib = design.get("ib")
    if isinstance(ib, bool) or not isinstance(ib, (int, float)) or not math.isfinite(ib) or ib <= 0:
        raise BiasError(f"design point: [design] ib = {ib!r} must be a positive number")
    unit = design.get("unit")
    if not isinstance(unit, list) or len(unit) != 2 or any(
            isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item <= 0
            for item in unit):
        raise BiasError(f"design point: [design] unit = {unit!r} must be [w, l] in um")
    return float(ib), (unit[0], unit[1])


def unit_vgs(ib, unit, folder=TABLES):
    """VGS of one diode-connected nfet unit at ib and tt, from the operating-point table."""
    path = os.path.join(folder, oppoints.UNIT_FILE)
    try:
        rows = [row for _, row in oppoints.read(path, oppoints.UNIT_COLUMNS)]
        vgs = oppoints.unit_point(rows, "tt", "nfet", float(unit[0]), float(unit[1]), ib, 0.6)["vgs"]
        # the diode's drain sits at its own VGS
        return oppoints.unit_point(rows, "tt", "nfet", float(unit[0]), float(unit[1]), ib, vgs)["vgs"]
    except oppoints.OpPointError as error:
        raise BiasError(f"unit VGS at ib = {ib:g} A: {error}") from None


def resistor_length(ib, unit, folder=TABLES):
    """Length (um) of each resistor unit, so that the unit VGS drives (SOURCE_UNITS - 1) ib at tt."""
    total = unit_vgs(ib, unit, folder) / ((SOURCE_UNITS - 1) * ib)
    length = divider.length_for(RESISTOR_WIDTH, total / RESISTOR_UNITS)
    try:
        divider.check_size(RESISTOR_WIDTH, length)
    except divider.DividerError as error:
        raise BiasError(f"resistor for ib = {ib:g} A: {error}") from None
    return length


# The kit's res_xhigh_po body is a behavioural resistor, to which ngspice
# applies no tc1 or tc2, so the simulated resistor is flat in temperature and
# only the unit VGS carries the current's temperature coefficient.

def hand_current(tables, folder=TABLES):
    """Unit current at tt from the design equation ib = VGS / ((SOURCE_UNITS - 1) R)."""
    ib, unit = point(tables)
    length = resistor_length(ib, unit, folder)
    resistance = RESISTOR_UNITS * divider.unit_resistance(RESISTOR_WIDTH, length)
    return unit_vgs(ib, unit, folder) / ((SOURCE_UNITS - 1) * resistance)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def cells(ib, unit, folder=TABLES):
    w, l = unit
    length = resistor_length(ib, unit, folder)
    return {
        "ldo_bias_unit_n":   (mos.build,      dict(kind="nfet", w=w, l=l, fingers=1)),
        "ldo_bias_unit_p":   (mos.build,      dict(kind="pfet", w=w, l=l, fingers=1)),
        "ldo_bias_source":   (mos.build,      dict(kind="pfet", w=w, l=l, fingers=SOURCE_UNITS)),
        "ldo_bias_sink":     (mos.build,      dict(kind="nfet", w=w, l=l, fingers=SINK_UNITS)),
        "ldo_bias_res":      (divider.build,  dict(ratio=RESISTOR_RATIO, w=RESISTOR_WIDTH, l=length, m=1)),
        "ldo_bias_cap":      (mimarray.build, dict(rows=1, cols=CAP_UNITS, w=CAP_SIDE, l=CAP_SIDE)),
        "ldo_bias_pullup":   (mos.build,      dict(kind="pfet", w=PULLUP_SIZE[0], l=PULLUP_SIZE[1], fingers=1)),
        "ldo_bias_kick":     (mos.build,      dict(kind="nfet", w=KICK_SIZE[0], l=KICK_SIZE[1], fingers=1)),
        "ldo_bias_switch_n": (mos.build,      dict(kind="nfet", w=SWITCH_SIZE[0], l=SWITCH_SIZE[1], fingers=1)),
        "ldo_bias_switch_p": (mos.build,      dict(kind="pfet", w=SWITCH_SIZE[0], l=SWITCH_SIZE[1], fingers=1)),
    }


def pullup_lines():
    """PDH-gated head, then a chain of long PMOS on NB from SA down to SU."""
    nets = ["SA"] + [f"SB{k}" for k in range(1, PULLUP_STAGES)] + ["SU"]
    lines = ["XSUHEAD SA PDH VIN VIN ldo_bias_switch_p"]
    for k in range(PULLUP_STAGES):
        lines.append(f"XSU{k + 1} {nets[k + 1]} NB {nets[k]} VIN ldo_bias_pullup")
    return lines


def block(tables):
    """The bias generator as a block of the regulator.

    M1 is a diode-connected unit beside the resistor, and both are fed from
    PC, so the resistor carries VGS1 / R. M3 copies M1 into Q against one PMOS
    unit, and NQ closes the loop onto PC. Q is the only high-impedance node,
    and CQ sets the loop's dominant pole there.
    """
    ib, unit = point(tables)
    lines = [
        # VGS of M1 across the resistor
        "XM1 X X VSS VSS ldo_bias_unit_n",
        "XR X RMID VSS VSS ldo_bias_res",
        "XPA X PC VIN VIN ldo_bias_source",

        # Q compares the copy of M1 with one PMOS unit
        "XM3 Q X VSS VSS ldo_bias_unit_n",
        "XPB Q PC VIN VIN ldo_bias_unit_p",
        "XCQ Q VSS ldo_bias_cap",
        "XNQ PC Q VSS VSS ldo_bias_unit_n",
        "XPC PC PC VIN VIN ldo_bias_unit_p",

        # NB and PB lines
        "XP3 NB PC VIN VIN ldo_bias_unit_p",
        "XN3 NB NB VSS VSS ldo_bias_unit_n",
        "XN4 PB NB VSS VSS ldo_bias_unit_n",
        "XP4 PB PB VIN VIN ldo_bias_unit_p",

        # start-up
        # The kick charges Q rather than pulling PC down. A kick on PC drives
        # M1 hard, M3 then holds Q at VSS, and CQ has to charge from a few nA
        # once the kick lets go.
        *pullup_lines(),
        "XSUSINK SU X VSS VSS ldo_bias_sink",
        "XKICK VIN SU Q VSS ldo_bias_kick",

        # power-down
        "XPDLP PDL PDH VIN VIN ldo_bias_switch_p",
        "XPDLN PDL PDH VSS VSS ldo_bias_switch_n",
        "XOFFPC PC PDL VIN VIN ldo_bias_switch_p",
        "XOFFPB PB PDL VIN VIN ldo_bias_switch_p",
        "XOFFQ Q PDH VSS VSS ldo_bias_switch_n",
        "XOFFNB NB PDH VSS VSS ldo_bias_switch_n",
        "XOFFSU SU PDH VSS VSS ldo_bias_switch_n",
    ]
    return schematic.Block(NAME, PORTS, lines, cells(ib, unit),
                           title=f"VGS/R bias, NB and PB units of {ib * 1e9:g} nA")


# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

VIN_LOW       = 2.1
VIN_HIGH      = 3.6
# the NMOS load's drain, and the PMOS load's drain below VIN
LOAD_DROP     = 1.0
STEP_AT       = 20e-6
RAMP          = 100e-6
STOP          = 300e-6
SPREAD_LIMIT  = 2.0
OFF_LIMIT     = 1e-9
SETTLED       = 0.02

QUOTES = "\"'"


def corners():
    """The specification's corners as dicts of name, process, temp, res and cap."""
    try:
        entries = oppoints.spec_corners()
    except oppoints.OpPointError as error:
        raise BiasError(str(error)) from None
    return [dict(name=entry["name"], process=entry["process"], temp=entry["temp"],
                 res=entry.get("res", "typ"), cap=entry.get("cap", "typ")) for entry in entries]


def models(process, res="typ", cap="typ"):
    """The cards of one section of the kit's combined library, with its passive corner.

    The kit pairs its resistor and capacitor corners with typical transistors
    only, so ss and ff read them at nominal. The section is written out here
    with res_nom and cap_nom swapped for the corner's, as signoff does.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BiasError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = os.path.join(root, "sky130A", "libs.tech", "combined")
    library = os.path.join(folder, "sky130.lib.spice")
    if not os.path.isfile(library):
        raise BiasError(f"{library}: no such file in the kit")
    for part, value in (("res", res), ("cap", cap)):
        if value not in ("typ", "low", "high"):
            raise BiasError(f"{part} = {value!r} must be typ, low or high")
    with open(library) as stream:
        found = re.search(rf"^\.lib {re.escape(str(process))}[ \t]*$(.*?)^\.endl", stream.read(), re.S | re.M)
    if not found:
        raise BiasError(f"process {process!r} is not a section of {library}")
    cards = []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".include":
            cards.append(f".include {os.path.join(folder, words[1].strip(QUOTES))}")
        elif words[0] == ".param":
            cards.append(line)
        else:
            raise BiasError(f"section {process} of {library}: unexpected card {line!r}")
    text = "\n".join(cards)
    if res != "typ" or cap != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise BiasError(f"section {process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def copy(tag, vin_source, pdh_source, vin):
    """One bias with a unit load on NB and on PB, and its own supply."""
    return [f"VS{tag} vin_{tag} 0 {vin_source}",
            f"VH{tag} pdh_{tag} 0 {pdh_source}",
            f"X{tag} vin_{tag} 0 pdh_{tag} nb_{tag} pb_{tag} {NAME}",
            f"VN{tag} dn_{tag} 0 {LOAD_DROP}",
            f"XN{tag} dn_{tag} nb_{tag} 0 0 ldo_bias_unit_n",
            f"VP{tag} dp_{tag} 0 {vin - LOAD_DROP}",
            f"XP{tag} dp_{tag} pb_{tag} vin_{tag} vin_{tag} ldo_bias_unit_p"]


def testbench(netlist, corner, start_up=True):
    """One deck for a corner: DC at both VIN limits and power-down, then the start-ups.

    Copies lo and hi run at VIN_LOW and VIN_HIGH and off has PDH at VIN. With
    start_up, the pd copies see PDH fall and the ramp copies see VIN rise from
    zero, and a transient follows the operating point.
    """
    lines = [f"* {NAME} testbench at corner {corner['name']}",
             models(corner["process"], corner["res"], corner["cap"]),
             f".temp {corner['temp']}", netlist]
    for tag, vin in (("lo", VIN_LOW), ("hi", VIN_HIGH)):
        lines += copy(tag, vin, 0, vin)
        if start_up:
            lines += copy(f"pd{tag}", vin, f"pwl(0 {vin} {STEP_AT} {vin} {STEP_AT + 1e-6} 0)", vin)
            lines += copy(f"ramp{tag}", f"pwl(0 0 {RAMP} {vin})", 0, vin)
    lines += copy("off", VIN_HIGH, VIN_HIGH, VIN_HIGH)
    lines += [".control", "set numdgt=8", "op"]
    for tag in ("lo", "hi"):
        lines += [f"let n_{tag} = -i(vn{tag})", f"let p_{tag} = i(vp{tag})", f"let q_{tag} = -i(vs{tag})",
                  f"print n_{tag} p_{tag} q_{tag}"]
    lines += ["let q_off = -i(vsoff)", "let nb_off = v(nb_off)", "let pb_off = v(pb_off)",
              "print q_off nb_off pb_off"]
    if start_up:
        lines.append(f"tran 0.2u {STOP}")
        for tag in STARTS:
            lines += [f"let sink_{tag} = -i(vn{tag})", f"meas tran n_{tag} find sink_{tag} at={STOP}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


STARTS = ["pdlo", "pdhi", "ramplo", "ramphi"]
FIGURES = ["n_lo", "p_lo", "q_lo", "n_hi", "p_hi", "q_hi", "q_off", "nb_off", "pb_off"]


def read_figures(output, start_up=True, source="bias testbench output"):
    """Each figure of the deck from ngspice's output, printed exactly once."""
    names = FIGURES + ([f"n_{tag}" for tag in STARTS] if start_up else [])
    return figures.read(output, names, source)


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def spread(currents):
    """Largest over smallest of unit currents by condition, with the two conditions.

    Returns (ratio, condition of the largest, condition of the smallest).
    """
    if not isinstance(currents, dict) or not currents:
        raise BiasError("no unit current to judge")
    for condition, value in currents.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise BiasError(f"unit current {value!r} at {condition} is not a positive number")
    largest = max(currents, key=currents.get)
    smallest = min(currents, key=currents.get)
    return currents[largest] / currents[smallest], largest, smallest


def check_spread(currents, limit=SPREAD_LIMIT):
    """Failures of the spread limit, given each kind's unit currents by condition."""
    failures = []
    for kind, values in currents.items():
        ratio, largest, smallest = spread(values)
        if ratio > limit:
            failures.append(f"{kind} unit current spreads by {ratio:.3f} ({largest} over {smallest}), "
                            f"over {limit:g}")
    return failures


def check_corner(name, figures, start_up=True):
    """Failures of one corner's power-down and start-up figures."""
    failures = []
    if figures["q_off"] > OFF_LIMIT:
        failures.append(f"{name}: {figures['q_off'] * 1e9:.3f} nA drawn with PDH high, over "
                        f"{OFF_LIMIT * 1e9:g} nA")
    if not start_up:
        return failures
    for tag in ("lo", "hi"):
        settled = figures[f"n_{tag}"]
        for start in ("pd", "ramp"):
            reached = figures[f"n_{start}{tag}"]
            if abs(reached - settled) > SETTLED * abs(settled):
                failures.append(f"{name}: start-up by {'PDH' if start == 'pd' else 'VIN ramp'} at "
                                f"{tag} VIN reached {reached * 1e9:.1f} nA, not {settled * 1e9:.1f} nA")
    return failures
